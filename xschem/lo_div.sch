v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=rst}
C {opin.sym} -400 80 0 0 {name=p3 lab=ph0}
C {opin.sym} -400 120 0 0 {name=p4 lab=ph1}
C {opin.sym} -400 160 0 0 {name=p5 lab=ph2}
C {opin.sym} -400 200 0 0 {name=p6 lab=ph3}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ga}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {clock input, p/n 2 keeps the duty, about 20 fF on the 50 ohm source} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=ga}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {clock input, p/n 2 keeps the duty, about 20 fF on the 50 ohm source} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ga}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {ck driver, four pass gates and the cross-coupled pair} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ga}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {ck driver, four pass gates and the cross-coupled pair} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=gb}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {always on, stands in for the input inverter delay} 1640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=gb}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {always on, stands in for the input inverter delay} 2040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=gb}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {ckb driver, pMOS trimmed so ck and ckb cross together} 2440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M8 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=ckb}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=gb}
C {lab_pin.sym} 2820 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {ckb driver, pMOS trimmed so ck and ckb cross together} 2840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=ckb}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {cross-coupled, pulls the two crossings together} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l37 lab=ckb}
C {lab_pin.sym} 380 260 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 420 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 260 0 0 {name=l40 lab=vdd}
T {cross-coupled, pulls the two crossings together} 440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 780 260 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 820 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 260 0 0 {name=l44 lab=vss}
T {cross-coupled, pulls the two crossings together} 840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 1180 260 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 1220 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 260 0 0 {name=l48 lab=vdd}
T {cross-coupled, pulls the two crossings together} 1240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l49 lab=rstb}
C {lab_pin.sym} 1580 260 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 1620 290 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l52 lab=vss}
T {static reset complement, minimum useful size} 1640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l53 lab=rstb}
C {lab_pin.sym} 1980 260 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 2020 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2020 260 0 0 {name=l56 lab=vdd}
T {static reset complement, minimum useful size} 2040 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 260 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2400 230 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 2400 290 0 0 {name=l58 lab=vss}
T {ck wire estimate} 2440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 260 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2800 230 0 0 {name=l59 lab=ckb}
C {lab_pin.sym} 2800 290 0 0 {name=l60 lab=vss}
T {ckb wire estimate} 2840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M15 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l61 lab=x1}
C {lab_pin.sym} -20 520 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 20 550 0 0 {name=l63 lab=y2b}
C {lab_pin.sym} 20 520 0 0 {name=l64 lab=vss}
T {pass gate, overpowers the keeper in one clock phase} 40 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=M16 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l65 lab=x1}
C {lab_pin.sym} 380 520 0 0 {name=l66 lab=ckb}
C {lab_pin.sym} 420 490 0 0 {name=l67 lab=y2b}
C {lab_pin.sym} 420 520 0 0 {name=l68 lab=vdd}
T {pass gate, overpowers the keeper in one clock phase} 440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M17 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l69 lab=x1b}
C {lab_pin.sym} 780 520 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 820 550 0 0 {name=l71 lab=y2}
C {lab_pin.sym} 820 520 0 0 {name=l72 lab=vss}
T {pass gate, overpowers the keeper in one clock phase} 840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M18 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l73 lab=x1b}
C {lab_pin.sym} 1180 520 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 1220 490 0 0 {name=l75 lab=y2}
C {lab_pin.sym} 1220 520 0 0 {name=l76 lab=vdd}
T {pass gate, overpowers the keeper in one clock phase} 1240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M19 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l77 lab=x1b}
C {lab_pin.sym} 1580 520 0 0 {name=l78 lab=x1}
C {lab_pin.sym} 1620 550 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l80 lab=vss}
T {keeper, weak because a stronger one slows the flip} 1640 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 0 {name=l81 lab=x1b}
C {lab_pin.sym} 1980 520 0 0 {name=l82 lab=x1}
C {lab_pin.sym} 2020 490 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2020 520 0 0 {name=l84 lab=vdd}
T {keeper, weak because a stronger one slows the flip} 2040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=M21 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 0 {name=l85 lab=x1}
C {lab_pin.sym} 2380 520 0 0 {name=l86 lab=x1b}
C {lab_pin.sym} 2420 550 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2420 520 0 0 {name=l88 lab=vss}
T {keeper, weak because a stronger one slows the flip} 2440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 520 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 550 0 0 {name=l89 lab=x1}
C {lab_pin.sym} 2780 520 0 0 {name=l90 lab=x1b}
C {lab_pin.sym} 2820 490 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2820 520 0 0 {name=l92 lab=vdd}
T {keeper, weak because a stronger one slows the flip} 2840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l93 lab=x1}
C {lab_pin.sym} -20 780 0 0 {name=l94 lab=rst}
C {lab_pin.sym} 20 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l96 lab=vss}
T {reset, beats the pass gate fed by the loop buffer} 40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=M24 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 0 {name=l97 lab=x1b}
C {lab_pin.sym} 380 780 0 0 {name=l98 lab=rstb}
C {lab_pin.sym} 420 750 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 420 780 0 0 {name=l100 lab=vdd}
T {reset, beats the pass gate fed by the loop buffer} 440 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=M25 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 0 {name=l101 lab=x1}
C {lab_pin.sym} 780 780 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 820 750 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 820 780 0 0 {name=l104 lab=vdd}
T {dummy, gives x1 the same drain load as x1b} 840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l105 lab=x1b}
C {lab_pin.sym} 1180 780 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1220 810 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l108 lab=vss}
T {dummy, gives x1b the same drain load as x1} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M27 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l109 lab=y1b}
C {lab_pin.sym} 1580 780 0 0 {name=l110 lab=x1}
C {lab_pin.sym} 1620 810 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l112 lab=vss}
T {latch buffer, sized for 3.1 GHz toggling at ss 85 C} 1640 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=M28 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l113 lab=y1b}
C {lab_pin.sym} 1980 780 0 0 {name=l114 lab=x1}
C {lab_pin.sym} 2020 750 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l116 lab=vdd}
T {latch buffer, sized for 3.1 GHz toggling at ss 85 C} 2040 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 780 0 0 {name=M29 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 750 0 0 {name=l117 lab=y1}
C {lab_pin.sym} 2380 780 0 0 {name=l118 lab=x1b}
C {lab_pin.sym} 2420 810 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2420 780 0 0 {name=l120 lab=vss}
T {latch buffer, sized for 3.1 GHz toggling at ss 85 C} 2440 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 780 0 0 {name=M30 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 810 0 0 {name=l121 lab=y1}
C {lab_pin.sym} 2780 780 0 0 {name=l122 lab=x1b}
C {lab_pin.sym} 2820 750 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2820 780 0 0 {name=l124 lab=vdd}
T {latch buffer, sized for 3.1 GHz toggling at ss 85 C} 2840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M31 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l125 lab=x2}
C {lab_pin.sym} -20 1040 0 0 {name=l126 lab=ckb}
C {lab_pin.sym} 20 1070 0 0 {name=l127 lab=y1}
C {lab_pin.sym} 20 1040 0 0 {name=l128 lab=vss}
T {pass gate, overpowers the keeper in one clock phase} 40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=M32 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l129 lab=x2}
C {lab_pin.sym} 380 1040 0 0 {name=l130 lab=ck}
C {lab_pin.sym} 420 1010 0 0 {name=l131 lab=y1}
C {lab_pin.sym} 420 1040 0 0 {name=l132 lab=vdd}
T {pass gate, overpowers the keeper in one clock phase} 440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=M33 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 0 {name=l133 lab=x2b}
C {lab_pin.sym} 780 1040 0 0 {name=l134 lab=ckb}
C {lab_pin.sym} 820 1070 0 0 {name=l135 lab=y1b}
C {lab_pin.sym} 820 1040 0 0 {name=l136 lab=vss}
T {pass gate, overpowers the keeper in one clock phase} 840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=M34 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l137 lab=x2b}
C {lab_pin.sym} 1180 1040 0 0 {name=l138 lab=ck}
C {lab_pin.sym} 1220 1010 0 0 {name=l139 lab=y1b}
C {lab_pin.sym} 1220 1040 0 0 {name=l140 lab=vdd}
T {pass gate, overpowers the keeper in one clock phase} 1240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=M35 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l141 lab=x2b}
C {lab_pin.sym} 1580 1040 0 0 {name=l142 lab=x2}
C {lab_pin.sym} 1620 1070 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l144 lab=vss}
T {keeper, weak because a stronger one slows the flip} 1640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l145 lab=x2b}
C {lab_pin.sym} 1980 1040 0 0 {name=l146 lab=x2}
C {lab_pin.sym} 2020 1010 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2020 1040 0 0 {name=l148 lab=vdd}
T {keeper, weak because a stronger one slows the flip} 2040 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1040 0 0 {name=M37 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 0 {name=l149 lab=x2}
C {lab_pin.sym} 2380 1040 0 0 {name=l150 lab=x2b}
C {lab_pin.sym} 2420 1070 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2420 1040 0 0 {name=l152 lab=vss}
T {keeper, weak because a stronger one slows the flip} 2440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1040 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 0 {name=l153 lab=x2}
C {lab_pin.sym} 2780 1040 0 0 {name=l154 lab=x2b}
C {lab_pin.sym} 2820 1010 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2820 1040 0 0 {name=l156 lab=vdd}
T {keeper, weak because a stronger one slows the flip} 2840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M39 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l157 lab=x2}
C {lab_pin.sym} -20 1300 0 0 {name=l158 lab=rst}
C {lab_pin.sym} 20 1330 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l160 lab=vss}
T {reset, agrees with x1 held low} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=M40 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1330 0 0 {name=l161 lab=x2b}
C {lab_pin.sym} 380 1300 0 0 {name=l162 lab=rstb}
C {lab_pin.sym} 420 1270 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 420 1300 0 0 {name=l164 lab=vdd}
T {reset, agrees with x1b held high} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=M41 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 0 {name=l165 lab=x2}
C {lab_pin.sym} 780 1300 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 820 1270 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 820 1300 0 0 {name=l168 lab=vdd}
T {dummy, gives x2 the same drain load as x2b} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M42 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l169 lab=x2b}
C {lab_pin.sym} 1180 1300 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 1220 1330 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l172 lab=vss}
T {dummy, gives x2b the same drain load as x2} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=M43 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l173 lab=y2b}
C {lab_pin.sym} 1580 1300 0 0 {name=l174 lab=x2}
C {lab_pin.sym} 1620 1330 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l176 lab=vss}
T {latch buffer, sized for 3.1 GHz toggling at ss 85 C} 1640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=M44 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 0 {name=l177 lab=y2b}
C {lab_pin.sym} 1980 1300 0 0 {name=l178 lab=x2}
C {lab_pin.sym} 2020 1270 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 2020 1300 0 0 {name=l180 lab=vdd}
T {latch buffer, sized for 3.1 GHz toggling at ss 85 C} 2040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=M45 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 0 {name=l181 lab=y2}
C {lab_pin.sym} 2380 1300 0 0 {name=l182 lab=x2b}
C {lab_pin.sym} 2420 1330 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2420 1300 0 0 {name=l184 lab=vss}
T {latch buffer, sized for 3.1 GHz toggling at ss 85 C} 2440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1300 0 0 {name=M46 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1330 0 0 {name=l185 lab=y2}
C {lab_pin.sym} 2780 1300 0 0 {name=l186 lab=x2b}
C {lab_pin.sym} 2820 1270 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2820 1300 0 0 {name=l188 lab=vdd}
T {latch buffer, sized for 3.1 GHz toggling at ss 85 C} 2840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l189 lab=p0}
C {lab_pin.sym} -20 1560 0 0 {name=l190 lab=y1b}
C {lab_pin.sym} 20 1590 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l192 lab=vss}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 40 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l193 lab=p0}
C {lab_pin.sym} 380 1560 0 0 {name=l194 lab=y2}
C {lab_pin.sym} 420 1590 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 420 1560 0 0 {name=l196 lab=vss}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 440 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=M49 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1590 0 0 {name=l197 lab=p0}
C {lab_pin.sym} 780 1560 0 0 {name=l198 lab=y1b}
C {lab_pin.sym} 820 1530 0 0 {name=l199 lab=pm0}
C {lab_pin.sym} 820 1560 0 0 {name=l200 lab=vdd}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 840 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=M50 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 0 {name=l201 lab=pm0}
C {lab_pin.sym} 1180 1560 0 0 {name=l202 lab=y2}
C {lab_pin.sym} 1220 1530 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1220 1560 0 0 {name=l204 lab=vdd}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 1240 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=M51 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l205 lab=q0}
C {lab_pin.sym} 1580 1560 0 0 {name=l206 lab=p0}
C {lab_pin.sym} 1620 1590 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1620 1560 0 0 {name=l208 lab=vss}
T {output buffer, fanout 2.5} 1640 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1560 0 0 {name=M52 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1590 0 0 {name=l209 lab=q0}
C {lab_pin.sym} 1980 1560 0 0 {name=l210 lab=p0}
C {lab_pin.sym} 2020 1530 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 2020 1560 0 0 {name=l212 lab=vdd}
T {output buffer, fanout 2.5} 2040 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1560 0 0 {name=M53 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 0 {name=l213 lab=ph0}
C {lab_pin.sym} 2380 1560 0 0 {name=l214 lab=q0}
C {lab_pin.sym} 2420 1590 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2420 1560 0 0 {name=l216 lab=vss}
T {drives the wire and the gating NAND of lo_drv} 2440 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1560 0 0 {name=M54 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1590 0 0 {name=l217 lab=ph0}
C {lab_pin.sym} 2780 1560 0 0 {name=l218 lab=q0}
C {lab_pin.sym} 2820 1530 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 2820 1560 0 0 {name=l220 lab=vdd}
T {drives the wire and the gating NAND of lo_drv} 2840 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l221 lab=ph0}
C {lab_pin.sym} 0 1850 0 0 {name=l222 lab=vss}
T {wire to lo_drv} 40 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1820 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 0 {name=l223 lab=p1}
C {lab_pin.sym} 380 1820 0 0 {name=l224 lab=y2b}
C {lab_pin.sym} 420 1850 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 420 1820 0 0 {name=l226 lab=vss}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 440 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1820 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1790 0 0 {name=l227 lab=p1}
C {lab_pin.sym} 780 1820 0 0 {name=l228 lab=y1b}
C {lab_pin.sym} 820 1850 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 820 1820 0 0 {name=l230 lab=vss}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 840 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=M57 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 0 {name=l231 lab=p1}
C {lab_pin.sym} 1180 1820 0 0 {name=l232 lab=y2b}
C {lab_pin.sym} 1220 1790 0 0 {name=l233 lab=pm1}
C {lab_pin.sym} 1220 1820 0 0 {name=l234 lab=vdd}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 1240 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=M58 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1850 0 0 {name=l235 lab=pm1}
C {lab_pin.sym} 1580 1820 0 0 {name=l236 lab=y1b}
C {lab_pin.sym} 1620 1790 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1620 1820 0 0 {name=l238 lab=vdd}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 1640 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1820 0 0 {name=M59 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 0 {name=l239 lab=q1}
C {lab_pin.sym} 1980 1820 0 0 {name=l240 lab=p1}
C {lab_pin.sym} 2020 1850 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 2020 1820 0 0 {name=l242 lab=vss}
T {output buffer, fanout 2.5} 2040 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1820 0 0 {name=M60 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1850 0 0 {name=l243 lab=q1}
C {lab_pin.sym} 2380 1820 0 0 {name=l244 lab=p1}
C {lab_pin.sym} 2420 1790 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 2420 1820 0 0 {name=l246 lab=vdd}
T {output buffer, fanout 2.5} 2440 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1820 0 0 {name=M61 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1790 0 0 {name=l247 lab=ph1}
C {lab_pin.sym} 2780 1820 0 0 {name=l248 lab=q1}
C {lab_pin.sym} 2820 1850 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 2820 1820 0 0 {name=l250 lab=vss}
T {drives the wire and the gating NAND of lo_drv} 2840 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M62 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l251 lab=ph1}
C {lab_pin.sym} -20 2080 0 0 {name=l252 lab=q1}
C {lab_pin.sym} 20 2050 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l254 lab=vdd}
T {drives the wire and the gating NAND of lo_drv} 40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2080 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 400 2050 0 0 {name=l255 lab=ph1}
C {lab_pin.sym} 400 2110 0 0 {name=l256 lab=vss}
T {wire to lo_drv} 440 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 0 {name=l257 lab=p2}
C {lab_pin.sym} 780 2080 0 0 {name=l258 lab=y1}
C {lab_pin.sym} 820 2110 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 820 2080 0 0 {name=l260 lab=vss}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 840 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=l261 lab=p2}
C {lab_pin.sym} 1180 2080 0 0 {name=l262 lab=y2b}
C {lab_pin.sym} 1220 2110 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1220 2080 0 0 {name=l264 lab=vss}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 1240 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2080 0 0 {name=M65 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2110 0 0 {name=l265 lab=p2}
C {lab_pin.sym} 1580 2080 0 0 {name=l266 lab=y1}
C {lab_pin.sym} 1620 2050 0 0 {name=l267 lab=pm2}
C {lab_pin.sym} 1620 2080 0 0 {name=l268 lab=vdd}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 1640 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2080 0 0 {name=M66 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2110 0 0 {name=l269 lab=pm2}
C {lab_pin.sym} 1980 2080 0 0 {name=l270 lab=y2b}
C {lab_pin.sym} 2020 2050 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 2020 2080 0 0 {name=l272 lab=vdd}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 2040 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2080 0 0 {name=M67 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2050 0 0 {name=l273 lab=q2}
C {lab_pin.sym} 2380 2080 0 0 {name=l274 lab=p2}
C {lab_pin.sym} 2420 2110 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 2420 2080 0 0 {name=l276 lab=vss}
T {output buffer, fanout 2.5} 2440 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2080 0 0 {name=M68 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2110 0 0 {name=l277 lab=q2}
C {lab_pin.sym} 2780 2080 0 0 {name=l278 lab=p2}
C {lab_pin.sym} 2820 2050 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 2820 2080 0 0 {name=l280 lab=vdd}
T {output buffer, fanout 2.5} 2840 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M69 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l281 lab=ph2}
C {lab_pin.sym} -20 2340 0 0 {name=l282 lab=q2}
C {lab_pin.sym} 20 2370 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 20 2340 0 0 {name=l284 lab=vss}
T {drives the wire and the gating NAND of lo_drv} 40 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2340 0 0 {name=M70 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l285 lab=ph2}
C {lab_pin.sym} 380 2340 0 0 {name=l286 lab=q2}
C {lab_pin.sym} 420 2310 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 420 2340 0 0 {name=l288 lab=vdd}
T {drives the wire and the gating NAND of lo_drv} 440 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2340 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 800 2310 0 0 {name=l289 lab=ph2}
C {lab_pin.sym} 800 2370 0 0 {name=l290 lab=vss}
T {wire to lo_drv} 840 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 0 {name=l291 lab=p3}
C {lab_pin.sym} 1180 2340 0 0 {name=l292 lab=y2}
C {lab_pin.sym} 1220 2370 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1220 2340 0 0 {name=l294 lab=vss}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 1240 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 0 {name=l295 lab=p3}
C {lab_pin.sym} 1580 2340 0 0 {name=l296 lab=y1}
C {lab_pin.sym} 1620 2370 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1620 2340 0 0 {name=l298 lab=vss}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 1640 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2340 0 0 {name=M73 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l299 lab=p3}
C {lab_pin.sym} 1980 2340 0 0 {name=l300 lab=y2}
C {lab_pin.sym} 2020 2310 0 0 {name=l301 lab=pm3}
C {lab_pin.sym} 2020 2340 0 0 {name=l302 lab=vdd}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 2040 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2340 0 0 {name=M74 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l303 lab=pm3}
C {lab_pin.sym} 2380 2340 0 0 {name=l304 lab=y1}
C {lab_pin.sym} 2420 2310 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 2420 2340 0 0 {name=l306 lab=vdd}
T {starts on the late latch edge and ends on the early one, small to load the latch lightly} 2440 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2340 0 0 {name=M75 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2310 0 0 {name=l307 lab=q3}
C {lab_pin.sym} 2780 2340 0 0 {name=l308 lab=p3}
C {lab_pin.sym} 2820 2370 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 2820 2340 0 0 {name=l310 lab=vss}
T {output buffer, fanout 2.5} 2840 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M76 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l311 lab=q3}
C {lab_pin.sym} -20 2600 0 0 {name=l312 lab=p3}
C {lab_pin.sym} 20 2570 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 20 2600 0 0 {name=l314 lab=vdd}
T {output buffer, fanout 2.5} 40 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=M77 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l315 lab=ph3}
C {lab_pin.sym} 380 2600 0 0 {name=l316 lab=q3}
C {lab_pin.sym} 420 2630 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 420 2600 0 0 {name=l318 lab=vss}
T {drives the wire and the gating NAND of lo_drv} 440 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=M78 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2630 0 0 {name=l319 lab=ph3}
C {lab_pin.sym} 780 2600 0 0 {name=l320 lab=q3}
C {lab_pin.sym} 820 2570 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 820 2600 0 0 {name=l322 lab=vdd}
T {drives the wire and the gating NAND of lo_drv} 840 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2600 0 0 {name=C6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 0 {name=l323 lab=ph3}
C {lab_pin.sym} 1200 2630 0 0 {name=l324 lab=vss}
T {wire to lo_drv} 1240 2550 0 0 0.2 0.2 {}
