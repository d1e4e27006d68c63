v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vg dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vgb dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vp dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vg} 55 -26 0 1 0.2 0.2 {}
T {vgb} -55 14 0 0 0.2 0.2 {}
T {vp} 55 14 0 1 0.2 0.2 {}
T {vdd} -8 -36 0 0 0.2 0.2 {}
T {vss} -8 24 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -58 0 0 0.2 0.2 {}
