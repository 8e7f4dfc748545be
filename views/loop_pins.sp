chatrim closed-loop gain at the pins, mission mode at 0.125 V, into 2 pF
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 0.125 ac 1
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det chatrim

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 20 10 10g
let closed = v(out)/v(inp)
let source = v(inp)
wrdata loop_pins closed source
.endc
.end
