.subckt chatrim_bias vdd vss ibias vbp vbpc vbpl vbpd vbpf vbpfc
* reference diode and nmos copies, one unit per 10 ua
xnref ibias ibias vss vss sg13_lv_nmos w=5u l=2u
* l 2u: copies sit at vds 0.3 to 0.8 v, long channel keeps each ratio within a few percent
xntail vbp ibias vss vss sg13_lv_nmos w=5u l=2u
xnpc vbpc ibias vss vss sg13_lv_nmos w=2.5u l=2u
* load reference at 30 ua: every output step kicks vbpl through the load's cgd, and
* three times the current shortens that recovery from 25 ns to under 10 ns
xnload vbpl ibias vss vss sg13_lv_nmos w=15u l=2u
* dac reference 5.4 ua, full scale near 20 mv at tt and 13 mv at ss_cold
xndac vbpd ibias vss vss sg13_lv_nmos w=2.7u l=2u

* tail reference, a wide-swing pair with the tail's own density so the vsd of both match
xptref ptmid vbp vdd vdd sg13_lv_pmos w=15u l=0.5u ng=2
xptcas vbp vbpc ptmid vdd sg13_lv_pmos w=15u l=0.5u ng=2

* tail cascode gate, one vsd of margin below the cascode gate-source voltage
xppc vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=1u

* second-stage load reference, same finger as the load
xpload vbpl vbpl vdd vdd sg13_lv_pmos w=36u l=1u ng=3

* dac reference, twenty atoms
xpdac vbpd vbpd vdd vdd sg13_lv_pmos w=1u l=4u m=20

* fold reference, a tenth of a fold source and its cascode
xnfold vbpf ibias vss vss sg13_lv_nmos w=4.2u l=2u
xpfref pfmid vbpf vdd vdd sg13_lv_pmos w=19.2u l=2u
xpfcas vbpf vbpfc pfmid vdd sg13_lv_pmos w=12u l=0.5u

* fold cascode gate
* w 3u l 2u: splits the fold stack so source and cascode each keep 60 mv above their knees
xnfc vbpfc ibias vss vss sg13_lv_nmos w=5u l=2u
xpfc vbpfc vbpfc vdd vdd sg13_lv_pmos w=3u l=2u
.ends
