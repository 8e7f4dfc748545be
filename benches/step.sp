chatrim closed-loop 0.3 V to 0.7 V output step and back, into 2 pF
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 pwl(0 0.075 0.2u 0.075 0.201u 0.175 0.7u 0.175 0.701u 0.075)
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det chatrim

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out)
tran 0.1n 1.2u 0 0.2n
wrdata step v(out)
.endc
.end
