v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RFA w=4e-6 l=12.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=outp}
T {r_f 800 ohm, 4 um wide for matching} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RFB w=4e-6 l=12.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 600 130 0 0 {name=l4 lab=outn}
T {r_f} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=CFA model=cap_cmim w=50.7e-6 l=50.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 1000 130 0 0 {name=l6 lab=outp}
T {c_f 3.9 pF, sets q near 0.75} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CFB model=cap_cmim w=50.7e-6 l=50.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 1400 130 0 0 {name=l8 lab=outn}
T {c_f} 1340 150 0 0 0.2 0.2 {}
