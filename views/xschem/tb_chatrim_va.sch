v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 uA reference: the ideal sink sets the diode, its copy feeds ibias.
l=2u keeps the copy close to 10 uA over its drain swing.} -200 -340 0 0 0.25 0.25 {}
T {2 pF load: 36.5 um square at 1.5 fF/um2} 840 60 0 0 0.25 0.25 {}
T {other corners: change model= and the card included below} 460 -220 0 0 0.25 0.25 {}
T {powered up, trim off, code 0} 260 140 0 0 0.25 0.25 {}
T {0.125 V in gives 0.5 V out at a gain of 4} -420 130 0 0 0.25 0.25 {}
N -250 0 -250 30 {lab=src}
N -120 -170 -120 -150 {lab=ref}
N -120 -150 -120 -140 {lab=ref}
N -120 -150 -60 -150 {lab=ref}
N -60 -200 -60 -150 {lab=ref}
N -80 -200 -60 -200 {lab=ref}
N -60 -200 80 -200 {lab=ref}
C {devices/vsource.sym} -400 0 0 0 {name=Vvdd value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -400 30 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -250 60 0 0 {name=Vin value=0.125 savecurrent=false}
C {devices/gnd.sym} -250 90 0 0 {name=l2 lab=GND}
C {devices/res.sym} -250 -30 0 0 {name=Rin
value=1k
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} -250 -60 0 0 {name=p2 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 1 {name=Mref
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=Mcopy
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -120 -230 0 0 {name=p3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -200 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 -150 0 1 {name=p23 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -250 0 0 1 {name=p22 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 120 -230 0 1 {name=p5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -200 0 1 {name=p6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -170 0 1 {name=p7 sig_type=std_logic lab=ibias}
C {devices/isource.sym} -120 -110 0 0 {name=Iref value=10u}
C {devices/gnd.sym} -120 -80 0 0 {name=l3 lab=GND}
C {chatrim_va.sym} 600 0 0 0 {name=N1 model=chatrim_va_tt}
C {devices/lab_pin.sym} 600 -160 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 600 160 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 460 -100 0 0 {name=p9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 460 -60 0 0 {name=p10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 460 -40 0 0 {name=p11 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 0 0 0 {name=p12 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 20 0 0 {name=p13 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 40 0 0 {name=p14 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 60 0 0 {name=p15 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 80 0 0 {name=p16 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 100 0 0 {name=p17 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 120 0 0 {name=p18 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 740 -100 0 1 {name=p19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 740 60 0 1 {name=p20 sig_type=std_logic lab=det}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cload
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=p21 sig_type=std_logic lab=out}
C {devices/gnd.sym} 900 30 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} -400 200 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ"}
C {devices/code_shown.sym} -400 270 0 0 {name=CARD only_toplevel=true
format="tcleval(@value )"
value=".include $::CHATRIM_ROOT/views/cards/chatrim_va_tt.mod"}
C {devices/code_shown.sym} -400 340 0 0 {name=NGSPICE only_toplevel=true
format="tcleval(@value )"
value=".control
pre_osdi $::CHATRIM_ROOT/build/views/chatrim_va.osdi
option numdgt=7
op
let out_v = v(out)
let error_mv = 1000*(v(out) - 4*v(src))
echo out = $&out_v
echo error_mv = $&error_mv
.endc"}
