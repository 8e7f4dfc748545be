chatrim closed-loop full-scale step, out 0.2 V to 0.8 V and back, into 2 pF
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 pwl(0 0.05 0.2u 0.05 0.201u 0.2 0.7u 0.2 0.701u 0.05)
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det chatrim

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out)
tran 0.1n 1.2u 0 0.2n
wrdata fullstep v(out)
.endc
.end
