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
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
A 4 25 0 5 180 360 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vhold dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} 12 -24 0 0 0.2 0.2 {}
T {@symname} -22 22 0 1 0.15 0.15 {}
T {vhold} 4 -36 0 0 0.12 0.12 {}
T {vss} 4 28 0 0 0.12 0.12 {}
