.subckt chatrim_stage2 vdd vss n1 out vbpl
* w 150u l 1.25u: vgs 0.32 v puts n1 mid-window, gm/gds 28 and cgg near 1.2 pf
xndrv out n1 vss vss sg13_lv_nmos w=150u l=1.25u ng=15
* 30 units of the bias reference, vsd sat under 0.15 v so out reaches 0.8 v at 1.08 v
xpload out vbpl vdd vdd sg13_lv_pmos w=300u l=1u ng=30
.ends
