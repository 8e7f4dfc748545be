chatrim open-loop gain and unity-gain frequency
.include $ROOT/spice/chatrim_amp.spice
.param vin=0.125

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 {vin} ac 1
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det tap fb chatrim_amp

* dc servo closes the loop below 1 hz, ac ground on fb
lservo tap fb 1e6
cservo fb 0 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* saturation voltages from nets alone, so the margins survive extraction
* each knee is the largest vdss of its devices over the corners, on the schematic
let pair_knee = 0.15
let cascode_knee = 0.165
let fold_knee = 0.365
let load_knee = 0.19
* each label is also read as a value, 50mv being 0.05 v
foreach level 50mv 125mv 200mv
  alterparam vin=$level
  reset
  op
  let n1 = v(xdut.xcore.n1)
  let pair_margin = v(xdut.xcore.tail) - v(xdut.cxb) - pair_knee
  let fold_margin = v(xdut.xcore.n1) - v(xdut.cxb) - cascode_knee
  let fold_top_margin = v(vdd) - v(xdut.xcore.n1) - fold_knee
  let load_margin = v(vdd) - v(out) - load_knee
  echo "out_$level = $&v(out)"
  echo "n1_$level = $&n1"
  echo "pair_margin_$level = $&pair_margin"
  echo "fold_margin_$level = $&fold_margin"
  echo "fold_top_margin_$level = $&fold_top_margin"
  echo "load_margin_$level = $&load_margin"
  ac dec 20 10 10g
  let gain = v(out)/(v(inp) - v(xdut.inm))
  wrdata openloop_$level gain
end
.endc
.end
