chatrim production trim, power-up with reset held, six-clock search and code_out read with start held
$header
$cells
$logic

* supply ramp with reset held, start placed just before the edge at 11 us
* start stays high to the end, so the search result is held while code_out is read
* the reference and the input rise with the supply, so the operating point at t = 0 is the unpowered part
vdd vdd 0 pwl(0 0 5u {vdd})
iref vdd ibias pwl(0 0 5u 10u)
vclk clk 0 pulse(0 {vdd} 11u 1n 1n 9.999u 20u)
vrst rst_n 0 pwl(0 0 10.5u 0 10.501u {vdd})
vstart start 0 pwl(0 0 10.8u 0 10.801u {vdd})

vsrc src 0 pwl(0 0 5u 0.125)
rsrc src inp 1k
* keep xload, xdut and xlogic in the benches' order, because a seed draws mismatch in instance order
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out trim_en code5 code4 code3 code2 code1 code0 det chatrim
xlogic vdd 0 clk rst_n start det trim_en code5 code4 code3 code2 code1 code0 done out5 out4 out3 out2 out1 out0 trim_logic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(trim_en) v(done) v(out5) v(out4) v(out3) v(out2) v(out1) v(out0)
tran 20n $stop 0 20n
let trim = v(trim_en)
let done = v(done)
let sign = v(out5)
let bit4 = v(out4)
let bit3 = v(out3)
let bit2 = v(out2)
let bit1 = v(out1)
let bit0 = v(out0)
wrdata trim trim done sign bit4 bit3 bit2 bit1 bit0
.endc
.end
