.subckt chatrim_stage2 vdd vss pd n1 out vbpl
* w 25u l 0.13u: the kit's threshold peaks at 0.13 um, and five fingers centre n1 between
* the cascode floor at ff_hot and the fold ceiling at ss_cold; 11 ua/um at the 275 ua it
* carries at out 0.8 v
xndrv out n1 vss vss sg13_lv_nmos w=25u l=0.13u ng=5
* 12.5 x the load reference, 375 ua, knee under 0.21 v so out reaches 0.8 v at 1.08 v;
* out must rise faster on it than the pair's 240 ua drives cc, with the divider's share taken
* off, or n1 falls to the cascode floor in a full-scale step and out overshoots
xpload out vbpl vdd vdd sg13_lv_pmos w=450u l=1u ng=25

* power-down, n1 to vss
xnpd n1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
