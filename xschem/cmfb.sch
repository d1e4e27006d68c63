v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vcm}
C {opin.sym} -200 120 0 0 {name=p4 lab=cmc}
C {ipin.sym} -200 160 0 0 {name=p5 lab=ib}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RSA w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=vs}
T {20k sense, 40k across the outputs} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RSB w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 600 130 0 0 {name=l4 lab=vs}
T {sense} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=CSA model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 1000 130 0 0 {name=l6 lab=vs}
T {100 fF bypass, cancels the sense pole} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CSB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 1400 130 0 0 {name=l8 lab=vs}
T {bypass} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MT l=0.5u w=5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l9 lab=tc}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 220 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l12 lab=vss}
T {about 135 uA, half of it times 30 feeds m6} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MC1 l=0.3u w=10u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l13 lab=dd}
C {lab_pin.sym} 580 400 0 0 {name=l14 lab=vs}
C {lab_pin.sym} 620 430 0 1 {name=l15 lab=tc}
C {lab_pin.sym} 620 400 0 1 {name=l16 lab=vss}
T {weak inversion, low vgs for the vdd/2 inputs} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MC2 l=0.3u w=10u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l17 lab=cmc}
C {lab_pin.sym} 980 400 0 0 {name=l18 lab=vcm}
C {lab_pin.sym} 1020 430 0 1 {name=l19 lab=tc}
C {lab_pin.sym} 1020 400 0 1 {name=l20 lab=vss}
T {vcm side drives the diode} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MD l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l21 lab=cmc}
C {lab_pin.sym} 1380 400 0 0 {name=l22 lab=cmc}
C {lab_pin.sym} 1420 370 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1420 400 0 1 {name=l24 lab=vdd}
T {unit of m6 in the ota} 1340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MD2 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l25 lab=dd}
C {lab_pin.sym} 180 700 0 0 {name=l26 lab=dd}
C {lab_pin.sym} 220 670 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 700 0 1 {name=l28 lab=vdd}
T {matches the drain of mc1 to mc2} 140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CV model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 600 730 0 0 {name=l30 lab=vss}
T {2 pF, keeps mc2 from dragging the 10k vcm net along} 540 750 0 0 0.2 0.2 {}
