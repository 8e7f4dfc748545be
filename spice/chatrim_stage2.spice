.subckt chatrim_stage2 vdd vss n1 out vbpl
* w 30u l 0.13u: the kit's threshold peaks at 0.13 um, which holds n1 above the
* cascode floor at fs_hot and under the fold ceiling at ss_cold, gm/id near 12
xndrv out n1 vss vss sg13_lv_nmos w=30u l=0.13u ng=6
* 8 x the bias reference, 240 ua, knee under 0.21 v so out reaches 0.8 v at 1.08 v
xpload out vbpl vdd vdd sg13_lv_pmos w=288u l=1u ng=24
.ends
