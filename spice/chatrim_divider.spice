.subckt chatrim_divider out tap vss
* w 15u l 15u: 0.34 pf balances cf r1 against the tap's load (pair gate, switch, rppd),
* found where the closed-loop tap/out ratio stays flat to 10 mhz; r1 cf is 4 ns
xcf out tap cap_cmim w=15u l=15u

* every unit w 2u l 15.2u: 2 kohm, 16 kohm in all draws 50 ua from the second stage at 0.8 v
xr1 out n1 vss rppd w=2u l=15.2u
xr2 n1 n2 vss rppd w=2u l=15.2u
xr3 n2 n3 vss rppd w=2u l=15.2u
xr4 n3 n4 vss rppd w=2u l=15.2u
xr5 n4 n5 vss rppd w=2u l=15.2u
xr6 n5 tap vss rppd w=2u l=15.2u

xr7 tap n6 vss rppd w=2u l=15.2u
xr8 n6 vss vss rppd w=2u l=15.2u
.ends
