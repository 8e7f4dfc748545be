.subckt chatrim vdd vss ibias pd inp out trim_en code5 code4 code3 code2 code1 code0 det
xamp vdd vss ibias pd inp out trim_en code5 code4 code3 code2 code1 code0 det tap tap chatrim_amp
.ends
