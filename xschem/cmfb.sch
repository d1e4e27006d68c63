v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 200 0 0 {name=p1 lab=outp}
C {ipin.sym} 0 520 0 0 {name=p2 lab=outn}
C {ipin.sym} 0 700 0 0 {name=p3 lab=vcm}
C {opin.sym} 1500 220 0 0 {name=p4 lab=cmc}
C {ipin.sym} 0 620 0 0 {name=p5 lab=ib}
C {iopin.sym} 0 0 0 1 {name=p6 lab=vdd}
C {iopin.sym} 0 820 0 1 {name=p7 lab=vss}
N 0 0 1300 0 {lab=vdd}
N 0 820 1300 820 {lab=vss}

C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=RSA w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20k sense, 40k across the outputs} 270 250 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 460 2 1 {name=RSB w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sense} 270 440 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=CSA model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {100 fF bypass, cancels the sense pole} 540 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 460 2 1 {name=CSB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {bypass} 620 440 0 0 0.2 0.2 {}
N 0 200 300 200 {lab=outp}
N 300 200 520 200 {lab=outp}
N 300 200 300 230 {lab=outp}
N 520 200 520 230 {lab=outp}
N 300 290 300 360 {lab=vs}
N 300 430 300 360 {lab=vs}
N 520 290 520 360 {lab=vs}
N 520 430 520 360 {lab=vs}
N 300 360 520 360 {lab=vs}
N 520 360 880 360 {lab=vs}
C {lab_wire.sym} 700 360 0 0 {name=l1 sig_type=std_logic lab=vs}
N 0 520 300 520 {lab=outn}
N 300 520 520 520 {lab=outn}
N 300 490 300 520 {lab=outn}
N 520 490 520 520 {lab=outn}

C {sg13g2_pr/sg13_lv_nmos.sym} 1030 620 0 0 {name=MT l=0.5u w=5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
T {about 135 uA, half of it times 30 feeds m6} 990 580 0 1 0.2 0.2 {}
N 0 620 1010 620 {lab=ib}
N 1050 620 1050 650 {lab=vss}
N 1050 650 1050 820 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MC1 l=0.3u w=10u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion, low vgs for the vdd/2 inputs} 860 320 0 1 0.2 0.2 {}
C {lab_pin.sym} 920 360 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 1 {name=MC2 l=0.3u w=10u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
T {vcm side drives the diode} 1240 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 360 0 0 {name=l3 sig_type=std_logic lab=vss}
N 920 390 920 420 {lab=tc}
N 1180 390 1180 420 {lab=tc}
N 920 420 1050 420 {lab=tc}
N 1050 420 1180 420 {lab=tc}
N 1050 420 1050 590 {lab=tc}
C {lab_wire.sym} 1050 520 3 0 {name=l4 sig_type=std_logic lab=tc}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 1 {name=MD l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit of m6 in the ota} 1240 80 0 0 0.2 0.2 {}
N 1180 90 1180 0 {lab=vdd}
N 1180 90 1180 120 {lab=vdd}
N 1220 120 1220 220 {lab=cmc}
N 1180 220 1220 220 {lab=cmc}
N 1180 150 1180 220 {lab=cmc}
N 1180 220 1180 330 {lab=cmc}
N 1220 220 1500 220 {lab=cmc}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=MD2 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the drain of mc1 to mc2} 860 80 0 1 0.2 0.2 {}
N 920 90 920 0 {lab=vdd}
N 920 90 920 120 {lab=vdd}
N 880 120 880 220 {lab=dd}
N 880 220 920 220 {lab=dd}
N 920 150 920 220 {lab=dd}
N 920 220 920 330 {lab=dd}
C {lab_wire.sym} 920 280 3 0 {name=l5 sig_type=std_logic lab=dd}

C {sg13g2_pr/cap_cmim.sym} 200 760 0 0 {name=CV model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {2 pF, keeps mc2 from dragging the 10k vcm net along} 320 750 0 0 0.2 0.2 {}
N 0 700 200 700 {lab=vcm}
N 200 700 200 730 {lab=vcm}
N 200 790 200 820 {lab=vss}
N 200 700 1300 700 {lab=vcm}
N 1300 700 1300 360 {lab=vcm}
N 1300 360 1220 360 {lab=vcm}
