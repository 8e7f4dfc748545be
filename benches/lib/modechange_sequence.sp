* supply ramp with reset held, clock edges at 11 us and every 20 us after
* the logic has its own supply, so i(vdd) is the part's alone
vdd vdd 0 pwl(0 0 5u {vdd})
vlogic logic 0 pwl(0 0 5u {vdd})
vclk clk 0 pulse(0 {vdd} 11u 1n 1n 9.999u 20u)
vrst rst_n 0 pwl(0 0 10.5u 0 10.501u {vdd})

* three searches: e0 at 31, 191 and 351 us, done at 151, 311 and 471 us
* start is sampled low at 151 and 311 us and high again at 171 and 331 us,
* so mission mode lasts from 171 to 191 us
vstart start 0 pwl(0 0 10.8u 0 10.801u {vdd} 141u {vdd} 141.001u 0 161u 0 161.001u {vdd}
+ 301u {vdd} 301.001u 0 321u 0 321.001u {vdd})

* pd in mission mode from 175 to 183 us, and from 200 to 255 us in the second search,
* across the decisions of the sign and bits 4 and 3
* det is parked low in power-down, which the logic reads as a negative sign that keeps bits 4 and 3,
* so the second search ends on -24 for any small code. a pulse over bits 4 and 3 alone leaves a
* positive code as it was.
vpd pd 0 pwl(0 0 175u 0 175.001u {vdd} 183u {vdd} 183.001u 0 200u 0 200.001u {vdd} 255u {vdd} 255.001u 0)

* reference as on the chip, a pmos mirror whose copy drives the ibias pin
* the diode branch has its own source, so only the copy is counted with the part
vchip chip 0 pwl(0 0 5u {vdd})
iref mirror 0 pwl(0 0 5u 10u)
xpdiode mirror mirror chip chip sg13_lv_pmos w=20u l=2u
xpcopy ibias mirror vdd vdd sg13_lv_pmos w=20u l=2u

vsrc src 0 0.125
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias pd inp out trim_en code5 code4 code3 code2 code1 code0 det chatrim
xlogic logic 0 clk rst_n start det trim_en code5 code4 code3 code2 code1 code0 done out5 out4 out3 out2 out1 out0 trim_logic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(vdd) v(vdd) v(pd) v(inp) v(out) v(trim_en) v(done) v(out5) v(out4) v(out3) v(out2) v(out1) v(out0)
tran 20n 476u 0 20n
let supply = -i(vdd)
let trim = v(trim_en)
let done = v(done)
let sign = v(out5)
let bit4 = v(out4)
let bit3 = v(out3)
let bit2 = v(out2)
let bit1 = v(out1)
let bit0 = v(out0)
wrdata modechange supply v(vdd) v(pd) v(inp) v(out) trim done sign bit4 bit3 bit2 bit1 bit0
.endc
.end
