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
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -80 -80 -80 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 -100 -40 -80 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=iref dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=vbp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=vb2 dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vbinj dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vbc dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vpd dir=out}
B 5 97.5 77.5 102.5 82.5 {name=pdb dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {iref} -75 -86 0 0 0.2 0.2 {}
T {vbp} 75 -86 0 1 0.2 0.2 {}
T {vb2} 75 -46 0 1 0.2 0.2 {}
T {vbinj} -75 -46 0 0 0.2 0.2 {}
T {vbc} 75 -6 0 1 0.2 0.2 {}
T {vpd} 75 34 0 1 0.2 0.2 {}
T {pdb} 75 74 0 1 0.2 0.2 {}
T {vdd} 5 -98 0 0 0.2 0.2 {}
T {vss} 5 86 0 0 0.2 0.2 {}
T {@symname} -80 -140 0 0 0.3 0.3 {}
T {@name} -80 105 0 0 0.25 0.25 {}
