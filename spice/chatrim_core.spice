.subckt chatrim_core vdd vss inp inm out cxa cxb vbp vbpc vbnc vbpl
xstage1 vdd vss inp inm n1 cxa cxb vbp vbpc vbnc chatrim_stage1
xstage2 vdd vss n1 out vbpl chatrim_stage2
* cc 1.2 pf returns into the buffer node cxb, gm1/cc sets the unity-gain frequency
xcc cxb out cap_cmim w=28.3u l=28.3u
* estimated wire load of n1, the extracted layout replaces it
xwn1 n1 vss cparasitic c=10f
.ends
