chatrim wake-up from power-down, closed loop into 2 pF, at both ends of the input range
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice
.param vin=0.05

* pd follows the supply up and falls at 10 us, since 80 us of rest gave the same wake-up within 1 ns
vdd vdd 0 pwl(0 0 2u {vdd})
vpd pd 0 pwl(0 0 2u {vdd} 10u {vdd} 10.001u 0)

* reference as on the chip, a pmos mirror whose copy drives the ibias pin
vchip chip 0 pwl(0 0 2u {vdd})
iref mirror 0 pwl(0 0 2u 10u)
xpdiode mirror mirror chip chip sg13_lv_pmos w=20u l=2u
xpcopy ibias mirror vdd vdd sg13_lv_pmos w=20u l=2u

vsrc src 0 {vin}
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias pd inp out 0 0 0 0 0 0 0 det chatrim

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(pd) v(vdd)
* each label is also read as a value, 50mv being 0.05 v
foreach level 50mv 200mv
  alterparam vin=$level
  reset
  tran 1n 22u 0 5n
  wrdata wake_$level v(out) v(pd) v(vdd)
end
.endc
.end
