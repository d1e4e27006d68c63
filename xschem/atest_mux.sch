v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=out_ip}
C {iopin.sym} -200 30 0 0 {name=p1 lab=out_in}
C {iopin.sym} -200 60 0 0 {name=p2 lab=out_qp}
C {iopin.sym} -200 90 0 0 {name=p3 lab=out_qn}
C {iopin.sym} -200 120 0 0 {name=p4 lab=sel1}
C {iopin.sym} -200 150 0 0 {name=p5 lab=sel0}
C {iopin.sym} -200 180 0 0 {name=p6 lab=en}
C {iopin.sym} -200 210 0 0 {name=p7 lab=vhold}
C {iopin.sym} -200 240 0 0 {name=p8 lab=atest}
C {iopin.sym} -200 270 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 100 0 0 {name=XP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 130 0 1 {name=l1 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 130 100 0 0 {name=l2 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 170 70 0 1 {name=l3 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 170 100 0 1 {name=l4 sig_type=std_logic lab=vhold}
T {vhold-supplied inverter} 90 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=XN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l5 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 430 100 0 0 {name=l6 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 470 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {vhold-supplied inverter} 390 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 100 0 0 {name=XP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 130 0 1 {name=l9 sig_type=std_logic lab=s0h}
C {lab_pin.sym} 730 100 0 0 {name=l10 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 770 70 0 1 {name=l11 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 770 100 0 1 {name=l12 sig_type=std_logic lab=vhold}
T {vhold-supplied inverter} 690 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=XN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 70 0 1 {name=l13 sig_type=std_logic lab=s0h}
C {lab_pin.sym} 1030 100 0 0 {name=l14 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 1070 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {vhold-supplied inverter} 990 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 100 0 0 {name=XP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 130 0 1 {name=l17 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1330 100 0 0 {name=l18 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1370 70 0 1 {name=l19 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1370 100 0 1 {name=l20 sig_type=std_logic lab=vhold}
T {vhold-supplied inverter} 1290 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 100 0 0 {name=XN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 70 0 1 {name=l21 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1630 100 0 0 {name=l22 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1670 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {vhold-supplied inverter} 1590 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 360 0 0 {name=XP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 390 0 1 {name=l25 sig_type=std_logic lab=s1h}
C {lab_pin.sym} 130 360 0 0 {name=l26 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 170 330 0 1 {name=l27 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 170 360 0 1 {name=l28 sig_type=std_logic lab=vhold}
T {vhold-supplied inverter} 90 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 360 0 0 {name=XN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 330 0 1 {name=l29 sig_type=std_logic lab=s1h}
C {lab_pin.sym} 430 360 0 0 {name=l30 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 470 390 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 360 0 1 {name=l32 sig_type=std_logic lab=vss}
T {vhold-supplied inverter} 390 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 360 0 0 {name=XP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 390 0 1 {name=l33 sig_type=std_logic lab=enb}
C {lab_pin.sym} 730 360 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 330 0 1 {name=l35 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 770 360 0 1 {name=l36 sig_type=std_logic lab=vhold}
T {vhold-supplied inverter} 690 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 360 0 0 {name=XN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 330 0 1 {name=l37 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1030 360 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1070 390 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 360 0 1 {name=l40 sig_type=std_logic lab=vss}
T {vhold-supplied inverter} 990 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 360 0 0 {name=XP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 390 0 1 {name=l41 sig_type=std_logic lab=enh}
C {lab_pin.sym} 1330 360 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1370 330 0 1 {name=l43 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1370 360 0 1 {name=l44 sig_type=std_logic lab=vhold}
T {vhold-supplied inverter} 1290 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 360 0 0 {name=XN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 330 0 1 {name=l45 sig_type=std_logic lab=enh}
C {lab_pin.sym} 1630 360 0 0 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1670 390 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 360 0 1 {name=l48 sig_type=std_logic lab=vss}
T {vhold-supplied inverter} 1590 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 620 0 0 {name=XSA l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 590 0 1 {name=l49 sig_type=std_logic lab=out_ip}
C {lab_pin.sym} 130 620 0 0 {name=l50 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 170 650 0 1 {name=l51 sig_type=std_logic lab=ni}
C {lab_pin.sym} 170 620 0 1 {name=l52 sig_type=std_logic lab=vss}
T {sel0 = 0, about 150 ohm at 0.8 V drive} 90 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 620 0 0 {name=XSB l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 590 0 1 {name=l53 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 430 620 0 0 {name=l54 sig_type=std_logic lab=s0h}
C {lab_pin.sym} 470 650 0 1 {name=l55 sig_type=std_logic lab=ni}
C {lab_pin.sym} 470 620 0 1 {name=l56 sig_type=std_logic lab=vss}
T {sel0 = 1} 390 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 620 0 0 {name=XSC l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 590 0 1 {name=l57 sig_type=std_logic lab=out_qp}
C {lab_pin.sym} 730 620 0 0 {name=l58 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 770 650 0 1 {name=l59 sig_type=std_logic lab=nq}
C {lab_pin.sym} 770 620 0 1 {name=l60 sig_type=std_logic lab=vss}
T {sel0 = 0} 690 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 620 0 0 {name=XSD l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 590 0 1 {name=l61 sig_type=std_logic lab=out_qn}
C {lab_pin.sym} 1030 620 0 0 {name=l62 sig_type=std_logic lab=s0h}
C {lab_pin.sym} 1070 650 0 1 {name=l63 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1070 620 0 1 {name=l64 sig_type=std_logic lab=vss}
T {sel0 = 1} 990 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 620 0 0 {name=XSE l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 590 0 1 {name=l65 sig_type=std_logic lab=ni}
C {lab_pin.sym} 1330 620 0 0 {name=l66 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1370 650 0 1 {name=l67 sig_type=std_logic lab=ncom}
C {lab_pin.sym} 1370 620 0 1 {name=l68 sig_type=std_logic lab=vss}
T {sel1 = 0, i channel} 1290 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 620 0 0 {name=XSF l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 590 0 1 {name=l69 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1630 620 0 0 {name=l70 sig_type=std_logic lab=s1h}
C {lab_pin.sym} 1670 650 0 1 {name=l71 sig_type=std_logic lab=ncom}
C {lab_pin.sym} 1670 620 0 1 {name=l72 sig_type=std_logic lab=vss}
T {sel1 = 1, q channel} 1590 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 880 0 0 {name=XSG l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 850 0 1 {name=l73 sig_type=std_logic lab=ncom}
C {lab_pin.sym} 130 880 0 0 {name=l74 sig_type=std_logic lab=enh}
C {lab_pin.sym} 170 910 0 1 {name=l75 sig_type=std_logic lab=atest}
C {lab_pin.sym} 170 880 0 1 {name=l76 sig_type=std_logic lab=vss}
T {open unless in test mode} 90 925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 880 0 0 {name=XW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 450 850 0 0 {name=l77 sig_type=std_logic lab=atest}
C {lab_pin.sym} 450 910 0 0 {name=l78 sig_type=std_logic lab=vss}
T {route to the pad} 390 925 0 0 0.2 0.2 {}
