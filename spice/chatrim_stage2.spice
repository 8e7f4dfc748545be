.subckt chatrim_stage2 vdd vss pd n1 out vbpl
* w 20u l 0.13u: the kit's threshold peaks at 0.13 um, which holds n1 above the
* cascode floor at fs_hot and under the fold ceiling at ss_cold; 10 ua/um at the 200 ua
* it carries at out 0.8 v, gm/id near 12
xndrv out n1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
* 10 x the load reference, 300 ua, knee under 0.21 v so out reaches 0.8 v at 1.08 v;
* the divider takes a third of it at out 0.8 v, and more load current narrows the n1 window
xpload out vbpl vdd vdd sg13_lv_pmos w=360u l=1u ng=20

* power-down, n1 to vss
xnpd n1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
