* a small core in the shape of chatrim_core: hierarchy, fingers drawn with source and drain swapped
.subckt chatrim_core vdd vss inp inm out cxa cxb vbp vbpc vbpl vbpf vbpfc
xstage1 vdd vss inp inm n1 a tail cxa cxb vbp vbpc vbpf vbpfc stage
xdrv out n1 vss vss sg13_lv_nmos w=30u l=0.13u ng=6
xload out vbpl vdd vdd sg13_lv_pmos w=288u l=1u ng=24
xcc out cxb cap_cmim w=28.3u l=28.3u
.ends

.subckt stage vdd vss inp inm n1 a tail cxa cxb vbp vbpc vbpf vbpfc
xtail tmid vbp vdd vdd sg13_lv_pmos w=150u l=0.5u
xtailc tail vbpc tmid vdd sg13_lv_pmos w=150u l=0.5u
xpinp cxb inp tail vdd sg13_lv_pmos w=60u l=1u
Xpinp2 tail inp cxb vdd sg13_lv_pmos w=60u l=1u
xpinm cxa inm tail vdd sg13_lv_pmos w=120u l=1u
xpdummy vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u
xpfa fa vbpf vdd vdd sg13_lv_pmos w=12u l=2u m=2
xpfb fb vbpf vdd vdd sg13_lv_pmos w=24u l=2u
xpfca a vbpfc fa vdd sg13_lv_pmos w=120u l=0.5u
xpfcb n1 vbpfc fb vdd sg13_lv_pmos w=120u l=0.5u
xnmira cxa cxa vss vss sg13_lv_nmos w=240u l=2u
xnmirb vss cxa cxb vss sg13_lv_nmos w=240u
+ l=2u
xncasa a a cxa vss sg13_lv_nmos w=200u l=1.5u
xncasb n1 a cxb vss sg13_lv_nmos w=200u l=1.5u
.ends

.subckt chatrim_divider out tap vss
xcf out tap cap_cmim w=15u l=15u
xr1 out n1 vss rppd w=2u l=15.2u
xr2 n1 n2 vss rppd w=2u l=15.2u
xr3 n3 n2 vss rppd w=2u l=15.2u
xr4 n3 n4 vss rppd w=2u l=15.2u
xr5 n4 n5 vss rppd w=2u l=15.2u
xr6 n5 tap vss rppd w=2u l=15.2u
xr7 tap n6 vss rppd w=2u l=15.2u
xr8 n6 vss vss rppd w=2u l=15.2u
.ends
