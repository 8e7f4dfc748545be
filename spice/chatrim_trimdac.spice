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
* one instance an atom, because a copy made with m shares one mismatch draw
* half lsb unith, flows into the signed bus only in mission mode so the search result rounds
* atoms typed out by spice/trimdac_atoms.py
xpu4_0 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_1 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_2 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_3 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_4 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_5 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_6 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_7 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_8 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_9 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_10 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_11 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_12 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_13 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_14 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_15 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_16 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_17 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_18 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_19 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_20 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_21 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_22 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_23 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_24 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_25 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_26 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_27 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_28 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_29 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_30 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu4_31 unit4 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_0 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_1 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_2 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_3 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_4 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_5 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_6 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_7 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_8 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_9 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_10 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_11 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_12 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_13 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_14 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu3_15 unit3 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu2_0 unit2 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu2_1 unit2 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu2_2 unit2 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu2_3 unit2 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu2_4 unit2 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu2_5 unit2 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu2_6 unit2 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu2_7 unit2 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu1_0 unit1 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu1_1 unit1 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu1_2 unit1 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu1_3 unit1 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu0_0 unit0 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpu0_1 unit0 vbpd vdd vdd sg13_lv_pmos w=1u l=4u
xpuh unith vbpd vdd vdd sg13_lv_pmos w=1u l=4u
* end of atoms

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
