.subckt chatrim_bias vdd vss ibias pd vbp vbpc vbpl vbpd vbpf vbpfc
* power-down inverter
xnpdi pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xppdi pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* reference cut at the pin in power-down
* p w 4u l 0.13u: the pin sits near 0.7 v, where a pmos still conducts at ss_cold and an nmos does not
xpsw ncas pd ibias vdd sg13_lv_pmos w=4u l=0.13u

* low-voltage cascoded reference, 10 ua
* the resistor lifts the shared cascode line ncas above the bottom gate line ngate,
* so every bottom device sits near 0.15 v of drain whatever its line does
xrcas ncas ngate vss rppd w=0.5u l=40u
xnref nref ngate vss vss sg13_lv_nmos w=5u l=2u
xncref ngate ncas nref vss sg13_lv_nmos w=5u l=0.5u

* current copies, fingers of the reference's width, each with its cascode finger
xntail ntail ngate vss vss sg13_lv_nmos w=5u l=2u
xntailc vbp ncas ntail vss sg13_lv_nmos w=5u l=0.5u
* load reference at 30 ua: every output step kicks vbpl through the load's cgd, and
* three times the current shortens that recovery from 25 ns to under 10 ns
xnload nload ngate vss vss sg13_lv_nmos w=15u l=2u ng=3
xnloadc vbpl ncas nload vss sg13_lv_nmos w=15u l=0.5u ng=3
xnfold nfold ngate vss vss sg13_lv_nmos w=5u l=2u
xnfoldc vbpf ncas nfold vss sg13_lv_nmos w=5u l=0.5u
* dac reference, 10 ua into sixteen atoms, so an atom carries 0.63 ua; twelve atoms
* gave a 19.4 mv range at ss_cold against the 13 mv that the cold corner needs
xndac ndac ngate vss vss sg13_lv_nmos w=5u l=2u
xndacc vbpd ncas ndac vss sg13_lv_nmos w=5u l=0.5u

* cascode gate copies, plain: only their voltage matters, and the fold cascode line
* sits too low at ss_cold for a cascoded copy
xnpc vbpc ngate vss vss sg13_lv_nmos w=2.5u l=2u
xnfc vbpfc ngate vss vss sg13_lv_nmos w=5u l=2u

* tail reference, one finger of the tail and its cascode, a twenty-fourth, at the tail's density
xptref ptmid vbp vdd vdd sg13_lv_pmos w=15u l=0.5u
xptcas vbp vbpc ptmid vdd sg13_lv_pmos w=15u l=0.5u

* tail cascode gate, one vsd of margin below the cascode gate-source voltage
xppc vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=1u

* second-stage load reference, two fingers of the load
xpload vbpl vbpl vdd vdd sg13_lv_pmos w=36u l=1u ng=2

* dac reference, sixteen atoms of the dac's own size
xpdac vbpd vbpd vdd vdd sg13_lv_pmos w=1u l=4u m=16

* fold reference, one finger of a fold source and of its cascode, a sixteenth
xpfref pfmid vbpf vdd vdd sg13_lv_pmos w=18u l=2u
xpfcas vbpf vbpfc pfmid vdd sg13_lv_pmos w=15u l=0.5u

* fold cascode gate
* w 3u l 2u: splits the fold stack so source and cascode each keep 60 mv above their knees
xpfc vbpfc vbpfc vdd vdd sg13_lv_pmos w=3u l=2u

* power-down: reference and nmos lines to vss, pmos lines to vdd
xnpdc ncas pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xnpdg ngate pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xppdt vbp pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xppdc vbpc pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xppdl vbpl pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xppdd vbpd pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xppdf vbpf pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xppdfc vbpfc pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
