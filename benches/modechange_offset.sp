chatrim power-down in mission mode and during a trim search, on a part with a fixed input offset
.include $ROOT/benches/lib/trim_logic.spice

* no mismatch seed that signoff runs gives a code with two magnitude bits, so the offset is a source
* in series with the core's inp, which the switch does not see; 1.9 mv ends the searches on +3
* wire loads and antenna ties of the macro are left out, since no search decision is near them
.subckt chatrim vdd vss ibias pd inp out trim_en code5 code4 code3 code2 code1 code0 det
vos offset inp 1.9m
xbias vdd vss ibias pd vbp vbpc vbpl vbpd vbpf vbpfc chatrim_bias
xcore vdd vss pd offset inm out cxa cxb vbp vbpc vbpl vbpf vbpfc chatrim_core
xtrimdac vdd vss vbpd trim_en code5 code4 code3 code2 code1 code0 cxa cxb chatrim_trimdac
xswitch vdd vss trim_en pd inp inm tap out det chatrim_switch
xdivider out tap vss chatrim_divider
.ends

.include $ROOT/benches/lib/modechange_sequence.sp
