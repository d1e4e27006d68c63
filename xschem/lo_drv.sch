v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static enable logic,
minimum useful size} -120 -835 0 0 0.2 0.2 {}
T {enable, fans out to
four gating NANDs} 580 -835 0 0 0.2 0.2 {}
N -500 -960 560 -960 {lab=vdd}
N -500 -440 560 -440 {lab=vss}
N -500 -700 -220 -700 {lab=tst}
N -220 -890 -220 -510 {lab=tst}
N -180 -960 -180 -920 {lab=vdd}
N -180 -920 -180 -890 {lab=vdd}
N -180 -860 -180 -540 {lab=tstb}
N -180 -510 -180 -480 {lab=vss}
N -180 -480 -180 -440 {lab=vss}
N -180 -700 60 -700 {lab=tstb}
N 60 -890 60 -510 {lab=tstb}
N 60 -510 180 -510 {lab=tstb}
N -500 -1000 180 -1000 {lab=lo_en}
N 180 -1000 180 -890 {lab=lo_en}
N 180 -890 180 -610 {lab=lo_en}
N 100 -960 100 -920 {lab=vdd}
N 100 -920 100 -890 {lab=vdd}
N 100 -860 100 -830 {lab=enb}
N 100 -830 220 -830 {lab=enb}
N 220 -960 220 -920 {lab=vdd}
N 220 -920 220 -890 {lab=vdd}
N 220 -860 220 -640 {lab=enb}
N 220 -610 280 -610 {lab=vss}
N 220 -580 220 -540 {lab=enm}
N 220 -510 220 -480 {lab=vss}
N 220 -480 220 -440 {lab=vss}
N 220 -750 460 -750 {lab=enb}
N 460 -890 460 -510 {lab=enb}
N 500 -960 500 -920 {lab=vdd}
N 500 -920 500 -890 {lab=vdd}
N 500 -860 500 -540 {lab=en}
N 500 -510 500 -480 {lab=vss}
N 500 -480 500 -440 {lab=vss}
N 500 -700 700 -700 {lab=en}
N 700 -700 700 720 {lab=en}
N 700 -180 920 -180 {lab=en}
N 700 120 920 120 {lab=en}
N 700 420 920 420 {lab=en}
N 700 720 920 720 {lab=en}
N -500 -220 920 -220 {lab=ph0}
N -500 80 920 80 {lab=ph1}
N -500 380 920 380 {lab=ph2}
N -500 680 920 680 {lab=ph3}
N 1080 -220 1300 -220 {lab=lom0}
N 1080 -180 1300 -180 {lab=loz0}
N 1080 80 1300 80 {lab=lom1}
N 1080 120 1300 120 {lab=loz1}
N 1080 380 1300 380 {lab=lom2}
N 1080 420 1300 420 {lab=loz2}
N 1080 680 1300 680 {lab=lom3}
N 1080 720 1300 720 {lab=loz3}
C {ipin.sym} -500 -220 0 0 {name=p1 lab=ph0}
C {ipin.sym} -500 80 0 0 {name=p2 lab=ph1}
C {ipin.sym} -500 380 0 0 {name=p3 lab=ph2}
C {ipin.sym} -500 680 0 0 {name=p4 lab=ph3}
C {ipin.sym} -500 -1000 0 0 {name=p5 lab=lo_en}
C {ipin.sym} -500 -700 0 0 {name=p6 lab=tst}
C {opin.sym} 1300 -220 0 0 {name=p7 lab=lom0}
C {opin.sym} 1300 80 0 0 {name=p8 lab=lom1}
C {opin.sym} 1300 380 0 0 {name=p9 lab=lom2}
C {opin.sym} 1300 680 0 0 {name=p10 lab=lom3}
C {opin.sym} 1300 -180 0 0 {name=p11 lab=loz0}
C {opin.sym} 1300 120 0 0 {name=p12 lab=loz1}
C {opin.sym} 1300 420 0 0 {name=p13 lab=loz2}
C {opin.sym} 1300 720 0 0 {name=p14 lab=loz3}
C {iopin.sym} -500 -960 2 0 {name=p15 lab=vdd}
C {iopin.sym} -500 -440 2 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -510 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -890 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -610 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -610 2 0 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -510 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -890 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -890 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -510 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -890 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} -60 -700 0 0 {name=l2 lab=tstb}
C {lab_wire.sym} 340 -750 0 0 {name=l3 lab=enb}
C {lab_wire.sym} 620 -700 0 0 {name=l4 lab=en}
C {lo_drv_chain.sym} 1000 -200 0 0 {name=xchain0}
C {lo_drv_chain.sym} 1000 100 0 0 {name=xchain1}
C {lo_drv_chain.sym} 1000 400 0 0 {name=xchain2}
C {lo_drv_chain.sym} 1000 700 0 0 {name=xchain3}
C {lab_pin.sym} 1000 -260 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 1000 -140 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 1000 40 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1000 160 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 1000 340 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1000 460 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1000 640 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1000 760 0 0 {name=l12 lab=vss}
C {lab_wire.sym} 220 -560 0 0 {name=l13 lab=enm}
