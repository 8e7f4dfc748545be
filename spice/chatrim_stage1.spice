.subckt chatrim_stage1 vdd vss inp inm n1 a tail cxa cxb vbp vbpc vbpf vbpfc
* cascoded tail, 240 ua
* w 360u l 0.5u: gm/id near 16 so the stack fits in 0.3 v at inp 0.2 v and 1.08 v
xptail tmid vbp vdd vdd sg13_lv_pmos w=360u l=0.5u ng=24
xptcas tail vbpc tmid vdd sg13_lv_pmos w=360u l=0.5u ng=24

* input pair, bulks at vdd, drains folded into the cascode sources
* w 480u l 1u: gm/id near 19 at 120 ua, gm1 near 2.2 ms for the noise, and four times
* the old area against flicker
xpinm cxa inm tail vdd sg13_lv_pmos w=480u l=1u ng=24
xpinp cxb inp tail vdd sg13_lv_pmos w=480u l=1u ng=24

* fold sources, 160 ua, under the tail: their noise and the mirror's fall with the fold
* current, and the n1 cascode recovers from its cutoff in a full-scale step
* w 288u l 2u: gm/id near 10, the density that keeps the fold knee under the n1 ceiling
xpfa fmida vbpf vdd vdd sg13_lv_pmos w=288u l=2u ng=16
xpfb fmidb vbpf vdd vdd sg13_lv_pmos w=288u l=2u ng=16
* w 240u l 0.5u: knee under 0.16 v, short to keep n1 light
xpfca a vbpfc fmida vdd sg13_lv_pmos w=240u l=0.5u ng=16
xpfcb n1 vbpfc fmidb vdd sg13_lv_pmos w=240u l=0.5u ng=16

* cascode mirror, cxb is the current-buffer node
* the bottom gates hang on the diode cxa, not on a: the kit's long nmos threshold is too low
* for a wide-swing mirror, whose a-side cascode sat in triode and left 5 to 14 mv of offset
* w 520u l 2u: gm/id near 18 at 280 ua, knee under 0.16 v, wide so that cxb sits low at ff_hot
xnmira cxa cxa vss vss sg13_lv_nmos w=520u l=2u ng=20
xnmirb cxb cxa vss vss sg13_lv_nmos w=520u l=2u ng=20
* w 240u l 2u: knee under 0.165 v so n1 clears it at ff_hot, gm/gds near 34
xncasa a a cxa vss sg13_lv_nmos w=240u l=2u ng=10
xncasb n1 a cxb vss sg13_lv_nmos w=240u l=2u ng=10
.ends
