* trim logic in mission mode, with fuse_code taken from pins
* keep the buffers and their order as in the bench's trim_logic, so that a seed draws the same mismatch
.model fuse_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model fuse_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=2n t_fall=2n
.model fuse_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/chatrim_trim.vvp"] delay=2n

.subckt trim_buffer vdd vss in out
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt fuse_logic vdd vss clk rst_n start det fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 trim_en code5 code4 code3 code2 code1 code0 done out5 out4 out3 out2 out1 out0
ain [clk rst_n start det fuse5 fuse4 fuse3 fuse2 fuse1 fuse0] [dclk drst dstart ddet dfuse5 dfuse4 dfuse3 dfuse2 dfuse1 dfuse0] fuse_in

asearch [dclk drst dstart ddet dfuse5 dfuse4 dfuse3 dfuse2 dfuse1 dfuse0]
+ [dtrim dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dout5 dout4 dout3 dout2 dout1 dout0 ddone] fuse_search

aout [dtrim dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dout5 dout4 dout3 dout2 dout1 dout0 ddone]
+ [ltrim lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 out5 out4 out3 out2 out1 out0 done] fuse_out

xbtrim vdd vss ltrim trim_en trim_buffer
xbcode5 vdd vss lcode5 code5 trim_buffer
xbcode4 vdd vss lcode4 code4 trim_buffer
xbcode3 vdd vss lcode3 code3 trim_buffer
xbcode2 vdd vss lcode2 code2 trim_buffer
xbcode1 vdd vss lcode1 code1 trim_buffer
xbcode0 vdd vss lcode0 code0 trim_buffer
.ends
