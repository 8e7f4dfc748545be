.subckt chatrim_stage1 vdd vss inp inm n1 cxa cxb vbp vbpc vbnc
* cascoded tail, 100 ua
* w 150u l 0.5u: gm/id near 16 so the stack fits in 0.23 v at inp 0.2 v, 1.08 v, -40 c
xptail tmid vbp vdd vdd sg13_lv_pmos w=150u l=0.5u ng=20
xptcas tail vbpc tmid vdd sg13_lv_pmos w=150u l=0.5u ng=20

* input pair, bulks at vdd
* l 3u: the pair's own gm/gds sets the first-stage gain, about 40 db at vsd 0.3 v
* w 150u: gm near 650 us at 50 ua, sigma vt 0.1 mv; its 1.5 pf gate is cancelled by the divider mim
xpinm a inm tail vdd sg13_lv_pmos w=150u l=3u ng=10
xpinp n1 inp tail vdd sg13_lv_pmos w=150u l=3u ng=10

* high-swing cascode mirror, cxb is the current-buffer node
* w 80u l 2u: gm/id near 20, saturated at vds 0.12 v, offset share near 0.4 mv
xnmira cxa a vss vss sg13_lv_nmos w=80u l=2u ng=8
xnmirb cxb a vss vss sg13_lv_nmos w=80u l=2u ng=8
* w 80u l 1u: the buffer, gm near 1 ms into cc; l 1u doubles the load resistance against l 0.5u
xncasa a vbnc cxa vss sg13_lv_nmos w=80u l=1u ng=8
xncasb n1 vbnc cxb vss sg13_lv_nmos w=80u l=1u ng=8
.ends
