chatrim model block run: the divider's two legs at the mission levels
vout out 0 0.5
vtap tap 0 0.125
xdivider out tap 0 chatrim_divider

.control
option numdgt=7
op
let upper = 0.375/(-i(vout))
let lower = 0.125/(-i(vout) - i(vtap))
echo "divider_upper = $&upper"
echo "divider_lower = $&lower"
.endc
.end
