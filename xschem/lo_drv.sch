v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ph0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ph1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ph2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ph3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=lo_en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=tst}
C {opin.sym} -400 240 0 0 {name=p7 lab=lom0}
C {opin.sym} -400 280 0 0 {name=p8 lab=lom1}
C {opin.sym} -400 320 0 0 {name=p9 lab=lom2}
C {opin.sym} -400 360 0 0 {name=p10 lab=lom3}
C {opin.sym} -400 400 0 0 {name=p11 lab=loz0}
C {opin.sym} -400 440 0 0 {name=p12 lab=loz1}
C {opin.sym} -400 480 0 0 {name=p13 lab=loz2}
C {opin.sym} -400 520 0 0 {name=p14 lab=loz3}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tstb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {static enable logic, minimum useful size} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=tstb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=tst}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {static enable logic, minimum useful size} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=lo_en}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=enm}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {static enable logic, minimum useful size} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=enm}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=tstb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {static enable logic, minimum useful size} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=lo_en}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {static enable logic, minimum useful size} 1640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=tstb}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {static enable logic, minimum useful size} 2040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=en}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {enable, fans out to four gating NANDs} 2440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=en}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 2820 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {enable, fans out to four gating NANDs} 2840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M9 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=a0}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=ph0}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=am0}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M10 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l37 lab=am0}
C {lab_pin.sym} 380 260 0 0 {name=l38 lab=en}
C {lab_pin.sym} 420 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l40 lab=vss}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M11 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l41 lab=a0}
C {lab_pin.sym} 780 260 0 0 {name=l42 lab=ph0}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 260 0 0 {name=l44 lab=vdd}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M12 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l45 lab=a0}
C {lab_pin.sym} 1180 260 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1220 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 260 0 0 {name=l48 lab=vdd}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 1240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M13 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l49 lab=b0}
C {lab_pin.sym} 1580 260 0 0 {name=l50 lab=a0}
C {lab_pin.sym} 1620 290 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l52 lab=vss}
T {splits to the mixer and notch chains} 1640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=M14 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l53 lab=b0}
C {lab_pin.sym} 1980 260 0 0 {name=l54 lab=a0}
C {lab_pin.sym} 2020 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2020 260 0 0 {name=l56 lab=vdd}
T {splits to the mixer and notch chains} 2040 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=M15 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l57 lab=c0}
C {lab_pin.sym} 2380 260 0 0 {name=l58 lab=b0}
C {lab_pin.sym} 2420 290 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2420 260 0 0 {name=l60 lab=vss}
T {pre-driver, wide pMOS evens the pulse width} 2440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 260 0 0 {name=M16 l=0.13u w=22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 0 {name=l61 lab=c0}
C {lab_pin.sym} 2780 260 0 0 {name=l62 lab=b0}
C {lab_pin.sym} 2820 230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2820 260 0 0 {name=l64 lab=vdd}
T {pre-driver, wide pMOS evens the pulse width} 2840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M17 l=0.13u w=28u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=lom0}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=c0}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=vss}
T {mixer gate driver, 0.33 pF in about 40 ps at tt} 40 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=M18 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l69 lab=lom0}
C {lab_pin.sym} 380 520 0 0 {name=l70 lab=c0}
C {lab_pin.sym} 420 490 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 420 520 0 0 {name=l72 lab=vdd}
T {mixer gate driver, 0.33 pF in about 40 ps at tt} 440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M19 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l73 lab=e0}
C {lab_pin.sym} 780 520 0 0 {name=l74 lab=b0}
C {lab_pin.sym} 820 550 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 520 0 0 {name=l76 lab=vss}
T {notch pre-driver, fanout 3} 840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M20 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l77 lab=e0}
C {lab_pin.sym} 1180 520 0 0 {name=l78 lab=b0}
C {lab_pin.sym} 1220 490 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 520 0 0 {name=l80 lab=vdd}
T {notch pre-driver, fanout 3} 1240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M21 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l81 lab=loz0}
C {lab_pin.sym} 1580 520 0 0 {name=l82 lab=e0}
C {lab_pin.sym} 1620 550 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l84 lab=vss}
T {notch driver, 0.17 pF in about 40 ps at tt} 1640 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=M22 l=0.13u w=28u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 0 {name=l85 lab=loz0}
C {lab_pin.sym} 1980 520 0 0 {name=l86 lab=e0}
C {lab_pin.sym} 2020 490 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 520 0 0 {name=l88 lab=vdd}
T {notch driver, 0.17 pF in about 40 ps at tt} 2040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 520 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 490 0 0 {name=l89 lab=lom0}
C {lab_pin.sym} 2400 550 0 0 {name=l90 lab=vss}
T {wire to the mixer switches} 2440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 520 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 490 0 0 {name=l91 lab=loz0}
C {lab_pin.sym} 2800 550 0 0 {name=l92 lab=vss}
T {wire to the notch coupling capacitor} 2840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M23 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l93 lab=a1}
C {lab_pin.sym} -20 780 0 0 {name=l94 lab=ph1}
C {lab_pin.sym} 20 810 0 0 {name=l95 lab=am1}
C {lab_pin.sym} 20 780 0 0 {name=l96 lab=vss}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=M24 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l97 lab=am1}
C {lab_pin.sym} 380 780 0 0 {name=l98 lab=en}
C {lab_pin.sym} 420 810 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 420 780 0 0 {name=l100 lab=vss}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 440 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=M25 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 0 {name=l101 lab=a1}
C {lab_pin.sym} 780 780 0 0 {name=l102 lab=ph1}
C {lab_pin.sym} 820 750 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 820 780 0 0 {name=l104 lab=vdd}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=M26 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l105 lab=a1}
C {lab_pin.sym} 1180 780 0 0 {name=l106 lab=en}
C {lab_pin.sym} 1220 750 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 780 0 0 {name=l108 lab=vdd}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M27 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l109 lab=b1}
C {lab_pin.sym} 1580 780 0 0 {name=l110 lab=a1}
C {lab_pin.sym} 1620 810 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l112 lab=vss}
T {splits to the mixer and notch chains} 1640 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=M28 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l113 lab=b1}
C {lab_pin.sym} 1980 780 0 0 {name=l114 lab=a1}
C {lab_pin.sym} 2020 750 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l116 lab=vdd}
T {splits to the mixer and notch chains} 2040 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 780 0 0 {name=M29 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 750 0 0 {name=l117 lab=c1}
C {lab_pin.sym} 2380 780 0 0 {name=l118 lab=b1}
C {lab_pin.sym} 2420 810 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2420 780 0 0 {name=l120 lab=vss}
T {pre-driver, wide pMOS evens the pulse width} 2440 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 780 0 0 {name=M30 l=0.13u w=22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 810 0 0 {name=l121 lab=c1}
C {lab_pin.sym} 2780 780 0 0 {name=l122 lab=b1}
C {lab_pin.sym} 2820 750 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2820 780 0 0 {name=l124 lab=vdd}
T {pre-driver, wide pMOS evens the pulse width} 2840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M31 l=0.13u w=28u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l125 lab=lom1}
C {lab_pin.sym} -20 1040 0 0 {name=l126 lab=c1}
C {lab_pin.sym} 20 1070 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l128 lab=vss}
T {mixer gate driver, 0.33 pF in about 40 ps at tt} 40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=M32 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l129 lab=lom1}
C {lab_pin.sym} 380 1040 0 0 {name=l130 lab=c1}
C {lab_pin.sym} 420 1010 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 420 1040 0 0 {name=l132 lab=vdd}
T {mixer gate driver, 0.33 pF in about 40 ps at tt} 440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=M33 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 0 {name=l133 lab=e1}
C {lab_pin.sym} 780 1040 0 0 {name=l134 lab=b1}
C {lab_pin.sym} 820 1070 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 820 1040 0 0 {name=l136 lab=vss}
T {notch pre-driver, fanout 3} 840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=M34 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l137 lab=e1}
C {lab_pin.sym} 1180 1040 0 0 {name=l138 lab=b1}
C {lab_pin.sym} 1220 1010 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1220 1040 0 0 {name=l140 lab=vdd}
T {notch pre-driver, fanout 3} 1240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=M35 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l141 lab=loz1}
C {lab_pin.sym} 1580 1040 0 0 {name=l142 lab=e1}
C {lab_pin.sym} 1620 1070 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l144 lab=vss}
T {notch driver, 0.17 pF in about 40 ps at tt} 1640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 0 {name=M36 l=0.13u w=28u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l145 lab=loz1}
C {lab_pin.sym} 1980 1040 0 0 {name=l146 lab=e1}
C {lab_pin.sym} 2020 1010 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2020 1040 0 0 {name=l148 lab=vdd}
T {notch driver, 0.17 pF in about 40 ps at tt} 2040 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1040 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 1010 0 0 {name=l149 lab=lom1}
C {lab_pin.sym} 2400 1070 0 0 {name=l150 lab=vss}
T {wire to the mixer switches} 2440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1040 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 1010 0 0 {name=l151 lab=loz1}
C {lab_pin.sym} 2800 1070 0 0 {name=l152 lab=vss}
T {wire to the notch coupling capacitor} 2840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M37 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l153 lab=a2}
C {lab_pin.sym} -20 1300 0 0 {name=l154 lab=ph2}
C {lab_pin.sym} 20 1330 0 0 {name=l155 lab=am2}
C {lab_pin.sym} 20 1300 0 0 {name=l156 lab=vss}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=M38 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l157 lab=am2}
C {lab_pin.sym} 380 1300 0 0 {name=l158 lab=en}
C {lab_pin.sym} 420 1330 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l160 lab=vss}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=M39 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 0 {name=l161 lab=a2}
C {lab_pin.sym} 780 1300 0 0 {name=l162 lab=ph2}
C {lab_pin.sym} 820 1270 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 820 1300 0 0 {name=l164 lab=vdd}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=M40 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l165 lab=a2}
C {lab_pin.sym} 1180 1300 0 0 {name=l166 lab=en}
C {lab_pin.sym} 1220 1270 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1220 1300 0 0 {name=l168 lab=vdd}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=M41 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l169 lab=b2}
C {lab_pin.sym} 1580 1300 0 0 {name=l170 lab=a2}
C {lab_pin.sym} 1620 1330 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l172 lab=vss}
T {splits to the mixer and notch chains} 1640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=M42 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 0 {name=l173 lab=b2}
C {lab_pin.sym} 1980 1300 0 0 {name=l174 lab=a2}
C {lab_pin.sym} 2020 1270 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2020 1300 0 0 {name=l176 lab=vdd}
T {splits to the mixer and notch chains} 2040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=M43 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 0 {name=l177 lab=c2}
C {lab_pin.sym} 2380 1300 0 0 {name=l178 lab=b2}
C {lab_pin.sym} 2420 1330 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 2420 1300 0 0 {name=l180 lab=vss}
T {pre-driver, wide pMOS evens the pulse width} 2440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1300 0 0 {name=M44 l=0.13u w=22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1330 0 0 {name=l181 lab=c2}
C {lab_pin.sym} 2780 1300 0 0 {name=l182 lab=b2}
C {lab_pin.sym} 2820 1270 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 2820 1300 0 0 {name=l184 lab=vdd}
T {pre-driver, wide pMOS evens the pulse width} 2840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M45 l=0.13u w=28u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l185 lab=lom2}
C {lab_pin.sym} -20 1560 0 0 {name=l186 lab=c2}
C {lab_pin.sym} 20 1590 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l188 lab=vss}
T {mixer gate driver, 0.33 pF in about 40 ps at tt} 40 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=M46 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1590 0 0 {name=l189 lab=lom2}
C {lab_pin.sym} 380 1560 0 0 {name=l190 lab=c2}
C {lab_pin.sym} 420 1530 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 420 1560 0 0 {name=l192 lab=vdd}
T {mixer gate driver, 0.33 pF in about 40 ps at tt} 440 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=M47 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l193 lab=e2}
C {lab_pin.sym} 780 1560 0 0 {name=l194 lab=b2}
C {lab_pin.sym} 820 1590 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 820 1560 0 0 {name=l196 lab=vss}
T {notch pre-driver, fanout 3} 840 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=M48 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 0 {name=l197 lab=e2}
C {lab_pin.sym} 1180 1560 0 0 {name=l198 lab=b2}
C {lab_pin.sym} 1220 1530 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1220 1560 0 0 {name=l200 lab=vdd}
T {notch pre-driver, fanout 3} 1240 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=M49 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l201 lab=loz2}
C {lab_pin.sym} 1580 1560 0 0 {name=l202 lab=e2}
C {lab_pin.sym} 1620 1590 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1620 1560 0 0 {name=l204 lab=vss}
T {notch driver, 0.17 pF in about 40 ps at tt} 1640 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1560 0 0 {name=M50 l=0.13u w=28u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1590 0 0 {name=l205 lab=loz2}
C {lab_pin.sym} 1980 1560 0 0 {name=l206 lab=e2}
C {lab_pin.sym} 2020 1530 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 2020 1560 0 0 {name=l208 lab=vdd}
T {notch driver, 0.17 pF in about 40 ps at tt} 2040 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1560 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 1530 0 0 {name=l209 lab=lom2}
C {lab_pin.sym} 2400 1590 0 0 {name=l210 lab=vss}
T {wire to the mixer switches} 2440 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1560 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 1530 0 0 {name=l211 lab=loz2}
C {lab_pin.sym} 2800 1590 0 0 {name=l212 lab=vss}
T {wire to the notch coupling capacitor} 2840 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M51 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l213 lab=a3}
C {lab_pin.sym} -20 1820 0 0 {name=l214 lab=ph3}
C {lab_pin.sym} 20 1850 0 0 {name=l215 lab=am3}
C {lab_pin.sym} 20 1820 0 0 {name=l216 lab=vss}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 40 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1820 0 0 {name=M52 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 0 {name=l217 lab=am3}
C {lab_pin.sym} 380 1820 0 0 {name=l218 lab=en}
C {lab_pin.sym} 420 1850 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 420 1820 0 0 {name=l220 lab=vss}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 440 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1820 0 0 {name=M53 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1850 0 0 {name=l221 lab=a3}
C {lab_pin.sym} 780 1820 0 0 {name=l222 lab=ph3}
C {lab_pin.sym} 820 1790 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 820 1820 0 0 {name=l224 lab=vdd}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 840 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=M54 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 0 {name=l225 lab=a3}
C {lab_pin.sym} 1180 1820 0 0 {name=l226 lab=en}
C {lab_pin.sym} 1220 1790 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1220 1820 0 0 {name=l228 lab=vdd}
T {holds the LO low, wide pMOS shortens the pulse to open the gap} 1240 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=M55 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 0 {name=l229 lab=b3}
C {lab_pin.sym} 1580 1820 0 0 {name=l230 lab=a3}
C {lab_pin.sym} 1620 1850 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1620 1820 0 0 {name=l232 lab=vss}
T {splits to the mixer and notch chains} 1640 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1820 0 0 {name=M56 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1850 0 0 {name=l233 lab=b3}
C {lab_pin.sym} 1980 1820 0 0 {name=l234 lab=a3}
C {lab_pin.sym} 2020 1790 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 2020 1820 0 0 {name=l236 lab=vdd}
T {splits to the mixer and notch chains} 2040 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1820 0 0 {name=M57 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1790 0 0 {name=l237 lab=c3}
C {lab_pin.sym} 2380 1820 0 0 {name=l238 lab=b3}
C {lab_pin.sym} 2420 1850 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2420 1820 0 0 {name=l240 lab=vss}
T {pre-driver, wide pMOS evens the pulse width} 2440 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1820 0 0 {name=M58 l=0.13u w=22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1850 0 0 {name=l241 lab=c3}
C {lab_pin.sym} 2780 1820 0 0 {name=l242 lab=b3}
C {lab_pin.sym} 2820 1790 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 2820 1820 0 0 {name=l244 lab=vdd}
T {pre-driver, wide pMOS evens the pulse width} 2840 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M59 l=0.13u w=28u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l245 lab=lom3}
C {lab_pin.sym} -20 2080 0 0 {name=l246 lab=c3}
C {lab_pin.sym} 20 2110 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l248 lab=vss}
T {mixer gate driver, 0.33 pF in about 40 ps at tt} 40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2080 0 0 {name=M60 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2110 0 0 {name=l249 lab=lom3}
C {lab_pin.sym} 380 2080 0 0 {name=l250 lab=c3}
C {lab_pin.sym} 420 2050 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 420 2080 0 0 {name=l252 lab=vdd}
T {mixer gate driver, 0.33 pF in about 40 ps at tt} 440 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=M61 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 0 {name=l253 lab=e3}
C {lab_pin.sym} 780 2080 0 0 {name=l254 lab=b3}
C {lab_pin.sym} 820 2110 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 820 2080 0 0 {name=l256 lab=vss}
T {notch pre-driver, fanout 3} 840 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=M62 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2110 0 0 {name=l257 lab=e3}
C {lab_pin.sym} 1180 2080 0 0 {name=l258 lab=b3}
C {lab_pin.sym} 1220 2050 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1220 2080 0 0 {name=l260 lab=vdd}
T {notch pre-driver, fanout 3} 1240 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=M63 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 0 {name=l261 lab=loz3}
C {lab_pin.sym} 1580 2080 0 0 {name=l262 lab=e3}
C {lab_pin.sym} 1620 2110 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1620 2080 0 0 {name=l264 lab=vss}
T {notch driver, 0.17 pF in about 40 ps at tt} 1640 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2080 0 0 {name=M64 l=0.13u w=28u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2110 0 0 {name=l265 lab=loz3}
C {lab_pin.sym} 1980 2080 0 0 {name=l266 lab=e3}
C {lab_pin.sym} 2020 2050 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 2020 2080 0 0 {name=l268 lab=vdd}
T {notch driver, 0.17 pF in about 40 ps at tt} 2040 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2080 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 2050 0 0 {name=l269 lab=lom3}
C {lab_pin.sym} 2400 2110 0 0 {name=l270 lab=vss}
T {wire to the mixer switches} 2440 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 2080 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 2050 0 0 {name=l271 lab=loz3}
C {lab_pin.sym} 2800 2110 0 0 {name=l272 lab=vss}
T {wire to the notch coupling capacitor} 2840 2030 0 0 0.2 0.2 {}
