v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 200 0 0 {name=p1 lab=in}
C {opin.sym} 640 200 0 0 {name=p2 lab=out}
C {iopin.sym} 0 0 0 1 {name=p3 lab=vdd}
C {iopin.sym} 0 400 0 1 {name=p4 lab=vss}
N 0 0 220 0 {lab=vdd}
N 0 400 220 400 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=XP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sized for the lnta feedback switch gate, about 60 fF} 320 100 0 0 0.2 0.2 {}
N 220 90 220 0 {lab=vdd}
N 220 90 220 120 {lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=XN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos width for equal edges} 320 290 0 0 0.2 0.2 {}
N 220 280 220 310 {lab=vss}
N 220 310 220 400 {lab=vss}

N 0 200 180 200 {lab=in}
N 180 120 180 200 {lab=in}
N 180 200 180 280 {lab=in}
N 220 150 220 200 {lab=out}
N 220 200 220 250 {lab=out}
N 220 200 640 200 {lab=out}
