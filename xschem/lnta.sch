v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=rfin}
C {iopin.sym} -200 30 0 0 {name=p1 lab=out}
C {iopin.sym} -200 60 0 0 {name=p2 lab=en}
C {iopin.sym} -200 90 0 0 {name=p3 lab=ib}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 150 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=XMN l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} 130 100 0 0 {name=l2 sig_type=std_logic lab=gn}
C {lab_pin.sym} 170 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {about 50 mS at 6 mA, 40 uA/um keeps cgs near 0.2 pF} 90 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 0 0 {name=XMP l=0.13u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 130 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 430 100 0 0 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 470 70 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {about 50 mS at 6 mA, twice the nmos width} 390 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 100 0 0 {name=XCN model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 750 70 0 0 {name=l9 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 750 130 0 0 {name=l10 sig_type=std_logic lab=gn}
T {2 pF, ten times the nmos gate} 690 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 100 0 0 {name=XCP model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 70 0 0 {name=l11 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1050 130 0 0 {name=l12 sig_type=std_logic lab=gp}
T {4 pF, ten times the pmos gate} 990 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 100 0 0 {name=XMB l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 70 0 1 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1330 100 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1370 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1/120 of xmn: 50 uA sets 6 mA} 1290 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 100 0 0 {name=XRGN w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 70 0 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1650 130 0 0 {name=l18 sig_type=std_logic lab=gn}
T {5 kohm, settles in 10 ns against the 2 pF coupling} 1590 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 360 0 0 {name=XRGP w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 330 0 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 150 390 0 0 {name=l20 sig_type=std_logic lab=gp}
T {5 kohm, output dc at vdd less the pmos vsg, settles in 20 ns} 90 405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 360 0 0 {name=XCF1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 450 330 0 0 {name=l21 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 450 390 0 0 {name=l22 sig_type=std_logic lab=fa}
T {5 pF, 32 ohm at 1 GHz} 390 405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 360 0 0 {name=XRFB w=2u l=1.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 330 0 0 {name=l23 sig_type=std_logic lab=fa}
C {lab_pin.sym} 750 390 0 0 {name=l24 sig_type=std_logic lab=fb}
T {255 ohm, sets the match with the preselect and mixer load} 690 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 360 0 0 {name=XMSW l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 330 0 1 {name=l25 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1030 360 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 1070 390 0 1 {name=l27 sig_type=std_logic lab=fc}
C {lab_pin.sym} 1070 360 0 1 {name=l28 sig_type=std_logic lab=vss}
T {about 8 ohm with vgs = vdd} 990 405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 360 0 0 {name=XCF2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 330 0 0 {name=l29 sig_type=std_logic lab=fc}
C {lab_pin.sym} 1350 390 0 0 {name=l30 sig_type=std_logic lab=out}
T {5 pF} 1290 405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 360 0 0 {name=XRB1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 330 0 0 {name=l31 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1650 390 0 0 {name=l32 sig_type=std_logic lab=vss}
T {holds the branch at vss} 1590 405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 620 0 0 {name=XRB2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 590 0 0 {name=l33 sig_type=std_logic lab=fc}
C {lab_pin.sym} 150 650 0 0 {name=l34 sig_type=std_logic lab=vss}
T {holds the branch at vss when the switch is off} 90 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 620 0 0 {name=XMEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 650 0 1 {name=l35 sig_type=std_logic lab=enb}
C {lab_pin.sym} 430 620 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 470 590 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 620 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {enable inverter} 390 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 620 0 0 {name=XMEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 590 0 1 {name=l39 sig_type=std_logic lab=enb}
C {lab_pin.sym} 730 620 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 650 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 620 0 1 {name=l42 sig_type=std_logic lab=vss}
T {enable inverter} 690 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 620 0 0 {name=XMGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 590 0 1 {name=l43 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1030 620 0 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1070 650 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 620 0 1 {name=l46 sig_type=std_logic lab=vss}
T {nmos gate to vss when disabled} 990 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 620 0 0 {name=XMGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 650 0 1 {name=l47 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1330 620 0 0 {name=l48 sig_type=std_logic lab=en}
C {lab_pin.sym} 1370 590 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 620 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {pmos gate to vdd when disabled} 1290 665 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 620 0 0 {name=XW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1650 590 0 0 {name=l51 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1650 650 0 0 {name=l52 sig_type=std_logic lab=vss}
T {rfin routing} 1590 665 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 880 0 0 {name=XW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 850 0 0 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 150 910 0 0 {name=l54 sig_type=std_logic lab=vss}
T {output routing to the mixer} 90 925 0 0 0.2 0.2 {}
