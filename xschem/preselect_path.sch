v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -140 0 1 {name=p1 lab=rfin}
C {ipin.sym} -100 0 0 0 {name=p2 lab=lo}
C {ipin.sym} -100 -80 0 0 {name=p3 lab=vzg}
C {ipin.sym} -100 80 0 0 {name=p4 lab=tst}
C {iopin.sym} 880 100 0 0 {name=p5 lab=n}
C {iopin.sym} 880 200 0 0 {name=p6 lab=op}
C {iopin.sym} -100 240 0 1 {name=p7 lab=vss}

N -100 -140 420 -140 {lab=rfin}
N 420 -140 420 -30 {lab=rfin}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=XS l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 20 ohm on at 1 V of gate drive} 440 -100 0 0 0.2 0.2 {}
N 420 0 520 0 {lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l1 sig_type=std_logic lab=vss}

N -100 0 110 0 {lab=lo}
C {sg13g2_pr/cap_cmim.sym} 140 0 3 0 {name=XCC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {0.15 pF gate coupling} -80 20 0 0 0.2 0.2 {}
N 170 0 260 0 {lab=g}
N 260 0 320 0 {lab=g}
N 320 0 380 0 {lab=g}
C {lab_wire.sym} 220 0 0 0 {name=l2 sig_type=std_logic lab=g}

N -100 -80 260 -80 {lab=vzg}
C {sg13g2_pr/rppd.sym} 260 -50 0 0 {name=XRG w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30 kohm gate bias, 5 ns with the coupling cap} -80 -60 0 0 0.2 0.2 {}
N 260 -20 260 0 {lab=g}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=XMQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stopped paths fully off in test mode} -80 100 0 0 0.2 0.2 {}
N 320 50 320 0 {lab=g}
N -100 80 280 80 {lab=tst}
N 320 110 320 240 {lab=vss}
N 320 80 360 80 {lab=vss}
N 360 80 360 240 {lab=vss}
N -100 240 320 240 {lab=vss}
N 320 240 360 240 {lab=vss}

N 420 30 420 100 {lab=n}
N 420 100 540 100 {lab=n}
N 540 100 760 100 {lab=n}
N 760 100 880 100 {lab=n}
C {sg13g2_pr/rppd.sym} 540 130 0 0 {name=XRN w=0.5u l=61u model=rppd body=vss spiceprefix=X b=0 m=1}
T {32 kohm, r_n c_n = 190 ns} 525 125 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 130 0 0 {name=XCN model=cap_cmim w=18.26u l=18.26u m=12 spiceprefix=X}
T {6 pf as twelve 0.5 pf units of the
common-centroid array, corner with r_n near 830 khz} 620 215 0 0 0.2 0.2 {}
N 540 160 540 200 {lab=op}
N 760 160 760 200 {lab=op}
N 540 200 760 200 {lab=op}
N 760 200 880 200 {lab=op}
