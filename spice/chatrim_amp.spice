.subckt chatrim_amp vdd vss ibias pd inp out trim_en code5 code4 code3 code2 code1 code0 det tap fb
xbias vdd vss ibias pd vbp vbpc vbpl vbpd vbpf vbpfc chatrim_bias
xcore vdd vss pd inp inm out cxa cxb vbp vbpc vbpl vbpf vbpfc chatrim_core
xtrimdac vdd vss vbpd trim_en code5 code4 code3 code2 code1 code0 cxa cxb chatrim_trimdac
xswitch vdd vss trim_en pd inp inm fb out det chatrim_switch
xdivider out tap vss chatrim_divider

* wire loads between the blocks, measured on the macro's extraction by layout/wire_loads.py
xwinp inp vss cparasitic c=13.4f
xwinm inm vss cparasitic c=3.5f
xwcxa cxa vss cparasitic c=11.7f
xwcxb cxb vss cparasitic c=11.8f
xwout out vss cparasitic c=27.2f
xwtap tap vss cparasitic c=5.6f
xwfb fb vss cparasitic c=12.4f
* end of wire loads
.ends
