chatrim model block run: output rails in trim mode at the two full-scale codes
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice
.param sign=0

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 0.125
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
vsign code5 0 {vdd*sign}
vmagnitude magnitude 0 {vdd}
xdut vdd 0 ibias 0 inp out vdd code5 magnitude magnitude magnitude magnitude magnitude det chatrim

.control
option numdgt=7
op
echo "rail_low = $&v(out)"
alterparam sign=1
reset
op
echo "rail_high = $&v(out)"
.endc
.end
