.subckt chatrim_divider out tap vss
* w 26u l 26u: 1.0 pf balances cf r1 against the tap's load (pair gate, switch, rppd),
* found where the loop gain over the open loop stays nearest 1/4 up to three times the
* loop crossover; r1 cf is 6 ns
xcf out tap cap_cmim w=26u l=26u

* every unit w 4u l 15.2u: 1 kohm, for the noise of r1 || r2; 8 kohm in all draws 100 ua at 0.8 v
xr1 out n1 vss rppd w=4u l=15.2u
xr2 n1 n2 vss rppd w=4u l=15.2u
xr3 n2 n3 vss rppd w=4u l=15.2u
xr4 n3 n4 vss rppd w=4u l=15.2u
xr5 n4 n5 vss rppd w=4u l=15.2u
xr6 n5 tap vss rppd w=4u l=15.2u

xr7 tap n6 vss rppd w=4u l=15.2u
xr8 n6 vss vss rppd w=4u l=15.2u
.ends
