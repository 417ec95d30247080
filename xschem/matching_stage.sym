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
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rf_in dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=x dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=y dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {rf_in} -75 -26 0 0 0.2 0.2 {}
T {x} 75 -26 0 1 0.2 0.2 {}
T {y} 75 14 0 1 0.2 0.2 {}
T {vbp} -75 14 0 0 0.2 0.2 {}
T {vdd} 5 -38 0 0 0.2 0.2 {}
T {vss} 5 26 0 0 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.3 0.3 {}
T {@name} -80 45 0 0 0.25 0.25 {}
