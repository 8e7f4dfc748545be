* a small amplifier in the shape of chatrim_amp, its core as extracted: one device a finger,
* renamed, drain and source swapped on some fingers, dummies on the rails
.subckt chatrim_core vdd vss inp inm out cxa cxb vbp vbpc vbpl vbpf vbpfc
X0 cxb inp tail vdd sg13_lv_pmos w=10u l=1u pre_layout=0
X1 tail inm cxa vdd sg13_lv_pmos w=10u l=1u pre_layout=0
X2 vss cxa cxb vss sg13_lv_nmos w=10u l=2u pre_layout=0
X3 cxa cxa vss vss sg13_lv_nmos w=10u l=2u pre_layout=0
X4 xstage1_fmida vbpf vdd vdd sg13_lv_pmos w=12u l=2u pre_layout=0
X5 vdd vbpf xstage1_fmidb vdd sg13_lv_pmos w=12u l=2u pre_layout=0
X6 a vbpfc xstage1_fmida vdd sg13_lv_pmos w=10u l=0.5u pre_layout=0
X7 n1 a cxb vss sg13_lv_nmos w=10u l=2u pre_layout=0
X8 xstage1_tmid vbp vdd vdd sg13_lv_pmos w=7.5u l=0.5u pre_layout=0
X9 tail vbpc xstage1_tmid vdd sg13_lv_pmos w=7.5u l=0.5u pre_layout=0
X10 out n1 vss vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
X11 vdd vbpl out vdd sg13_lv_pmos w=12u l=1u pre_layout=0
X12 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u pre_layout=0
X13 out cxb cap_cmim l=28.3u w=28.3u
X14 vss cxa cxa vss sg13_lv_nmos
+ w=10u l=2u pre_layout=0
Cw0 a cxa 2.50121e-14
Cw1 out vss 1.47246e-14
.ends

.subckt chatrim_bias vdd vss ibias pd vbp vbpc vbpl vbpd vbpf vbpfc
xpsw ncas pd ibias vdd sg13_lv_pmos w=4u l=0.13u
xrcas ncas ngate vss rppd w=0.5u l=40u
xnref nref ngate vss vss sg13_lv_nmos w=5u l=2u
xncref ngate ncas nref vss sg13_lv_nmos w=5u l=0.5u
xntail ntail ngate vss vss sg13_lv_nmos w=5u l=2u
xntailc vbp ncas ntail vss sg13_lv_nmos w=5u l=0.5u
xnload nload ngate vss vss sg13_lv_nmos w=15u l=2u ng=3
xnloadc vbpl ncas nload vss sg13_lv_nmos w=15u l=0.5u ng=3
xnfold nfold ngate vss vss sg13_lv_nmos w=5u l=2u
xnfoldc vbpf ncas nfold vss sg13_lv_nmos w=5u l=0.5u
xndac ndac ngate vss vss sg13_lv_nmos w=2.5u l=2u m=2
xndacc vbpd ncas ndac vss sg13_lv_nmos w=5u l=0.5u
xnpc vbpc ngate vss vss sg13_lv_nmos w=2.5u l=2u
xnfc vbpfc ngate vss vss sg13_lv_nmos w=5u l=2u
xnpdg ngate pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpload vbpl vbpl vdd vdd sg13_lv_pmos w=36u l=1u ng=3
.ends

.subckt chatrim_trimdac vdd vss vbpd cxa cxb
xpu0 unit0 vbpd vdd vdd sg13_lv_pmos w=1u l=4u m=2
xnsa unit0 vss cxa vss sg13_lv_nmos w=0.5u l=0.5u
.ends

.subckt chatrim_switch vdd vss inp inm fb
xmn1 fb vdd inm vss sg13_lv_nmos w=20u l=0.13u ng=16
xmn2 inp vss inm vss sg13_lv_nmos w=1u l=0.13u
.ends

.subckt chatrim_divider out tap vss
xcf out tap cap_cmim w=26u l=26u
xr1 out n1 vss rppd w=4u l=15.2u
xr2 n1 tap vss rppd w=4u l=15.2u
xr3 tap vss vss rppd w=4u l=15.2u
.ends
