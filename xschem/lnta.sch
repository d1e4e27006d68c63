v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 1 {name=p0 lab=rfin}
C {iopin.sym} 1300 0 0 0 {name=p1 lab=out}
C {iopin.sym} -200 500 0 1 {name=p2 lab=en}
C {iopin.sym} -200 280 0 1 {name=p3 lab=ib}
C {iopin.sym} -200 380 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 640 0 1 {name=p5 lab=vss}

N -200 0 100 0 {lab=rfin}
N 100 0 300 0 {lab=rfin}
C {sg13g2_pr/cap_cpara.sym} 100 30 0 0 {name=XW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 100 60 0 0 {name=l1 sig_type=std_logic lab=vss}
T {rfin routing} 130 50 0 0 0.2 0.2 {}
N 300 -460 300 -160 {lab=rfin}
N 300 -160 300 0 {lab=rfin}
N 300 0 300 160 {lab=rfin}
N 300 -160 370 -160 {lab=rfin}
N 300 160 370 160 {lab=rfin}
N 300 -460 370 -460 {lab=rfin}

C {sg13g2_pr/cap_cmim.sym} 400 -160 3 0 {name=XCP model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
T {4 pF, ten times the pmos gate} 320 -110 0 0 0.2 0.2 {}
N 430 -160 480 -160 {lab=gp}
N 480 -160 600 -160 {lab=gp}
N 600 -160 700 -160 {lab=gp}
C {lab_wire.sym} 660 -160 0 0 {name=l2 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 0 {name=XMP l=0.13u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wider, keeps the output dc up at ss_cold} 820 -170 0 0 0.2 0.2 {}
N 740 -190 740 -340 {lab=vdd}
N 740 -160 780 -160 {lab=vdd}
N 780 -160 780 -340 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -250 0 0 {name=XMGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos gate to vdd when disabled} 320 -310 0 0 0.2 0.2 {}
N 480 -220 480 -160 {lab=gp}
N 480 -280 480 -340 {lab=vdd}
N 480 -250 520 -250 {lab=vdd}
N 520 -250 520 -340 {lab=vdd}
N 420 -250 440 -250 {lab=en}
C {lab_pin.sym} 420 -250 0 0 {name=l3 sig_type=std_logic lab=en}
N 480 -340 520 -340 {lab=vdd}
N 520 -340 740 -340 {lab=vdd}
N 740 -340 780 -340 {lab=vdd}
C {lab_pin.sym} 480 -340 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 600 -100 2 0 {name=XRGP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm, output dc at vdd less the pmos vsg, settles in 40 ns,
with half the noise current of 5 kohm into the gate} 320 -20 0 0 0.2 0.2 {}
N 600 -160 600 -130 {lab=gp}
N 600 -70 600 -40 {lab=out}
N 600 -40 740 -40 {lab=out}

N 740 -130 740 -40 {lab=out}
N 740 -40 740 0 {lab=out}
N 740 0 740 130 {lab=out}
N 740 0 900 0 {lab=out}
N 900 0 1200 0 {lab=out}
N 1200 0 1300 0 {lab=out}
C {sg13g2_pr/cap_cpara.sym} 900 30 0 0 {name=XW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 60 0 0 {name=l5 sig_type=std_logic lab=vss}
T {output routing to the mixer} 990 30 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 400 160 3 0 {name=XCN model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {2 pF, ten times the nmos gate} 320 90 0 0 0.2 0.2 {}
N 430 160 480 160 {lab=gn}
N 480 160 640 160 {lab=gn}
N 640 160 700 160 {lab=gn}
C {lab_wire.sym} 560 160 0 0 {name=l6 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=XMN l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 50 mS at 6 mA, 40 uA/um keeps cgs near 0.2 pF} 820 150 0 0 0.2 0.2 {}
N 740 190 740 640 {lab=vss}
N 740 160 780 160 {lab=vss}
N 780 160 780 640 {lab=vss}
C {sg13g2_pr/rppd.sym} 480 220 2 0 {name=XRGN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm, settles in 20 ns against the 2 pF coupling} 300 295 0 0 0.2 0.2 {}
N 480 160 480 190 {lab=gn}
N 480 250 480 280 {lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=XMGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos gate to vss when disabled} 700 470 0 0 0.2 0.2 {}
N 640 390 640 160 {lab=gn}
N 640 450 640 640 {lab=vss}
N 640 420 680 420 {lab=vss}
N 680 420 680 640 {lab=vss}
N 580 420 600 420 {lab=enb}
C {lab_pin.sym} 580 420 0 0 {name=l7 sig_type=std_logic lab=enb}

N -200 280 -10 280 {lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 260 1 0 {name=XMPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens the servo's gate line when disabled} 70 215 0 0 0.2 0.2 {}
N 20 240 20 220 {lab=enb}
C {lab_pin.sym} 20 220 0 0 {name=l14 sig_type=std_logic lab=enb}
N 20 280 20 380 {lab=vdd}
N 50 280 480 280 {lab=gb}
C {lab_wire.sym} 260 280 0 0 {name=l15 sig_type=std_logic lab=gb}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=XMEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter} -180 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=XMEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter} -180 580 0 0 0.2 0.2 {}
N -200 380 20 380 {lab=vdd}
N 20 380 60 380 {lab=vdd}
N 20 380 20 410 {lab=vdd}
N 20 440 60 440 {lab=vdd}
N 60 440 60 380 {lab=vdd}
N -200 500 -60 500 {lab=en}
N -20 440 -60 440 {lab=en}
N -60 440 -60 500 {lab=en}
N -60 500 -60 560 {lab=en}
N -60 560 -20 560 {lab=en}
N 20 470 20 500 {lab=enb}
N 20 500 20 530 {lab=enb}
N 20 500 100 500 {lab=enb}
C {lab_pin.sym} 100 500 0 1 {name=l8 sig_type=std_logic lab=enb}
N 20 590 20 640 {lab=vss}
N 20 560 60 560 {lab=vss}
N 60 560 60 640 {lab=vss}
N -200 640 20 640 {lab=vss}
N 20 640 60 640 {lab=vss}
N 60 640 640 640 {lab=vss}
N 640 640 680 640 {lab=vss}
N 680 640 740 640 {lab=vss}
N 740 640 780 640 {lab=vss}

C {sg13g2_pr/cap_cmim.sym} 400 -460 3 0 {name=XCF1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
T {5 pF, 32 ohm at 1 GHz} 320 -560 0 0 0.2 0.2 {}
N 430 -460 530 -460 {lab=fa}
C {lab_wire.sym} 490 -460 0 0 {name=l9 sig_type=std_logic lab=fa}
C {sg13g2_pr/rppd.sym} 560 -460 3 0 {name=XRFB w=2u l=1.7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {255 ohm, sets the match with the preselect and mixer load} 480 -600 0 0 0.2 0.2 {}
N 590 -460 660 -460 {lab=fb}
N 660 -460 810 -460 {lab=fb}
C {lab_wire.sym} 740 -460 0 0 {name=l10 sig_type=std_logic lab=fb}
C {sg13g2_pr/rppd.sym} 660 -430 0 0 {name=XRB1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
T {holds the branch at vss} 560 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -480 3 1 {name=XMSW l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 8 ohm with vgs = vdd} 860 -560 0 0 0.2 0.2 {}
N 840 -500 840 -540 {lab=en}
C {lab_pin.sym} 840 -540 0 0 {name=l11 sig_type=std_logic lab=en}
N 840 -460 840 -380 {lab=vss}
N 870 -460 940 -460 {lab=fc}
N 940 -460 1070 -460 {lab=fc}
C {lab_wire.sym} 1020 -460 0 0 {name=l12 sig_type=std_logic lab=fc}
C {sg13g2_pr/rppd.sym} 940 -430 0 0 {name=XRB2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
T {holds the branch at vss when the switch is off} 880 -365 0 0 0.2 0.2 {}
N 660 -400 660 -380 {lab=vss}
N 940 -400 940 -380 {lab=vss}
N 660 -380 840 -380 {lab=vss}
N 840 -380 940 -380 {lab=vss}
C {lab_pin.sym} 940 -380 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -460 3 0 {name=XCF2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
T {5 pF} 1080 -520 0 0 0.2 0.2 {}
N 1130 -460 1200 -460 {lab=out}
N 1200 -460 1200 0 {lab=out}
