.subckt chatrim_amp vdd vss ibias pd inp out trim_en code5 code4 code3 code2 code1 code0 det tap fb
xbias vdd vss ibias pd vbp vbpc vbpl vbpd vbpf vbpfc chatrim_bias
xcore vdd vss pd inp inm out cxa cxb vbp vbpc vbpl vbpf vbpfc chatrim_core
xtrimdac vdd vss vbpd trim_en code5 code4 code3 code2 code1 code0 cxa cxb chatrim_trimdac
xswitch vdd vss trim_en pd inp inm fb out det chatrim_switch
xdivider out tap vss chatrim_divider

* estimated wire loads between the blocks
xwinp inp vss cparasitic c=15f
xwinm inm vss cparasitic c=15f
xwcxa cxa vss cparasitic c=10f
xwcxb cxb vss cparasitic c=10f
xwout out vss cparasitic c=30f
xwtap tap vss cparasitic c=10f
xwfb fb vss cparasitic c=5f
.ends
