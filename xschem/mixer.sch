v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=rf}
C {ipin.sym} -200 40 0 0 {name=p2 lab=lo0}
C {ipin.sym} -200 80 0 0 {name=p3 lab=lo1}
C {ipin.sym} -200 120 0 0 {name=p4 lab=lo2}
C {ipin.sym} -200 160 0 0 {name=p5 lab=lo3}
C {iopin.sym} -200 200 0 0 {name=p6 lab=bb_ip}
C {iopin.sym} -200 240 0 0 {name=p7 lab=bb_qp}
C {iopin.sym} -200 280 0 0 {name=p8 lab=bb_in}
C {iopin.sym} -200 320 0 0 {name=p9 lab=bb_qn}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CC model=cap_cmim w=41e-6 l=41e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=rf}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=sw}
T {10 pF, 16 ohm at 1 GHz, keeps the lnta dc off the baseband} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MS0 l=0.13u w=10u ng=4 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l3 lab=bb_ip}
C {lab_pin.sym} 580 100 0 0 {name=l4 lab=lo0}
C {lab_pin.sym} 620 130 0 1 {name=l5 lab=sw}
C {lab_pin.sym} 620 100 0 1 {name=l6 lab=vss}
T {200 um, 13 ohm at ss_cold, gate 1.08 V, channel 0.3 V} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MS1 l=0.13u w=10u ng=4 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l7 lab=bb_qp}
C {lab_pin.sym} 980 100 0 0 {name=l8 lab=lo1}
C {lab_pin.sym} 1020 130 0 1 {name=l9 lab=sw}
C {lab_pin.sym} 1020 100 0 1 {name=l10 lab=vss}
T {same as ms0} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MS2 l=0.13u w=10u ng=4 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l11 lab=bb_in}
C {lab_pin.sym} 1380 100 0 0 {name=l12 lab=lo2}
C {lab_pin.sym} 1420 130 0 1 {name=l13 lab=sw}
C {lab_pin.sym} 1420 100 0 1 {name=l14 lab=vss}
T {same as ms0} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MS3 l=0.13u w=10u ng=4 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l15 lab=bb_qn}
C {lab_pin.sym} 180 400 0 0 {name=l16 lab=lo3}
C {lab_pin.sym} 220 430 0 1 {name=l17 lab=sw}
C {lab_pin.sym} 220 400 0 1 {name=l18 lab=vss}
T {same as ms0} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CB0 model=cap_cmim w=57.5e-6 l=57.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l19 lab=bb_ip}
C {lab_pin.sym} 600 430 0 0 {name=l20 lab=vss}
T {c_bb 20 pF to vss, holds the charge of its own quarter period} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CB1 model=cap_cmim w=57.5e-6 l=57.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l21 lab=bb_qp}
C {lab_pin.sym} 1000 430 0 0 {name=l22 lab=vss}
T {c_bb, with the tia input sets f0 near 45 MHz} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=CB2 model=cap_cmim w=57.5e-6 l=57.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l23 lab=bb_in}
C {lab_pin.sym} 1400 430 0 0 {name=l24 lab=vss}
T {c_bb} 1340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 700 0 0 {name=CB3 model=cap_cmim w=57.5e-6 l=57.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l25 lab=bb_qn}
C {lab_pin.sym} 200 730 0 0 {name=l26 lab=vss}
T {c_bb} 140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 700 0 0 {name=CW0 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l27 lab=rf}
C {lab_pin.sym} 600 730 0 0 {name=l28 lab=vss}
T {rf wire from the lnta} 540 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l29 lab=sw}
C {lab_pin.sym} 1000 730 0 0 {name=l30 lab=vss}
T {common switch node} 940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 700 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l31 lab=bb_ip}
C {lab_pin.sym} 1400 730 0 0 {name=l32 lab=vss}
T {baseband wire to the tia} 1340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l33 lab=bb_qp}
C {lab_pin.sym} 200 1030 0 0 {name=l34 lab=vss}
T {baseband wire to the tia} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l35 lab=bb_in}
C {lab_pin.sym} 600 1030 0 0 {name=l36 lab=vss}
T {baseband wire to the tia} 540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l37 lab=bb_qn}
C {lab_pin.sym} 1000 1030 0 0 {name=l38 lab=vss}
T {baseband wire to the tia} 940 1050 0 0 0.2 0.2 {}
