.subckt chatrim_bias vdd vss ibias vbp vbpc vbpl vbnc vbpd
* reference diode and nmos copies, one unit per 10 ua
xnref ibias ibias vss vss sg13_lv_nmos w=5u l=2u
* l 2u: copies sit at vds 0.3 to 0.8 v, long channel keeps each ratio within a few percent
xntail vbp ibias vss vss sg13_lv_nmos w=5u l=2u
xnload vbpl ibias vss vss sg13_lv_nmos w=5u l=2u
xnpc vbpc ibias vss vss sg13_lv_nmos w=2.5u l=2u
* dac reference 3.75 ua, sets full scale to 18 mv at gm1 650 us
xndac vbpd ibias vss vss sg13_lv_nmos w=1.875u l=2u

* tail reference, a wide-swing pair with the tail's own density so the vsd of both match
xptref ptmid vbp vdd vdd sg13_lv_pmos w=15u l=0.5u ng=2
xptcas vbp vbpc ptmid vdd sg13_lv_pmos w=15u l=0.5u ng=2

* tail cascode gate, one vsd of margin below the cascode gate-source voltage
xppc vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=1u

* second-stage load reference, same finger as the load
xpload vbpl vbpl vdd vdd sg13_lv_pmos w=10u l=1u

* nmos cascode gate, the long diode sits 0.12 v above the cascode vgs so the mirror keeps its vds
xpnc vbncs vbp vdd vdd sg13_lv_pmos w=7.5u l=0.5u
xpncc vbnc vbpc vbncs vdd sg13_lv_pmos w=7.5u l=0.5u
xnnc vbnc vbnc vss vss sg13_lv_nmos w=3u l=4u

* dac reference, twenty atoms
xpdac vbpd vbpd vdd vdd sg13_lv_pmos w=1u l=4u m=20
.ends
