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
L 4 -100 20 -80 20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=x dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=a dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=y dir=inout}
T {x} -75 -26 0 0 0.2 0.2 {}
T {a} 75 -26 0 1 0.2 0.2 {}
T {y} -75 14 0 0 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.3 0.3 {}
T {@name} -80 45 0 0 0.25 0.25 {}
