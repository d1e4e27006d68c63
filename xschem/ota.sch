v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=outp}
C {opin.sym} -200 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=cmc}
C {ipin.sym} -200 200 0 0 {name=p6 lab=ib}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MB1 l=0.5u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=pb}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {copy of the tia diode, 50 uA} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MB2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 620 70 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=vdd}
T {pmos diode for the tail} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MT l=0.5u w=10u ng=2 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 1020 70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=vdd}
T {tail 600 uA} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M3A l=0.3u w=5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l13 lab=x1}
C {lab_pin.sym} 1380 100 0 0 {name=l14 lab=xc}
C {lab_pin.sym} 1420 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l16 lab=vss}
T {load, same l as m5a for the 1:5 ratio} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M1A l=0.3u w=10u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l17 lab=x1}
C {lab_pin.sym} 180 400 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 220 370 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 220 400 0 1 {name=l20 lab=vdd}
T {wide for low vsg at 0.3 V inputs, gm/id 13} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M1B l=0.3u w=10u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l21 lab=x2}
C {lab_pin.sym} 580 400 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 620 370 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 620 400 0 1 {name=l24 lab=vdd}
T {pair} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M3B l=0.3u w=5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l25 lab=x2}
C {lab_pin.sym} 980 400 0 0 {name=l26 lab=xc}
C {lab_pin.sym} 1020 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l28 lab=vss}
T {load} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=R1A w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 1400 430 0 0 {name=l30 lab=xc}
T {41k, loads are diodes for common mode only} 1340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=R1B w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 0 {name=l31 lab=x2}
C {lab_pin.sym} 200 730 0 0 {name=l32 lab=xc}
T {41k} 140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M5A l=0.3u w=5u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 580 700 0 0 {name=l34 lab=x1}
C {lab_pin.sym} 620 730 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l36 lab=vss}
T {1.6 mA, five times m3a} 540 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M5B l=0.3u w=5u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 980 700 0 0 {name=l38 lab=x2}
C {lab_pin.sym} 1020 730 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 700 0 1 {name=l40 lab=vss}
T {second stage} 940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=M6A l=0.2u w=4u ng=2 m=30 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1380 700 0 0 {name=l42 lab=cmc}
C {lab_pin.sym} 1420 670 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 700 0 1 {name=l44 lab=vdd}
T {30 times the cmfb diode, 1.95 mA} 1340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M6B l=0.2u w=4u ng=2 m=30 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 180 1000 0 0 {name=l46 lab=cmc}
C {lab_pin.sym} 220 970 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 220 1000 0 1 {name=l48 lab=vdd}
T {can pull the outputs down from vdd without m1} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RZA w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l49 lab=x1}
C {lab_pin.sym} 600 1030 0 0 {name=l50 lab=za}
T {460 ohm, zero near 200 MHz trims the loop q} 540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RZB w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l51 lab=x2}
C {lab_pin.sym} 1000 1030 0 0 {name=l52 lab=zb}
T {nulling resistor} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=CCA model=cap_cmim w=33.5e-6 l=33.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l53 lab=za}
C {lab_pin.sym} 1400 1030 0 0 {name=l54 lab=outp}
T {1.7 pF miller, ugf with m1 sets f0} 1340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=CCB model=cap_cmim w=33.5e-6 l=33.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l55 lab=zb}
C {lab_pin.sym} 200 1330 0 0 {name=l56 lab=outn}
T {miller} 140 1350 0 0 0.2 0.2 {}
