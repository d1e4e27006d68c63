v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 -20 0 -20 -10 {}
L 4 20 0 20 -10 {}
L 4 20 0 40 0 {}
L 4 -25 -10 25 -10 {}
L 4 -20 -17 20 -17 {}
L 4 0 -17 0 -40 {}
L 4 0 -10 0 40 {}
P 4 4 0 -6 -3 0 3 0 0 -6 {fill=true}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=gate dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} 6 -36 0 0 0.2 0.2 {}
T {@symname} 6 26 0 0 0.15 0.15 {}
