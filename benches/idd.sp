chatrim supply current in mission mode, bias reference included
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice

* the reference and the input rise with the supply, so the operating point at t = 0 is the unpowered part
vdd vdd 0 pwl(0 0 2u {vdd})
iref vdd ibias pwl(0 0 2u 10u)
vsrc src 0 pwl(0 0 2u 0.125)
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det chatrim

.control
option numdgt=7
save i(vdd)
tran 10n 20u 0 20n
meas tran supply avg i(vdd) from=10u to=20u
let idd = -1000*supply
echo "idd_ma = $&idd"
.endc
.end
