v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=a dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=y dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=g3 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vb2 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vbinj dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vbc dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vbn dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=pdb dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {a} -75 -106 0 0 0.2 0.2 {}
T {y} -75 -66 0 0 0.2 0.2 {}
T {g3} 75 -106 0 1 0.2 0.2 {}
T {out} 75 -66 0 1 0.2 0.2 {}
T {vb2} -75 -26 0 0 0.2 0.2 {}
T {vbinj} 75 -26 0 1 0.2 0.2 {}
T {vbc} -75 14 0 0 0.2 0.2 {}
T {vbn} -75 54 0 0 0.2 0.2 {}
T {pdb} -75 94 0 0 0.2 0.2 {}
T {vdd} 5 -118 0 0 0.2 0.2 {}
T {vss} 5 106 0 0 0.2 0.2 {}
T {@symname} -80 -160 0 0 0.3 0.3 {}
T {@name} -80 125 0 0 0.25 0.25 {}
