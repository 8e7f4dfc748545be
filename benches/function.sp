chatrim whole function: power-up, trim search, then gain of 4 at three inputs
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice
.include $ROOT/benches/lib/trim_logic.spice

* supply ramp with reset held, start placed just before the edge at 11 us
* start is held three clocks past done, so trim_en falls at 251 us
* the reference and the tester level rise with the supply, so the operating point at t = 0 is the unpowered part.
* with a fixed 10 ua into ibias and the supply at 0 v, ngspice found that point only by its transient fallback at ss_cold.
vdd vdd 0 pwl(0 0 5u {vdd})
iref vdd ibias pwl(0 0 5u 10u)
vclk clk 0 pulse(0 {vdd} 11u 1n 1n 9.999u 20u)
vrst rst_n 0 pwl(0 0 10.5u 0 10.501u {vdd})
vstart start 0 pwl(0 0 10.8u 0 10.801u {vdd} 215u {vdd} 215.001u 0)

* tester level during the search, then the three mission inputs
vsrc src 0 pwl(0 0 5u 0.125 265u 0.125 265.001u 0.05 280u 0.05 280.001u 0.2)
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out trim_en code5 code4 code3 code2 code1 code0 det chatrim
xlogic vdd 0 clk rst_n start det trim_en code5 code4 code3 code2 code1 code0 done out5 out4 out3 out2 out1 out0 trim_logic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(inp) v(xdut.xamp.inm) v(out) v(trim_en) v(det) v(done) v(out5) v(out4) v(out3) v(out2) v(out1) v(out0)
* steps of at most 100 ns: 20 ns gave the same code and output errors to 0.1 uV at tt, in 2.6 times the time
tran 20n 295u 0 100n
let trim = v(trim_en)
let done = v(done)
let sign = v(out5)
let bit4 = v(out4)
let bit3 = v(out3)
let bit2 = v(out2)
let bit1 = v(out1)
let bit0 = v(out0)
let inm = v(xdut.xamp.inm)
wrdata function v(inp) inm v(out) trim done sign bit4 bit3 bit2 bit1 bit0
.endc
.end
