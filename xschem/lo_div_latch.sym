v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=d dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=db dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=clk dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=clkb dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=rst dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=rstb dir=in}
B 5 77.5 -72.5 82.5 -67.5 {name=q dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=qb dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {d} -55 -76 0 0 0.2 0.2 {}
T {db} -55 -56 0 0 0.2 0.2 {}
T {clk} -55 -16 0 0 0.2 0.2 {}
T {clkb} -55 4 0 0 0.2 0.2 {}
T {rstb} -55 44 0 0 0.2 0.2 {}
T {rst} -55 64 0 0 0.2 0.2 {}
T {q} 55 -76 0 1 0.2 0.2 {}
T {qb} 55 -56 0 1 0.2 0.2 {}
T {vdd} -8 -86 0 0 0.2 0.2 {}
T {vss} -8 74 0 0 0.2 0.2 {}
T {@symname} 0 -38 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -108 0 0 0.2 0.2 {}
