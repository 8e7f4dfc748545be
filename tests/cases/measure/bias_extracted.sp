* bias block as extraction writes it: fingers apart, some with drain and source swapped
.subckt chatrim_bias vdd vss ibias pd vbp vbpc vbpl vbpd vbpf vbpfc
X0 vss vss vss vss sg13_lv_nmos w=5u l=2u
X1 nref ngate vss vss sg13_lv_nmos w=5u l=2u
X2 ngate ncas nref vss sg13_lv_nmos w=5u l=0.5u
X3 vss ngate ntail vss sg13_lv_nmos w=5u l=2u
X4 ntail ncas vbp vss sg13_lv_nmos w=2.5u l=0.5u
X5 vbp ncas ntail vss sg13_lv_nmos w=2.5u l=0.5u
X6 nload ngate vss vss sg13_lv_nmos w=5u l=2u
X7 vss ngate nload vss sg13_lv_nmos w=5u l=2u
X8 nload ngate vss vss sg13_lv_nmos w=5u l=2u
X9 vbpl ncas nload vss sg13_lv_nmos w=5u l=0.5u
X10 nload ncas vbpl vss sg13_lv_nmos w=5u l=0.5u
X11 vbpl ncas nload vss sg13_lv_nmos w=5u l=0.5u
X12 nfold ngate vss vss sg13_lv_nmos w=5u l=2u
X13 vbpf ncas nfold vss sg13_lv_nmos w=5u l=0.5u
X14 ndac ngate vss vss sg13_lv_nmos w=5u l=2u
X15 vbpd ncas ndac vss sg13_lv_nmos w=5u l=0.5u
X16 vbpc ngate vss vss sg13_lv_nmos w=2.5u l=2u
X17 vss ngate vbpfc vss sg13_lv_nmos w=5u l=2u
X18 ncas pd vss vss sg13_lv_nmos w=0.3u l=0.13u
X19 ngate pd vss vss sg13_lv_nmos w=0.3u l=0.13u
X20 vbp pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
X21 ptmid vbp vdd vdd sg13_lv_pmos w=15u l=0.5u
X22 ncas ngate vss rppd w=0.5u l=40u
.ends
xbias vdd 0 ibias 0 vbp vbpc vbpl vbpd vbpf vbpfc chatrim_bias
.end
