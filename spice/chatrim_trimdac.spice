.subckt chatrim_trimdac vdd vss vbpd trim_en code5 code4 code3 code2 code1 code0 cxa cxb
* control inverters
* n 0.3u p 0.6u l 0.13u: static levels only
xnim mission trim_en vss vss sg13_lv_nmos w=0.3u l=0.13u
xpim mission trim_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnis sign_b code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpis sign_b code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xni4 bit4_b code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi4 bit4_b code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xni3 bit3_b code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi3 bit3_b code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xni2 bit2_b code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi2 bit2_b code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xni1 bit1_b code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi1 bit1_b code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xni0 bit0_b code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi0 bit0_b code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* current sources, one atom is 0.63 ua and one lsb is two atoms
* w 1u l 4u: moderate inversion at 0.63 ua, atom mismatch near 1 % of its current
xpu4 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u m=32
xpu3 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u m=16
xpu2 unit2 vbpd vdd vdd sg13_lv_pmos w=1u l=4u m=8
xpu1 unit1 vbpd vdd vdd sg13_lv_pmos w=1u l=4u m=4
xpu0 unit0 vbpd vdd vdd sg13_lv_pmos w=1u l=4u m=2
* half lsb, flows into the signed bus only in mission mode so the search result rounds
xpuh unith vbpd vdd vdd sg13_lv_pmos w=1u l=4u m=1

* steering, every source always flows either to the signed bus or to vss
* l 0.5u: keeps off leakage far below one lsb at 85 c
* w from 0.5u up with the weight: each switch stays near 50 mv of drop at ss_cold, so its
* atoms keep their drain voltage; 0.5u switches left the 27 ua weight a third of its current
xns4 unit4 code4 bus vss sg13_lv_nmos w=4u l=0.5u
xnd4 unit4 bit4_b vss vss sg13_lv_nmos w=4u l=0.5u
xns3 unit3 code3 bus vss sg13_lv_nmos w=2u l=0.5u
xnd3 unit3 bit3_b vss vss sg13_lv_nmos w=2u l=0.5u
xns2 unit2 code2 bus vss sg13_lv_nmos w=1u l=0.5u
xnd2 unit2 bit2_b vss vss sg13_lv_nmos w=1u l=0.5u
xns1 unit1 code1 bus vss sg13_lv_nmos w=0.5u l=0.5u
xnd1 unit1 bit1_b vss vss sg13_lv_nmos w=0.5u l=0.5u
xns0 unit0 code0 bus vss sg13_lv_nmos w=0.5u l=0.5u
xnd0 unit0 bit0_b vss vss sg13_lv_nmos w=0.5u l=0.5u
xnsh unith mission bus vss sg13_lv_nmos w=0.5u l=0.5u
xndh unith trim_en vss vss sg13_lv_nmos w=0.5u l=0.5u

* sign, code5 low sends the bus into cxb and raises the input offset
* w 8u: carries the whole bus, up to 53 ua
xnsb bus sign_b cxb vss sg13_lv_nmos w=8u l=0.5u
xnsa bus code5 cxa vss sg13_lv_nmos w=8u l=0.5u
.ends
