v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 1100 0 0 {name=p1 lab=rf}
C {ipin.sym} -200 0 0 0 {name=p2 lab=lo0}
C {ipin.sym} -200 320 0 0 {name=p3 lab=lo1}
C {ipin.sym} -200 640 0 0 {name=p4 lab=lo2}
C {ipin.sym} -200 960 0 0 {name=p5 lab=lo3}
C {iopin.sym} 1000 -60 0 0 {name=p6 lab=bb_ip}
C {iopin.sym} 1000 260 0 0 {name=p7 lab=bb_qp}
C {iopin.sym} 1000 580 0 0 {name=p8 lab=bb_in}
C {iopin.sym} 1000 900 0 0 {name=p9 lab=bb_qn}
C {iopin.sym} -200 1220 0 1 {name=p10 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 200 1100 3 0 {name=CC model=cap_cmim w=41e-6 l=41e-6 m=4 spiceprefix=X}
T {10 pF, 16 ohm at 1 GHz, keeps the lnta dc off the baseband} -180 1030 0 0 0.2 0.2 {}
N -200 1100 60 1100 {lab=rf}
N 60 1100 170 1100 {lab=rf}
N 60 1100 60 1130 {lab=rf}
C {sg13g2_pr/cap_cpara.sym} 60 1160 0 0 {name=CW0 model=cparasitic C=50f spiceprefix=X}
T {rf wire from the lnta} -180 1150 0 0 0.2 0.2 {}
N 60 1190 60 1220 {lab=vss}
N -200 1220 60 1220 {lab=vss}
N 60 1220 300 1220 {lab=vss}
N 300 1220 520 1220 {lab=vss}

N 230 1100 300 1100 {lab=sw}
C {lab_wire.sym} 270 1100 0 0 {name=l1 sig_type=std_logic lab=sw}
N 300 60 300 380 {lab=sw}
N 300 380 300 700 {lab=sw}
N 300 700 300 1020 {lab=sw}
N 300 1020 300 1100 {lab=sw}
N 300 1100 300 1130 {lab=sw}
C {sg13g2_pr/cap_cpara.sym} 300 1160 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
T {common switch node} 390 1150 0 0 0.2 0.2 {}
N 300 1190 300 1220 {lab=vss}

N -200 0 400 0 {lab=lo0}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MS0 l=0.13u w=10u ng=4 m=20 model=sg13_lv_nmos spiceprefix=X}
T {200 um, 13 ohm at ss_cold, gate 1.08 V, channel 0.3 V} 460 -100 0 0 0.2 0.2 {}
N 440 30 440 60 {lab=sw}
N 300 60 440 60 {lab=sw}
N 440 -30 440 -60 {lab=bb_ip}
N 440 -60 640 -60 {lab=bb_ip}
N 640 -60 820 -60 {lab=bb_ip}
N 820 -60 1000 -60 {lab=bb_ip}
N 640 -60 640 -30 {lab=bb_ip}
N 820 -60 820 -30 {lab=bb_ip}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CB0 model=cap_cmim w=57.5e-6 l=57.5e-6 m=4 spiceprefix=X}
T {c_bb 20 pF to vss, holds the charge of its own quarter period} 560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 0 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
T {baseband wire to the tia} 560 130 0 0 0.2 0.2 {}
N 440 0 520 0 {lab=vss}
N 520 0 520 100 {lab=vss}
N 640 30 640 100 {lab=vss}
N 820 30 820 100 {lab=vss}
N 520 100 640 100 {lab=vss}
N 640 100 820 100 {lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l2 sig_type=std_logic lab=vss}

N -200 320 400 320 {lab=lo1}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=MS1 l=0.13u w=10u ng=4 m=20 model=sg13_lv_nmos spiceprefix=X}
T {same as ms0} 460 220 0 0 0.2 0.2 {}
N 440 350 440 380 {lab=sw}
N 300 380 440 380 {lab=sw}
N 440 290 440 260 {lab=bb_qp}
N 440 260 640 260 {lab=bb_qp}
N 640 260 820 260 {lab=bb_qp}
N 820 260 1000 260 {lab=bb_qp}
N 640 260 640 290 {lab=bb_qp}
N 820 260 820 290 {lab=bb_qp}
C {sg13g2_pr/cap_cmim.sym} 640 320 0 0 {name=CB1 model=cap_cmim w=57.5e-6 l=57.5e-6 m=4 spiceprefix=X}
T {c_bb, with the tia input sets f0 near 45 MHz} 560 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 320 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
T {baseband wire to the tia} 560 450 0 0 0.2 0.2 {}
N 440 320 520 320 {lab=vss}
N 520 320 520 420 {lab=vss}
N 640 350 640 420 {lab=vss}
N 820 350 820 420 {lab=vss}
N 520 420 640 420 {lab=vss}
N 640 420 820 420 {lab=vss}
C {lab_pin.sym} 820 420 0 1 {name=l3 sig_type=std_logic lab=vss}

N -200 640 400 640 {lab=lo2}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MS2 l=0.13u w=10u ng=4 m=20 model=sg13_lv_nmos spiceprefix=X}
T {same as ms0} 460 540 0 0 0.2 0.2 {}
N 440 670 440 700 {lab=sw}
N 300 700 440 700 {lab=sw}
N 440 610 440 580 {lab=bb_in}
N 440 580 640 580 {lab=bb_in}
N 640 580 820 580 {lab=bb_in}
N 820 580 1000 580 {lab=bb_in}
N 640 580 640 610 {lab=bb_in}
N 820 580 820 610 {lab=bb_in}
C {sg13g2_pr/cap_cmim.sym} 640 640 0 0 {name=CB2 model=cap_cmim w=57.5e-6 l=57.5e-6 m=4 spiceprefix=X}
T {c_bb} 560 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 640 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
T {baseband wire to the tia} 560 770 0 0 0.2 0.2 {}
N 440 640 520 640 {lab=vss}
N 520 640 520 740 {lab=vss}
N 640 670 640 740 {lab=vss}
N 820 670 820 740 {lab=vss}
N 520 740 640 740 {lab=vss}
N 640 740 820 740 {lab=vss}
C {lab_pin.sym} 820 740 0 1 {name=l4 sig_type=std_logic lab=vss}

N -200 960 400 960 {lab=lo3}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 960 0 0 {name=MS3 l=0.13u w=10u ng=4 m=20 model=sg13_lv_nmos spiceprefix=X}
T {same as ms0} 460 860 0 0 0.2 0.2 {}
N 440 990 440 1020 {lab=sw}
N 300 1020 440 1020 {lab=sw}
N 440 930 440 900 {lab=bb_qn}
N 440 900 640 900 {lab=bb_qn}
N 640 900 820 900 {lab=bb_qn}
N 820 900 1000 900 {lab=bb_qn}
N 640 900 640 930 {lab=bb_qn}
N 820 900 820 930 {lab=bb_qn}
C {sg13g2_pr/cap_cmim.sym} 640 960 0 0 {name=CB3 model=cap_cmim w=57.5e-6 l=57.5e-6 m=4 spiceprefix=X}
T {c_bb} 560 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 960 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
T {baseband wire to the tia} 560 1090 0 0 0.2 0.2 {}
N 440 960 520 960 {lab=vss}
N 520 960 520 1060 {lab=vss}
N 640 990 640 1060 {lab=vss}
N 820 990 820 1060 {lab=vss}
N 520 1060 640 1060 {lab=vss}
N 640 1060 820 1060 {lab=vss}
N 520 1060 520 1220 {lab=vss}
