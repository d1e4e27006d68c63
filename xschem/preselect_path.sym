v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 20 -80 20 {}
L 4 -40 100 -40 120 {}
L 4 0 100 0 120 {}
L 4 80 -60 100 -60 {}
L 4 80 20 100 20 {}
L 4 40 100 40 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=rfin dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=lo dir=in}
B 5 -42.5 117.5 -37.5 122.5 {name=vzg dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=tst dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=n dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=op dir=inout}
B 5 37.5 117.5 42.5 122.5 {name=vss dir=inout}
T {rfin} -75 -67.5 0 0 0.2 0.2 {}
T {lo} -75 12.5 0 0 0.2 0.2 {}
T {n} 75 -67.5 0 1 0.2 0.2 {}
T {op} 75 12.5 0 1 0.2 0.2 {}
T {vzg} -40 85 0 0 0.15 0.15 {hcenter=true}
T {tst} 0 85 0 0 0.15 0.15 {hcenter=true}
T {vss} 40 85 0 0 0.15 0.15 {hcenter=true}
T {notch path} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 -120 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -20 0 0 0.25 0.25 {hcenter=true}
