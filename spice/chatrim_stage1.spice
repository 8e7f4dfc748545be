.subckt chatrim_stage1 vdd vss inp inm n1 a tail cxa cxb vbp vbpc vbpf vbpfc
* cascoded tail, 100 ua
* w 150u l 0.5u: gm/id near 16 so the stack fits in 0.3 v at inp 0.2 v and 1.08 v
xptail tmid vbp vdd vdd sg13_lv_pmos w=150u l=0.5u ng=20
xptcas tail vbpc tmid vdd sg13_lv_pmos w=150u l=0.5u ng=20

* input pair, bulks at vdd, drains folded into the cascode sources
* w 120u l 1u: gm near 720 us at 50 ua, sigma vt 0.2 mv
xpinm cxa inm tail vdd sg13_lv_pmos w=120u l=1u ng=12
xpinp cxb inp tail vdd sg13_lv_pmos w=120u l=1u ng=12

* fold sources, i0 equal to the tail current so the n1 cascode never cuts off in slewing
* w 192u l 2u: gm/id near 10, adds about 1.4 x the pair's own offset and noise
xpfa fmida vbpf vdd vdd sg13_lv_pmos w=192u l=2u ng=16
xpfb fmidb vbpf vdd vdd sg13_lv_pmos w=192u l=2u ng=16
* w 120u l 0.5u: knee under 0.17 v, short to keep n1 light
xpfca a vbpfc fmida vdd sg13_lv_pmos w=120u l=0.5u ng=12
xpfcb n1 vbpfc fmidb vdd sg13_lv_pmos w=120u l=0.5u ng=12

* cascode mirror, cxb is the current-buffer node
* the bottom gates hang on the diode cxa, not on a: the kit's long nmos threshold is too low
* for a wide-swing mirror, whose a-side cascode sat in triode and left 5 to 14 mv of offset
* w 240u l 2u: gm/id near 16 at 150 ua, knee under 0.16 v, 480 um2 keeps its share of the offset near 0.5 mv
xnmira cxa cxa vss vss sg13_lv_nmos w=240u l=2u ng=20
xnmirb cxb cxa vss vss sg13_lv_nmos w=240u l=2u ng=20
* w 200u l 1.5u: knee under 0.15 v so n1 clears it at fs_hot, gm/gds near 24
xncasa a a cxa vss sg13_lv_nmos w=200u l=1.5u ng=20
xncasb n1 a cxb vss sg13_lv_nmos w=200u l=1.5u ng=20
.ends
