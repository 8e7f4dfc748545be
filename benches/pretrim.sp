chatrim pre-trim offset and trim range at the pins, mission mode, closed loop at 0.125 V
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice
.param sign=0 magnitude=0

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 0.125
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u

* code pins driven as static logic levels
vcode5 code5 0 {vdd*sign}
vcode4 code4 0 {vdd*floor(magnitude/16)}
vcode3 code3 0 {vdd*(floor(magnitude/8)-2*floor(magnitude/16))}
vcode2 code2 0 {vdd*(floor(magnitude/4)-2*floor(magnitude/8))}
vcode1 code1 0 {vdd*(floor(magnitude/2)-2*floor(magnitude/4))}
vcode0 code0 0 {vdd*(magnitude-2*floor(magnitude/2))}
xdut vdd 0 ibias 0 inp out 0 code5 code4 code3 code2 code1 code0 det chatrim

* a second switch block alone, in trim mode, for the detector threshold
vsweep sweep 0 0.5
xdetector vdd 0 vdd 0 inp inm_spare fb_spare sweep det_spare chatrim_switch

.control
option numdgt=7
op
let offset = 1000*(v(inp) - v(xdut.xamp.inm))
echo "offset_zero_positive = $&offset"
let beta = v(xdut.tap)/v(out)
echo "feedback_factor = $&beta"
alterparam sign=1
reset
op
let offset = 1000*(v(inp) - v(xdut.xamp.inm))
echo "offset_zero_negative = $&offset"
alterparam sign=0
alterparam magnitude=31
reset
op
let offset = 1000*(v(inp) - v(xdut.xamp.inm))
echo "offset_full_positive = $&offset"
alterparam sign=1
reset
op
let offset = 1000*(v(inp) - v(xdut.xamp.inm))
echo "offset_full_negative = $&offset"
dc vsweep 0.2 0.8 1m
let detector = v(det_spare)/v(vdd)
meas dc threshold when detector=0.5 rise=1
echo "detector_threshold = $&threshold"
.endc
.end
