v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass gate, overpowers
the keeper in one
clock phase} -20 -170 0 0 0.2 0.2 {}
T {pass gate, overpowers
the keeper in one
clock phase} -20 100 0 0 0.2 0.2 {}
T {reset, xb high, beats the pass gate
fed by the loop buffer (in xlatch2
the input already agrees)} 240 -225 0 0 0.2 0.2 {}
T {dummy, gives x the same
drain load as xb} 560 -225 0 0 0.2 0.2 {}
T {reset, x low, beats the pass gate
fed by the loop buffer (in xlatch2
the input already agrees)} 560 175 0 0 0.2 0.2 {}
T {dummy, gives xb the same
drain load as x} 880 175 0 0 0.2 0.2 {}
T {keeper, weak because a
stronger one slows the flip} 1200 -225 0 0 0.2 0.2 {}
T {keeper, weak because a
stronger one slows the flip} 1520 -225 0 0 0.2 0.2 {}
T {latch buffer, sized for 3.1 GHz
toggling at ss 85 C} 1840 -225 0 0 0.2 0.2 {}
T {latch buffer, sized for 3.1 GHz
toggling at ss 85 C} 2160 -225 0 0 0.2 0.2 {}
N -440 -300 2140 -300 {lab=vdd}
N -440 300 2140 300 {lab=vss}
N -440 -120 -180 -120 {lab=d}
N -180 -140 -180 -100 {lab=d}
N -440 120 -180 120 {lab=db}
N -180 100 -180 140 {lab=db}
N -440 -170 -220 -170 {lab=clk}
N -280 -170 -280 70 {lab=clk}
N -280 70 -220 70 {lab=clk}
N -440 170 -220 170 {lab=clkb}
N -260 170 -260 -70 {lab=clkb}
N -260 -70 -220 -70 {lab=clkb}
N -180 -170 -110 -170 {lab=vss}
N -180 -70 -110 -70 {lab=vdd}
N -180 70 -110 70 {lab=vss}
N -180 170 -110 170 {lab=vdd}
N -180 -200 -40 -200 {lab=x}
N -40 -200 -40 -40 {lab=x}
N -180 -40 1740 -40 {lab=x}
N -180 200 -40 200 {lab=xb}
N -40 200 -40 40 {lab=xb}
N -180 40 2060 40 {lab=xb}
N -440 -250 140 -250 {lab=rstb}
N 140 -250 140 -200 {lab=rstb}
N 180 -300 180 -230 {lab=vdd}
N 180 -230 180 -200 {lab=vdd}
N 180 -170 180 40 {lab=xb}
N -440 250 460 250 {lab=rst}
N 460 250 460 200 {lab=rst}
N 460 -200 460 -300 {lab=vdd}
N 500 -300 500 -230 {lab=vdd}
N 500 -230 500 -200 {lab=vdd}
N 500 -170 500 -40 {lab=x}
N 500 170 500 -40 {lab=x}
N 500 200 500 230 {lab=vss}
N 500 230 500 300 {lab=vss}
N 780 200 780 300 {lab=vss}
N 820 170 820 40 {lab=xb}
N 820 200 820 230 {lab=vss}
N 820 230 820 300 {lab=vss}
N 1100 -200 1100 -40 {lab=x}
N 1100 200 1100 -40 {lab=x}
N 1140 -170 1140 40 {lab=xb}
N 1140 170 1140 40 {lab=xb}
N 1140 -300 1140 -230 {lab=vdd}
N 1140 -230 1140 -200 {lab=vdd}
N 1140 200 1140 230 {lab=vss}
N 1140 230 1140 300 {lab=vss}
N 1420 -200 1420 40 {lab=xb}
N 1420 200 1420 40 {lab=xb}
N 1460 -170 1460 -40 {lab=x}
N 1460 170 1460 -40 {lab=x}
N 1460 -300 1460 -230 {lab=vdd}
N 1460 -230 1460 -200 {lab=vdd}
N 1460 200 1460 230 {lab=vss}
N 1460 230 1460 300 {lab=vss}
N 1740 -200 1740 -40 {lab=x}
N 1740 200 1740 -40 {lab=x}
N 1780 -170 1780 -40 {lab=qb}
N 1780 170 1780 -40 {lab=qb}
N 1780 -40 2400 -40 {lab=qb}
N 1780 -300 1780 -230 {lab=vdd}
N 1780 -230 1780 -200 {lab=vdd}
N 1780 200 1780 230 {lab=vss}
N 1780 230 1780 300 {lab=vss}
N 2060 -200 2060 40 {lab=xb}
N 2060 200 2060 40 {lab=xb}
N 2100 -170 2100 40 {lab=q}
N 2100 170 2100 40 {lab=q}
N 2100 40 2400 40 {lab=q}
N 2100 -300 2100 -230 {lab=vdd}
N 2100 -230 2100 -200 {lab=vdd}
N 2100 200 2100 230 {lab=vss}
N 2100 230 2100 300 {lab=vss}
C {ipin.sym} -440 -120 0 0 {name=p1 lab=d}
C {ipin.sym} -440 120 0 0 {name=p2 lab=db}
C {ipin.sym} -440 -170 0 0 {name=p3 lab=clk}
C {ipin.sym} -440 170 0 0 {name=p4 lab=clkb}
C {ipin.sym} -440 250 0 0 {name=p5 lab=rst}
C {ipin.sym} -440 -250 0 0 {name=p6 lab=rstb}
C {opin.sym} 2400 40 0 0 {name=p7 lab=q}
C {opin.sym} 2400 -40 0 0 {name=p8 lab=qb}
C {iopin.sym} -440 -300 2 0 {name=p9 lab=vdd}
C {iopin.sym} -440 300 2 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -170 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -70 0 0 {name=M2 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 70 0 0 {name=M3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 170 0 0 {name=M4 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -110 -170 2 0 {name=l1 lab=vss}
C {lab_pin.sym} -110 -70 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} -110 70 2 0 {name=l3 lab=vss}
C {lab_pin.sym} -110 170 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=M11 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=M5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=M7 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -200 0 0 {name=M14 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=M13 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -200 0 0 {name=M16 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=M15 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 300 -40 0 0 {name=l5 lab=x}
C {lab_wire.sym} 300 40 0 0 {name=l6 lab=xb}
