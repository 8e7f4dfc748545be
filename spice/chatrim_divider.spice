.subckt chatrim_divider out tap vss
* w 24u l 24u: 0.86 pf, cf rf equals cg rg for the 2.5 pf pair gate and the rppd bottom cap, tuned on the loop bench
xcf out tap cap_cmim w=24u l=24u

* every unit w 2u l 22.94u: 3k with both heads, w 2u keeps ratio sigma near 0.16 %
xr1 out n1 vss rppd w=2u l=22.94u
xr2 n1 n2 vss rppd w=2u l=22.94u
xr3 n2 n3 vss rppd w=2u l=22.94u
xr4 n3 n4 vss rppd w=2u l=22.94u
xr5 n4 n5 vss rppd w=2u l=22.94u
xr6 n5 tap vss rppd w=2u l=22.94u

xr7 tap n6 vss rppd w=2u l=22.94u
xr8 n6 vss vss rppd w=2u l=22.94u
.ends
