chatrim production verify, mission mode on the blown fuse code with the offset and gain of 4 at three inputs
$header
$cells
$logic

* supply ramp with reset held and start low throughout, so trim_en stays low and the DAC takes fuse_code
* the reference and the input rise with the supply, so the operating point at t = 0 is the unpowered part
vdd vdd 0 pwl(0 0 5u {vdd})
iref vdd ibias pwl(0 0 5u 10u)
vclk clk 0 pulse(0 {vdd} 11u 1n 1n 9.999u 20u)
vrst rst_n 0 pwl(0 0 10.5u 0 10.501u {vdd})
vstart start 0 0

* fuses read back as static levels
vfuse5 fuse5 0 $fuse5
vfuse4 fuse4 0 $fuse4
vfuse3 fuse3 0 $fuse3
vfuse2 fuse2 0 $fuse2
vfuse1 fuse1 0 $fuse1
vfuse0 fuse0 0 $fuse0

vsrc src 0 pwl($inputs)
rsrc src inp 1k
* keep xload, xdut and xlogic in the benches' order, because a seed draws mismatch in instance order
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out trim_en code5 code4 code3 code2 code1 code0 det chatrim
xlogic vdd 0 clk rst_n start det fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 trim_en code5 code4 code3 code2 code1 code0 done out5 out4 out3 out2 out1 out0 fuse_logic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(inp) v(xdut.xamp.inm) v(out) v(trim_en) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20n $stop 0 20n
let inm = v(xdut.xamp.inm)
let trim = v(trim_en)
let done = v(done)
let dac5 = v(code5)
let dac4 = v(code4)
let dac3 = v(code3)
let dac2 = v(code2)
let dac1 = v(code1)
let dac0 = v(code0)
wrdata verify v(inp) inm v(out) trim done dac5 dac4 dac3 dac2 dac1 dac0
.endc
.end
