.subckt chatrim_amp vdd vss ibias pd inp out trim_en code5 code4 code3 code2 code1 code0 det tap fb
xbias vdd vss ibias pd vbp vbpc vbpl vbpd vbpf vbpfc chatrim_bias
xcore vdd vss pd inp inm out cxa cxb vbp vbpc vbpl vbpf vbpfc chatrim_core
xtrimdac vdd vss vbpd trim_en code5 code4 code3 code2 code1 code0 cxa cxb chatrim_trimdac
xswitch vdd vss trim_en pd inp inm fb out det chatrim_switch
xdivider out tap vss chatrim_divider

* antenna diodes at the logic inputs, whose macro wiring reaches only gates until the chip joins a driver
* w 0.78u l 0.78u: the kit's smallest default, a few fF and picoamps of leakage on a logic line
xantpd vss pd dantenna w=0.78u l=0.78u
xanttrim vss trim_en dantenna w=0.78u l=0.78u
xantcode5 vss code5 dantenna w=0.78u l=0.78u
xantcode4 vss code4 dantenna w=0.78u l=0.78u
xantcode3 vss code3 dantenna w=0.78u l=0.78u
xantcode2 vss code2 dantenna w=0.78u l=0.78u
xantcode1 vss code1 dantenna w=0.78u l=0.78u
xantcode0 vss code0 dantenna w=0.78u l=0.78u

* wire loads between the blocks, measured on the macro's extraction by layout/wire_loads.py
xwinp inp vss cparasitic c=13.5f
xwinm inm vss cparasitic c=3.5f
xwcxa cxa vss cparasitic c=11.8f
xwcxb cxb vss cparasitic c=11.8f
xwout out vss cparasitic c=27.5f
xwtap tap vss cparasitic c=5.6f
xwfb fb vss cparasitic c=12.5f
* end of wire loads
.ends
