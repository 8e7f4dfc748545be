chatrim supply current in power-down, bias reference included
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice

* pd follows the supply up, so the part never leaves power-down
vdd vdd 0 pwl(0 0 2u {vdd})
vpd pd 0 pwl(0 0 2u {vdd})

* reference as on the chip, a pmos diode on an ideal 10 ua sink and a copy that drives ibias
* i(vdd) takes the part and the copy, so current still drawn through the cut pin is counted.
* the diode branch is the chip's own reference and keeps its 10 ua in power-down, so it has its own source.
vchip chip 0 pwl(0 0 2u {vdd})
iref mirror 0 pwl(0 0 2u 10u)
xpdiode mirror mirror chip chip sg13_lv_pmos w=20u l=2u
xpcopy ibias mirror vdd vdd sg13_lv_pmos w=20u l=2u

* the input rises with the supply too, so the operating point at t = 0 is the unpowered part
vsrc src 0 pwl(0 0 2u 0.125)
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias pd inp out 0 0 0 0 0 0 0 det chatrim

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(vdd) v(vdd) v(pd) v(ibias)
tran 10n 40u 0 100n
let supply = -i(vdd)
wrdata pd_current supply v(vdd) v(pd) v(ibias)
.endc
.end
