v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 340 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 400 0 0 {name=p2 lab=inn}
C {opin.sym} 2400 360 0 0 {name=p3 lab=outp}
C {opin.sym} 2400 280 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 100 0 0 {name=p5 lab=cmc}
C {ipin.sym} 0 640 0 0 {name=p6 lab=ib}
C {iopin.sym} 0 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 780 0 1 {name=p8 lab=vss}
N 0 0 2200 0 {lab=vdd}
N 0 780 2200 780 {lab=vss}
N 0 400 80 400 {lab=inn}
C {lab_pin.sym} 80 400 0 1 {name=l1 sig_type=std_logic lab=inn}
N 2320 360 2400 360 {lab=outp}
C {lab_pin.sym} 2320 360 0 0 {name=l2 sig_type=std_logic lab=outp}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 640 0 0 {name=MB1 l=0.5u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {copy of the tia diode, 50 uA} 240 600 0 1 0.2 0.2 {}
N 0 640 260 640 {lab=ib}
N 300 640 300 670 {lab=vss}
N 300 670 300 780 {lab=vss}
N 300 260 300 610 {lab=pb}

C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 1 {name=MB2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos diode for the tail} 260 160 0 1 0.2 0.2 {}
N 300 170 300 0 {lab=vdd}
N 300 170 300 200 {lab=vdd}
N 300 230 300 260 {lab=pb}
N 300 260 340 260 {lab=pb}
N 340 260 340 200 {lab=pb}
N 340 200 1360 200 {lab=pb}
C {lab_wire.sym} 500 200 0 0 {name=l3 sig_type=std_logic lab=pb}

C {sg13g2_pr/sg13_lv_pmos.sym} 1380 200 0 0 {name=MT l=0.5u w=10u ng=2 m=36 model=sg13_lv_pmos spiceprefix=X}
T {tail 1.8 mA, sized for the input noise at 85 C} 1510 180 0 0 0.2 0.2 {}
N 1400 170 1400 0 {lab=vdd}
N 1400 170 1400 200 {lab=vdd}
N 1400 230 1400 270 {lab=tail}
N 1220 270 1400 270 {lab=tail}
N 1400 270 1580 270 {lab=tail}
N 1220 270 1220 310 {lab=tail}
N 1580 270 1580 310 {lab=tail}
C {lab_wire.sym} 1320 270 0 0 {name=l4 sig_type=std_logic lab=tail}

C {sg13g2_pr/sg13_lv_nmos.sym} 1240 640 0 1 {name=M3A l=0.3u w=5u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
T {load, same l as m5a for the 15:31 ratio} 1180 700 0 1 0.2 0.2 {}
N 1220 640 1220 670 {lab=vss}
N 1220 670 1220 780 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 340 0 0 {name=M1A l=0.3u w=10u ng=2 m=48 model=sg13_lv_pmos spiceprefix=X}
T {wide for low vsg at 0.3 V inputs, gm/id 13} 1160 300 0 1 0.2 0.2 {}
N 1220 340 1400 340 {lab=vdd}
N 1400 340 1580 340 {lab=vdd}
C {lab_pin.sym} 1400 340 3 0 {name=l5 sig_type=std_logic lab=vdd}
N 0 340 1180 340 {lab=inp}
N 1220 370 1220 430 {lab=x1}
N 1220 430 1220 520 {lab=x1}
N 1220 520 1220 570 {lab=x1}
N 1220 570 1220 610 {lab=x1}
C {lab_wire.sym} 1220 480 3 0 {name=l6 sig_type=std_logic lab=x1}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 340 0 1 {name=M1B l=0.3u w=10u ng=2 m=48 model=sg13_lv_pmos spiceprefix=X}
T {pair} 1680 300 0 0 0.2 0.2 {}
N 1620 340 1700 340 {lab=inn}
C {lab_pin.sym} 1700 340 0 1 {name=l8 sig_type=std_logic lab=inn}
N 1580 370 1580 430 {lab=x2}
N 1580 430 1580 520 {lab=x2}
N 1580 520 1580 570 {lab=x2}
N 1580 570 1580 610 {lab=x2}
C {lab_wire.sym} 1580 480 3 0 {name=l9 sig_type=std_logic lab=x2}

C {sg13g2_pr/sg13_lv_nmos.sym} 1560 640 0 0 {name=M3B l=0.3u w=5u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
T {load} 1640 700 0 0 0.2 0.2 {}
N 1580 640 1580 670 {lab=vss}
N 1580 670 1580 780 {lab=vss}
N 1260 640 1400 640 {lab=xc}
N 1400 640 1540 640 {lab=xc}
N 1400 570 1400 640 {lab=xc}
C {lab_wire.sym} 1400 610 3 0 {name=l10 sig_type=std_logic lab=xc}

C {sg13g2_pr/rppd.sym} 1300 570 3 1 {name=R1A w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {41k, loads are diodes for common mode only} 1250 500 0 0 0.2 0.2 {}
N 1220 570 1270 570 {lab=x1}
N 1330 570 1400 570 {lab=xc}

C {sg13g2_pr/rppd.sym} 1500 570 1 0 {name=R1B w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {41k} 1490 530 0 0 0.2 0.2 {}
N 1580 570 1530 570 {lab=x2}
N 1470 570 1400 570 {lab=xc}

C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 1 {name=M5A l=0.3u w=5u ng=1 m=31 model=sg13_lv_nmos spiceprefix=X}
T {1.9 mA, 31/15 of m3a} 660 560 0 1 0.2 0.2 {}
N 1220 520 740 520 {lab=x1}
N 700 520 700 550 {lab=vss}
N 700 550 700 780 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 2080 520 0 0 {name=M5B l=0.3u w=5u ng=1 m=31 model=sg13_lv_nmos spiceprefix=X}
T {second stage} 2140 560 0 0 0.2 0.2 {}
N 1580 520 2060 520 {lab=x2}
N 2100 520 2100 550 {lab=vss}
N 2100 550 2100 780 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 680 100 0 0 {name=M6A l=0.2u w=4u ng=2 m=37 model=sg13_lv_pmos spiceprefix=X}
T {37 times the cmfb diode, 2.4 mA, so the outputs
can drive the miller caps under the blocker} 780 60 0 0 0.2 0.2 {}
N 0 100 660 100 {lab=cmc}
N 700 70 700 0 {lab=vdd}
N 700 70 700 100 {lab=vdd}
N 700 130 700 300 {lab=outp}
N 700 300 700 430 {lab=outp}
N 700 430 700 490 {lab=outp}
N 700 300 600 300 {lab=outp}
C {lab_pin.sym} 600 300 0 0 {name=l11 sig_type=std_logic lab=outp}

C {sg13g2_pr/sg13_lv_pmos.sym} 2120 100 0 1 {name=M6B l=0.2u w=4u ng=2 m=37 model=sg13_lv_pmos spiceprefix=X}
T {can pull the outputs down from vdd without m1} 2020 60 0 1 0.2 0.2 {}
N 2140 100 2220 100 {lab=cmc}
C {lab_pin.sym} 2220 100 0 1 {name=l12 sig_type=std_logic lab=cmc}
N 2100 70 2100 0 {lab=vdd}
N 2100 70 2100 100 {lab=vdd}
N 2100 130 2100 280 {lab=outn}
N 2100 280 2100 430 {lab=outn}
N 2100 430 2100 490 {lab=outn}
N 2100 280 2400 280 {lab=outn}

C {sg13g2_pr/rppd.sym} 1100 430 1 0 {name=RZA w=3e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {153 ohm, zero near 200 MHz trims the loop q} 972 392 0 0 0.2 0.2 {}
N 1220 430 1130 430 {lab=x1}
N 1070 430 990 430 {lab=za}
C {lab_wire.sym} 1030 430 0 0 {name=l13 sig_type=std_logic lab=za}

C {sg13g2_pr/rppd.sym} 1700 430 3 1 {name=RZB w=3e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {nulling resistor} 1660 380 0 0 0.2 0.2 {}
N 1580 430 1670 430 {lab=x2}
N 1730 430 1810 430 {lab=zb}
C {lab_wire.sym} 1770 430 0 0 {name=l14 sig_type=std_logic lab=zb}

C {sg13g2_pr/cap_cmim.sym} 960 430 1 0 {name=CCA model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {5.0 pF miller, ugf with m1 sets f0} 730 455 0 0 0.2 0.2 {}
N 930 430 700 430 {lab=outp}

C {sg13g2_pr/cap_cmim.sym} 1840 430 3 1 {name=CCB model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {miller} 1885 390 0 0 0.2 0.2 {}
N 1870 430 2100 430 {lab=outn}
