v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=rfin}
C {iopin.sym} -200 30 0 0 {name=p1 lab=lo0}
C {iopin.sym} -200 60 0 0 {name=p2 lab=lo1}
C {iopin.sym} -200 90 0 0 {name=p3 lab=lo2}
C {iopin.sym} -200 120 0 0 {name=p4 lab=lo3}
C {iopin.sym} -200 150 0 0 {name=p5 lab=tst}
C {iopin.sym} -200 180 0 0 {name=p6 lab=vhold}
C {iopin.sym} -200 210 0 0 {name=p7 lab=ib}
C {iopin.sym} -200 240 0 0 {name=p8 lab=vzg}
C {iopin.sym} -200 270 0 0 {name=p9 lab=en}
C {iopin.sym} -200 300 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 330 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=XMN l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l1 sig_type=std_logic lab=op}
C {lab_pin.sym} 130 100 0 0 {name=l2 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 170 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {gate dc-coupled, 30 uA/um keeps c_gd small} 90 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 0 0 {name=XMP l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 130 0 1 {name=l5 sig_type=std_logic lab=op}
C {lab_pin.sym} 430 100 0 0 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 470 70 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {current source at dc, gm at rf} 390 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 100 0 0 {name=XCGP model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 750 70 0 0 {name=l9 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 750 130 0 0 {name=l10 sig_type=std_logic lab=gp}
T {5 pF, twenty times the pmos gate} 690 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 100 0 0 {name=XRGP w=0.5u l=770u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 70 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1050 130 0 0 {name=l12 sig_type=std_logic lab=gp}
T {400 kohm, corner 80 kHz so gm is flat from 1 MHz up} 990 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 100 0 0 {name=XRB w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 70 0 0 {name=l13 sig_type=std_logic lab=op}
C {lab_pin.sym} 1350 130 0 0 {name=l14 sig_type=std_logic lab=rfin}
T {20 kohm dc feedback, rfin at the nmos vgs} 1290 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 100 0 0 {name=XMB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 70 0 1 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1630 100 0 0 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1670 130 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 100 0 1 {name=l18 sig_type=std_logic lab=vss}
T {takes 50 uA from bias} 1590 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 360 0 0 {name=XMM l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 330 0 1 {name=l19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 130 360 0 0 {name=l20 sig_type=std_logic lab=ib}
C {lab_pin.sym} 170 390 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 360 0 1 {name=l22 sig_type=std_logic lab=vss}
T {mirror into the pmos diode} 90 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 360 0 0 {name=XMD l=0.13u w=3.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 390 0 1 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} 430 360 0 0 {name=l24 sig_type=std_logic lab=pd}
C {lab_pin.sym} 470 330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 360 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {1/60 of xmp: 50 uA sets 3 mA} 390 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 360 0 0 {name=XS0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 330 0 1 {name=l27 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 730 360 0 0 {name=l28 sig_type=std_logic lab=g0}
C {lab_pin.sym} 770 390 0 1 {name=l29 sig_type=std_logic lab=n0}
C {lab_pin.sym} 770 360 0 1 {name=l30 sig_type=std_logic lab=vss}
T {about 20 ohm on at 1 V of gate drive} 690 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 360 0 0 {name=XS1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 330 0 1 {name=l31 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1030 360 0 0 {name=l32 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1070 390 0 1 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1070 360 0 1 {name=l34 sig_type=std_logic lab=vss}
T {about 20 ohm on at 1 V of gate drive} 990 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 360 0 0 {name=XS2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 330 0 1 {name=l35 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1330 360 0 0 {name=l36 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1370 390 0 1 {name=l37 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1370 360 0 1 {name=l38 sig_type=std_logic lab=vss}
T {about 20 ohm on at 1 V of gate drive} 1290 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 360 0 0 {name=XS3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 330 0 1 {name=l39 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1630 360 0 0 {name=l40 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1670 390 0 1 {name=l41 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1670 360 0 1 {name=l42 sig_type=std_logic lab=vss}
T {about 20 ohm on at 1 V of gate drive} 1590 405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 620 0 0 {name=XCC0 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 150 590 0 0 {name=l43 sig_type=std_logic lab=lo0}
C {lab_pin.sym} 150 650 0 0 {name=l44 sig_type=std_logic lab=g0}
T {0.15 pF gate coupling} 90 665 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 620 0 0 {name=XCC1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 450 590 0 0 {name=l45 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 450 650 0 0 {name=l46 sig_type=std_logic lab=g1}
T {0.15 pF gate coupling} 390 665 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 620 0 0 {name=XCC2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 750 590 0 0 {name=l47 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 750 650 0 0 {name=l48 sig_type=std_logic lab=g2}
T {0.15 pF gate coupling} 690 665 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 620 0 0 {name=XCC3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 590 0 0 {name=l49 sig_type=std_logic lab=lo3}
C {lab_pin.sym} 1050 650 0 0 {name=l50 sig_type=std_logic lab=g3}
T {0.15 pF gate coupling} 990 665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 620 0 0 {name=XRG0 w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 590 0 0 {name=l51 sig_type=std_logic lab=vzg}
C {lab_pin.sym} 1350 650 0 0 {name=l52 sig_type=std_logic lab=g0}
T {30 kohm gate bias, 5 ns with the coupling cap} 1290 665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 620 0 0 {name=XRG1 w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 590 0 0 {name=l53 sig_type=std_logic lab=vzg}
C {lab_pin.sym} 1650 650 0 0 {name=l54 sig_type=std_logic lab=g1}
T {30 kohm gate bias} 1590 665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 880 0 0 {name=XRG2 w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 850 0 0 {name=l55 sig_type=std_logic lab=vzg}
C {lab_pin.sym} 150 910 0 0 {name=l56 sig_type=std_logic lab=g2}
T {30 kohm gate bias} 90 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 880 0 0 {name=XRG3 w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 850 0 0 {name=l57 sig_type=std_logic lab=vzg}
C {lab_pin.sym} 450 910 0 0 {name=l58 sig_type=std_logic lab=g3}
T {30 kohm gate bias} 390 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 880 0 0 {name=XRN0 w=0.5u l=61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 850 0 0 {name=l59 sig_type=std_logic lab=n0}
C {lab_pin.sym} 750 910 0 0 {name=l60 sig_type=std_logic lab=op}
T {32 kohm, r_n c_n = 80 ns} 690 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 880 0 0 {name=XRN1 w=0.5u l=61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 850 0 0 {name=l61 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1050 910 0 0 {name=l62 sig_type=std_logic lab=op}
T {32 kohm} 990 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 880 0 0 {name=XRN2 w=0.5u l=61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 850 0 0 {name=l63 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1350 910 0 0 {name=l64 sig_type=std_logic lab=op}
T {32 kohm} 1290 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 880 0 0 {name=XRN3 w=0.5u l=61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 850 0 0 {name=l65 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1650 910 0 0 {name=l66 sig_type=std_logic lab=op}
T {32 kohm} 1590 925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 1140 0 0 {name=XCN0 model=cap_cmim w=20.5u l=20.5u m=4 spiceprefix=X}
C {lab_pin.sym} 150 1110 0 0 {name=l67 sig_type=std_logic lab=n0}
C {lab_pin.sym} 150 1170 0 0 {name=l68 sig_type=std_logic lab=op}
T {2.5 pF, four units of the array} 90 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 1140 0 0 {name=XCN1 model=cap_cmim w=20.5u l=20.5u m=4 spiceprefix=X}
C {lab_pin.sym} 450 1110 0 0 {name=l69 sig_type=std_logic lab=n1}
C {lab_pin.sym} 450 1170 0 0 {name=l70 sig_type=std_logic lab=op}
T {2.5 pF} 390 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 1140 0 0 {name=XCN2 model=cap_cmim w=20.5u l=20.5u m=4 spiceprefix=X}
C {lab_pin.sym} 750 1110 0 0 {name=l71 sig_type=std_logic lab=n2}
C {lab_pin.sym} 750 1170 0 0 {name=l72 sig_type=std_logic lab=op}
T {2.5 pF} 690 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 1140 0 0 {name=XCN3 model=cap_cmim w=20.5u l=20.5u m=4 spiceprefix=X}
C {lab_pin.sym} 1050 1110 0 0 {name=l73 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1050 1170 0 0 {name=l74 sig_type=std_logic lab=op}
T {2.5 pF} 990 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1140 0 0 {name=XMH l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1110 0 1 {name=l75 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1330 1140 0 0 {name=l76 sig_type=std_logic lab=hg}
C {lab_pin.sym} 1370 1170 0 1 {name=l77 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1370 1140 0 1 {name=l78 sig_type=std_logic lab=vss}
T {hold on path 0, twice a switch since vhold drives it less} 1290 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1140 0 0 {name=XMHS l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1110 0 1 {name=l79 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1630 1140 0 0 {name=l80 sig_type=std_logic lab=hg}
C {lab_pin.sym} 1670 1170 0 1 {name=l81 sig_type=std_logic lab=op}
C {lab_pin.sym} 1670 1140 0 1 {name=l82 sig_type=std_logic lab=vss}
T {shorts the path 0 r-c node, as wide as the hold} 1590 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1400 0 0 {name=XMHP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1430 0 1 {name=l83 sig_type=std_logic lab=hg}
C {lab_pin.sym} 130 1400 0 0 {name=l84 sig_type=std_logic lab=tstb}
C {lab_pin.sym} 170 1370 0 1 {name=l85 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 170 1400 0 1 {name=l86 sig_type=std_logic lab=vhold}
T {hold gate driver supplied from vhold} 90 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1400 0 0 {name=XMHN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1370 0 1 {name=l87 sig_type=std_logic lab=hg}
C {lab_pin.sym} 430 1400 0 0 {name=l88 sig_type=std_logic lab=tstb}
C {lab_pin.sym} 470 1430 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 1400 0 1 {name=l90 sig_type=std_logic lab=vss}
T {hold gate low in linear mode} 390 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1400 0 0 {name=XMTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1430 0 1 {name=l91 sig_type=std_logic lab=tstb}
C {lab_pin.sym} 730 1400 0 0 {name=l92 sig_type=std_logic lab=tst}
C {lab_pin.sym} 770 1370 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 1400 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {test inverter} 690 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1400 0 0 {name=XMTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 1370 0 1 {name=l95 sig_type=std_logic lab=tstb}
C {lab_pin.sym} 1030 1400 0 0 {name=l96 sig_type=std_logic lab=tst}
C {lab_pin.sym} 1070 1430 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 1400 0 1 {name=l98 sig_type=std_logic lab=vss}
T {test inverter} 990 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1400 0 0 {name=XMQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1370 0 1 {name=l99 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1330 1400 0 0 {name=l100 sig_type=std_logic lab=tst}
C {lab_pin.sym} 1370 1430 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 1400 0 1 {name=l102 sig_type=std_logic lab=vss}
T {stopped paths fully off in test mode} 1290 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1400 0 0 {name=XMQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1370 0 1 {name=l103 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1630 1400 0 0 {name=l104 sig_type=std_logic lab=tst}
C {lab_pin.sym} 1670 1430 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 1400 0 1 {name=l106 sig_type=std_logic lab=vss}
T {stopped paths fully off in test mode} 1590 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1660 0 0 {name=XMQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1630 0 1 {name=l107 sig_type=std_logic lab=g3}
C {lab_pin.sym} 130 1660 0 0 {name=l108 sig_type=std_logic lab=tst}
C {lab_pin.sym} 170 1690 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 1660 0 1 {name=l110 sig_type=std_logic lab=vss}
T {stopped paths fully off in test mode} 90 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1660 0 0 {name=XMQ0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1630 0 1 {name=l111 sig_type=std_logic lab=g0}
C {lab_pin.sym} 430 1660 0 0 {name=l112 sig_type=std_logic lab=tst}
C {lab_pin.sym} 470 1690 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 1660 0 1 {name=l114 sig_type=std_logic lab=vss}
T {path 0 conducts through the hold device only} 390 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1660 0 0 {name=XMEG l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1690 0 1 {name=l115 sig_type=std_logic lab=gp}
C {lab_pin.sym} 730 1660 0 0 {name=l116 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 1630 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 1660 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {pmos gate to vdd when disabled} 690 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1660 0 0 {name=XW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1050 1630 0 0 {name=l119 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1050 1690 0 0 {name=l120 sig_type=std_logic lab=vss}
T {rfin routing} 990 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 1660 0 0 {name=XW2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1350 1630 0 0 {name=l121 sig_type=std_logic lab=op}
C {lab_pin.sym} 1350 1690 0 0 {name=l122 sig_type=std_logic lab=vss}
T {output node spans the array} 1290 1705 0 0 0.2 0.2 {}
