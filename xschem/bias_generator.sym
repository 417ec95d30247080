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
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 -100 -20 -80 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iref dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=vbp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vb2 dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbinj dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vbc dir=out}
B 5 97.5 57.5 102.5 62.5 {name=vpd dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {iref} -75 -66 0 0 0.2 0.2 {}
T {vbp} 75 -66 0 1 0.2 0.2 {}
T {vb2} 75 -26 0 1 0.2 0.2 {}
T {vbinj} -75 -26 0 0 0.2 0.2 {}
T {vbc} 75 14 0 1 0.2 0.2 {}
T {vpd} 75 54 0 1 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
T {vss} 5 66 0 0 0.2 0.2 {}
T {@symname} -80 -120 0 0 0.3 0.3 {}
T {@name} -80 85 0 0 0.25 0.25 {}
