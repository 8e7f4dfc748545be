.subckt chatrim_switch vdd vss trim_en pd inp inm fb out det
* mode inverter
* n 0.5u p 1u l 0.13u: drives the tg gates and the park device, speed is not needed
xmn0 mission trim_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp0 mission trim_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* tg1 fb to inm, mission mode
* n 20u l 0.13u: near 130 ohm at 0.05 to 0.2 v: its noise adds straight to the input, and with
* the pair gate it makes a pole in the feedback factor; the p side barely conducts this low
xmn1 fb mission inm vss sg13_lv_nmos w=20u l=0.13u ng=16
* p 1u l 0.13u: conducts little below 0.3 V, so kept small to limit the load on inm
xmp1 fb trim_en inm vdd sg13_lv_pmos w=1u l=0.13u

* tg2 inp to inm, trim mode
* n 1u p 0.5u l 0.13u: only shorts two gates, small to keep the off-state load on inm low
xmn2 inp trim_en inm vss sg13_lv_nmos w=1u l=0.13u
xmp2 inp mission inm vdd sg13_lv_pmos w=0.5u l=0.13u

* tg3 out to detector, trim mode
* n 0.15u p 0.3u l 0.13u: minimum size, drives only the detector gate and adds under 1 fF to out when off
xmn3 out trim_en detin vss sg13_lv_nmos w=0.15u l=0.13u
xmp3 out mission detin vdd sg13_lv_pmos w=0.3u l=0.13u

* detector park
* n 0.15u l 0.13u: holds detin low in mission mode so the detector draws no crowbar current
xmn4 detin mission vss vss sg13_lv_nmos w=0.15u l=0.13u
xmn7 detin pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* detector
* n 0.15u p 0.28u l 1u: threshold 0.5 V at tt by the w ratio, long channel for a steady threshold and low crowbar current
xmn5 det_b detin vss vss sg13_lv_nmos w=0.15u l=1u
xmp5 det_b detin vdd vdd sg13_lv_pmos w=0.28u l=1u
* n 0.3u p 0.6u l 0.13u: restores full cmos levels at det
xmn6 det det_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp6 det det_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* power-down, out held at vss
* w 1u l 0.5u: near 3 kohm, discharges the hold capacitor and the divider within a microsecond
xmn8 out pd vss vss sg13_lv_nmos w=1u l=0.5u
.ends
