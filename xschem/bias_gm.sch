v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1550 550 0 0 {name=p0 lab=vg}
C {iopin.sym} 0 750 0 1 {name=p1 lab=vgb}
C {iopin.sym} 1550 400 0 0 {name=p2 lab=vp}
C {iopin.sym} 0 0 0 1 {name=p3 lab=vdd}
C {iopin.sym} 0 1000 0 1 {name=p4 lab=vss}
N 0 0 200 0 {lab=vdd}
N 200 0 500 0 {lab=vdd}
N 500 0 900 0 {lab=vdd}
N 900 0 1200 0 {lab=vdd}
N 0 1000 200 1000 {lab=vss}
N 200 1000 500 1000 {lab=vss}
N 500 1000 900 1000 {lab=vss}
N 900 1000 1200 1000 {lab=vss}
N 1200 1000 1400 1000 {lab=vss}
T {replica b} 40 440 0 0 0.3 0.3 {}
T {replica a} 1240 460 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 220 150 0 1 {name=XPB[3:0] l=0.13u w=20u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
T {4 units of m = 2: twice the lnta pmos ratio,
so replica b's drain stays near the
lnta output dc with its higher gate} 20 270 0 0 0.2 0.2 {}
N 200 120 200 0 {lab=vdd}
N 200 120 200 150 {lab=vdd}
N 240 150 300 150 {lab=db}
N 300 150 460 150 {lab=db}
N 300 150 300 240 {lab=db}
N 300 240 200 240 {lab=db}
N 200 180 200 240 {lab=db}
N 200 240 200 720 {lab=db}
C {lab_wire.sym} 200 500 3 0 {name=l1 sig_type=std_logic lab=db}

C {sg13g2_pr/sg13_lv_nmos.sym} 180 750 0 0 {name=XMB[3:0] l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 separate units, each 1/20 of the
lnta nmos at its l and density; the kit
draws one l error per device, so the
replica is split to average it} 210 850 0 0 0.2 0.2 {}
N 0 750 160 750 {lab=vgb}
N 200 750 200 780 {lab=vss}
N 200 780 200 1000 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 480 150 0 0 {name=XPB2[3:0] l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {i_b/2 into the mirror} 520 270 0 0 0.2 0.2 {}
N 500 120 500 0 {lab=vdd}
N 500 120 500 150 {lab=vdd}
N 500 180 500 640 {lab=nd}
N 500 640 500 720 {lab=nd}
C {lab_wire.sym} 500 500 3 0 {name=l2 sig_type=std_logic lab=nd}

C {sg13g2_pr/sg13_lv_nmos.sym} 520 750 0 1 {name=XND[3:0] l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {i_b/2, mirrored 2:1 by xnm
to take i_b out of vg} 640 850 0 0 0.2 0.2 {}
N 500 750 500 780 {lab=vss}
N 500 780 500 1000 {lab=vss}
N 540 750 620 750 {lab=nd}
N 620 750 860 750 {lab=nd}
N 620 750 620 640 {lab=nd}
N 620 640 500 640 {lab=nd}

C {sg13g2_pr/sg13_lv_nmos.sym} 880 750 0 0 {name=XNM[3:0] l=0.13u w=7.5u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
N 900 750 900 780 {lab=vss}
N 900 780 900 1000 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 920 150 0 1 {name=XPA2[3:0] l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {i_a into vg} 880 270 0 1 0.2 0.2 {}
N 900 120 900 0 {lab=vdd}
N 900 120 900 150 {lab=vdd}
N 900 180 900 550 {lab=vg}
N 900 550 900 720 {lab=vg}
N 900 550 1080 550 {lab=vg}
N 1080 550 1400 550 {lab=vg}
N 1400 550 1550 550 {lab=vg}

C {sg13g2_pr/sg13_lv_pmos.sym} 1180 150 0 0 {name=XPA[3:0] l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lnta pmos ratio, so the drain
sits at the lnta output dc} 1220 270 0 0 0.2 0.2 {}
N 1200 120 1200 0 {lab=vdd}
N 1200 120 1200 150 {lab=vdd}
N 940 150 1100 150 {lab=vp}
N 1100 150 1160 150 {lab=vp}
N 1100 150 1100 240 {lab=vp}
N 1100 240 1200 240 {lab=vp}
N 1200 180 1200 240 {lab=vp}
N 1200 240 1200 400 {lab=vp}
N 1200 400 1200 720 {lab=vp}
N 1200 400 1550 400 {lab=vp}

C {sg13g2_pr/sg13_lv_nmos.sym} 1180 750 0 0 {name=XMA[3:0] l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 separate units, as replica b} 1210 850 0 0 0.2 0.2 {}
N 1080 550 1080 750 {lab=vg}
N 1080 750 1160 750 {lab=vg}
N 1200 750 1200 780 {lab=vss}
N 1200 780 1200 1000 {lab=vss}

C {sg13g2_pr/cap_cmim.sym} 1400 610 0 0 {name=XCC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {dominant pole of the servo} 1420 700 0 0 0.2 0.2 {}
N 1400 550 1400 580 {lab=vg}
N 1400 640 1400 1000 {lab=vss}
