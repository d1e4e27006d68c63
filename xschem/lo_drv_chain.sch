v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {holds the LO low, wide pMOS
shortens the pulse to open the gap} 60 -120 0 0 0.2 0.2 {}
T {splits to the mixer
and notch chains} 360 -215 0 0 0.2 0.2 {}
T {pre-driver, wide pMOS
evens the pulse width} 660 -215 0 0 0.2 0.2 {}
T {mixer gate driver, 0.33 pF
in about 40 ps at tt} 960 -215 0 0 0.2 0.2 {}
T {wire to the mixer switches} 1155 170 0 0 0.2 0.2 {}
T {notch pre-driver,
fanout 3} 520 435 0 0 0.2 0.2 {}
T {notch driver, 0.17 pF
in about 40 ps at tt} 820 435 0 0 0.2 0.2 {}
T {wire to the notch
coupling capacitor} 1160 578 0 0 0.2 0.2 {}
N -360 -260 1160 -260 {lab=vdd}
N -40 260 1160 260 {lab=vss}
N 440 360 1160 360 {lab=vdd}
N -360 760 1160 760 {lab=vss}
N -360 90 -20 90 {lab=ph}
N -20 90 -20 -190 {lab=ph}
N -360 190 -20 190 {lab=en}
N -140 190 -140 -190 {lab=en}
N -100 -260 -100 -220 {lab=vdd}
N -100 -220 -100 -190 {lab=vdd}
N 20 -260 20 -220 {lab=vdd}
N 20 -220 20 -190 {lab=vdd}
N -100 -160 -100 -130 {lab=a}
N -100 -130 20 -130 {lab=a}
N 20 -160 20 60 {lab=a}
N 20 90 80 90 {lab=vss}
N 20 120 20 160 {lab=am}
N 20 190 20 220 {lab=vss}
N 20 220 20 260 {lab=vss}
N 20 0 260 0 {lab=a}
N 260 -190 260 190 {lab=a}
N 300 -160 300 160 {lab=b}
N 300 -260 300 -220 {lab=vdd}
N 300 -220 300 -190 {lab=vdd}
N 300 190 300 220 {lab=vss}
N 300 220 300 260 {lab=vss}
N 300 0 560 0 {lab=b}
N 560 -190 560 190 {lab=b}
N 600 -160 600 160 {lab=c}
N 600 -260 600 -220 {lab=vdd}
N 600 -220 600 -190 {lab=vdd}
N 600 190 600 220 {lab=vss}
N 600 220 600 260 {lab=vss}
N 600 0 860 0 {lab=c}
N 860 -190 860 190 {lab=c}
N 900 -160 900 160 {lab=lom}
N 900 -260 900 -220 {lab=vdd}
N 900 -220 900 -190 {lab=vdd}
N 900 190 900 220 {lab=vss}
N 900 220 900 260 {lab=vss}
N 900 0 1300 0 {lab=lom}
N 1140 0 1140 100 {lab=lom}
N 1140 160 1140 260 {lab=vss}
N 420 0 420 460 {lab=b}
N 420 460 420 660 {lab=b}
N 460 490 460 630 {lab=e}
N 460 360 460 430 {lab=vdd}
N 460 430 460 460 {lab=vdd}
N 460 660 460 690 {lab=vss}
N 460 690 460 760 {lab=vss}
N 460 560 720 560 {lab=e}
N 720 460 720 660 {lab=e}
N 760 490 760 630 {lab=loz}
N 760 360 760 430 {lab=vdd}
N 760 430 760 460 {lab=vdd}
N 760 660 760 690 {lab=vss}
N 760 690 760 760 {lab=vss}
N 760 560 1300 560 {lab=loz}
N 1140 560 1140 660 {lab=loz}
N 1140 720 1140 760 {lab=vss}
C {ipin.sym} -360 90 0 0 {name=p1 lab=ph}
C {ipin.sym} -360 190 0 0 {name=p2 lab=en}
C {opin.sym} 1300 0 0 0 {name=p3 lab=lom}
C {opin.sym} 1300 560 0 0 {name=p4 lab=loz}
C {iopin.sym} -360 -260 2 0 {name=p5 lab=vdd}
C {iopin.sym} -360 760 2 0 {name=p6 lab=vss}
C {lab_pin.sym} -40 260 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 1160 360 2 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 90 2 0 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -190 0 0 {name=M3 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -190 0 0 {name=M4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 190 0 0 {name=M5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -190 0 0 {name=M6 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 190 0 0 {name=M7 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -190 0 0 {name=M8 l=0.13u w=22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 190 0 0 {name=M9 l=0.13u w=28u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -190 0 0 {name=M10 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 660 0 0 {name=M11 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 460 0 0 {name=M12 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 660 0 0 {name=M13 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 460 0 0 {name=M14 l=0.13u w=28u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1140 130 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1140 690 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_wire.sym} 140 0 0 0 {name=l4 lab=a}
C {lab_wire.sym} 360 0 0 0 {name=l5 lab=b}
C {lab_wire.sym} 740 0 0 0 {name=l6 lab=c}
C {lab_wire.sym} 600 560 0 0 {name=l7 lab=e}
C {lab_wire.sym} 20 140 0 0 {name=l8 lab=am}
