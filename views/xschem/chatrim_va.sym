v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@ibias @@pd @@inp @@out @@trim_en @@code5 @@code4 @@code3 @@code2 @@code1 @@code0 @@det @model"
template="name=N1 model=chatrim_va_tt"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 120 -100 140 -100 {}
L 4 120 60 140 60 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ibias dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=pd dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=inp dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=out dir=out}
B 5 -142.5 -2.5 -137.5 2.5 {name=trim_en dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=code5 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=code4 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=code3 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=code2 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=code1 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=code0 dir=in}
B 5 137.5 57.5 142.5 62.5 {name=det dir=out}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@model} -60 0 0 0 0.2 0.2 {}
T {@name} 125 -160 0 0 0.2 0.2 {}
T {vdd} 5 -135 0 0 0.15 0.15 {}
T {vss} 5 120 0 0 0.15 0.15 {}
T {inp} -115 -105 0 0 0.15 0.15 {}
T {ibias} -115 -65 0 0 0.15 0.15 {}
T {pd} -115 -45 0 0 0.15 0.15 {}
T {trim_en} -115 -5 0 0 0.15 0.15 {}
T {code5} -115 15 0 0 0.15 0.15 {}
T {code4} -115 35 0 0 0.15 0.15 {}
T {code3} -115 55 0 0 0.15 0.15 {}
T {code2} -115 75 0 0 0.15 0.15 {}
T {code1} -115 95 0 0 0.15 0.15 {}
T {code0} -115 115 0 0 0.15 0.15 {}
T {out} 115 -105 0 1 0.15 0.15 {}
T {det} 115 55 0 1 0.15 0.15 {}
