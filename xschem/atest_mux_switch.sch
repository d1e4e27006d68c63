v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 200 0 1 {name=p1 lab=in}
C {iopin.sym} 400 200 0 0 {name=p2 lab=out}
C {ipin.sym} 0 80 0 0 {name=p3 lab=gate}
C {iopin.sym} 0 320 0 1 {name=p4 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 3 1 {name=XS l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 150 ohm at 0.8 V drive} 240 100 0 0 0.2 0.2 {}
N 0 200 170 200 {lab=in}
N 230 200 400 200 {lab=out}
N 0 80 200 80 {lab=gate}
N 200 80 200 160 {lab=gate}
N 200 200 200 320 {lab=vss}
N 0 320 200 320 {lab=vss}
