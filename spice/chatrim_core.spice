.subckt chatrim_core vdd vss pd inp inm out cxa cxb vbp vbpc vbpl vbpf vbpfc
xstage1 vdd vss inp inm n1 a tail cxa cxb vbp vbpc vbpf vbpfc chatrim_stage1
xstage2 vdd vss pd n1 out vbpl chatrim_stage2
* cc 4.1 pf, bottom plate on the buffer node cxb, gm1/cc sets the unity-gain frequency
xcc out cxb cap_cmim w=52u l=52u
.ends
