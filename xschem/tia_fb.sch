v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -80 -160 0 1 {name=p1 lab=inp}
C {iopin.sym} -80 120 0 1 {name=p2 lab=inn}
C {iopin.sym} 580 -40 0 0 {name=p3 lab=outp}
C {iopin.sym} 580 240 0 0 {name=p4 lab=outn}
C {iopin.sym} -80 360 0 1 {name=p5 lab=vss}
T {resistor bodies on vss} -60 350 0 0 0.2 0.2 {}
N -80 -160 100 -160 {lab=inp}
N 100 -160 460 -160 {lab=inp}
N 100 -160 100 -130 {lab=inp}
N 460 -160 460 -130 {lab=inp}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=RFA w=4e-6 l=12.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {r_f 800 ohm, 4 um wide for matching} 80 -135 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 -100 0 0 {name=CFA model=cap_cmim w=50.7e-6 l=50.7e-6 m=1 spiceprefix=X}
T {c_f 3.9 pF, sets q near 0.75} 440 -135 0 1 0.2 0.2 {}
N 100 -70 100 -40 {lab=outp}
N 460 -70 460 -40 {lab=outp}
N 100 -40 460 -40 {lab=outp}
N 460 -40 580 -40 {lab=outp}
N -80 120 100 120 {lab=inn}
N 100 120 460 120 {lab=inn}
N 100 120 100 150 {lab=inn}
N 460 120 460 150 {lab=inn}
C {sg13g2_pr/rppd.sym} 100 180 0 0 {name=RFB w=4e-6 l=12.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {r_f} 80 145 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 180 0 0 {name=CFB model=cap_cmim w=50.7e-6 l=50.7e-6 m=1 spiceprefix=X}
T {c_f} 440 145 0 1 0.2 0.2 {}
N 100 210 100 240 {lab=outn}
N 460 210 460 240 {lab=outn}
N 100 240 460 240 {lab=outn}
N 460 240 580 240 {lab=outn}
