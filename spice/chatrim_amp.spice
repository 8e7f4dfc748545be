.subckt chatrim_amp vdd vss ibias pd inp out trim_en code5 code4 code3 code2 code1 code0 det tap fb
xbias vdd vss ibias pd vbp vbpc vbpl vbpd vbpf vbpfc chatrim_bias
xcore vdd vss pd inp inm out cxa cxb vbp vbpc vbpl vbpf vbpfc chatrim_core
xtrimdac vdd vss vbpd trim_en code5 code4 code3 code2 code1 code0 cxa cxb chatrim_trimdac
xswitch vdd vss trim_en pd inp inm fb out det chatrim_switch
xdivider out tap vss chatrim_divider

* antenna ties at the logic inputs, whose macro wiring reaches only gates until the chip joins a driver:
* each drain is the diffusion that the antenna rule asks for, with the gate held off
* w 1u l 0.5u: 0.34 um2 of drain, over the rule's 0.16 um2, and a long channel for little leakage
xantpd pd vss vss vss sg13_lv_nmos w=1u l=0.5u
xanttrim trim_en vss vss vss sg13_lv_nmos w=1u l=0.5u
xantcode5 code5 vss vss vss sg13_lv_nmos w=1u l=0.5u
xantcode4 code4 vss vss vss sg13_lv_nmos w=1u l=0.5u
xantcode3 code3 vss vss vss sg13_lv_nmos w=1u l=0.5u
xantcode2 code2 vss vss vss sg13_lv_nmos w=1u l=0.5u
xantcode1 code1 vss vss vss sg13_lv_nmos w=1u l=0.5u
xantcode0 code0 vss vss vss sg13_lv_nmos w=1u l=0.5u

* wire loads between the blocks, measured on the macro's extraction by layout/wire_loads.py
xwinp inp vss cparasitic c=13.5f
xwinm inm vss cparasitic c=3.5f
xwcxa cxa vss cparasitic c=11.8f
xwcxb cxb vss cparasitic c=11.8f
xwout out vss cparasitic c=27.6f
xwtap tap vss cparasitic c=5.8f
xwfb fb vss cparasitic c=12.6f
* end of wire loads
.ends
