v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock input, p/n 2 keeps the duty,
about 20 fF on the 50 ohm source} 100 -525 0 0 0.2 0.2 {}
T {ck driver, four pass gates
and the cross-coupled pair} 400 -525 0 0 0.2 0.2 {}
T {ck wire estimate} 535 -295 0 0 0.2 0.2 {}
T {always on, stands in for
the input inverter delay} 160 20 0 0 0.2 0.2 {}
T {ckb driver, pMOS trimmed so
ck and ckb cross together} 400 -25 0 0 0.2 0.2 {}
T {ckb wire estimate} 535 200 0 0 0.2 0.2 {}
T {cross-coupled, pulls the
two crossings together} 800 -525 0 0 0.2 0.2 {}
T {cross-coupled, pulls the
two crossings together} 1120 -525 0 0 0.2 0.2 {}
T {static reset complement,
minimum useful size} 100 475 0 0 0.2 0.2 {}
N -400 -600 1080 -600 {lab=vdd}
N -400 300 1080 300 {lab=vss}
N -40 -200 540 -200 {lab=vss}
N -40 -100 360 -100 {lab=vdd}
N -40 400 80 400 {lab=vdd}
N -40 800 80 800 {lab=vss}
N -400 -400 -20 -400 {lab=clk}
N -20 -500 -20 -300 {lab=clk}
N 20 -600 20 -530 {lab=vdd}
N 20 -530 20 -500 {lab=vdd}
N 20 -470 20 -330 {lab=ga}
N 20 -300 20 -270 {lab=vss}
N 20 -270 20 -200 {lab=vss}
N 20 -400 300 -400 {lab=ga}
N 300 -500 300 -300 {lab=ga}
N 340 -600 340 -530 {lab=vdd}
N 340 -530 340 -500 {lab=vdd}
N 340 -470 340 -330 {lab=ck}
N 340 -300 340 -270 {lab=vss}
N 340 -270 340 -200 {lab=vss}
N 340 -400 1860 -400 {lab=ck}
N 520 -400 520 -360 {lab=ck}
N 520 -300 520 -200 {lab=vss}
N -100 -400 -100 100 {lab=clk}
N -100 100 20 100 {lab=clk}
N 20 70 20 130 {lab=clk}
N -20 40 -20 -100 {lab=vdd}
N -20 160 -20 300 {lab=vss}
N 20 40 80 40 {lab=vss}
N 20 160 80 160 {lab=vdd}
N 20 10 140 10 {lab=gb}
N 140 10 140 190 {lab=gb}
N 20 190 140 190 {lab=gb}
N 140 100 300 100 {lab=gb}
N 300 0 300 200 {lab=gb}
N 340 -100 340 -30 {lab=vdd}
N 340 -30 340 0 {lab=vdd}
N 340 30 340 170 {lab=ckb}
N 340 200 340 230 {lab=vss}
N 340 230 340 300 {lab=vss}
N 340 100 1300 100 {lab=ckb}
N 520 100 520 130 {lab=ckb}
N 520 190 520 300 {lab=vss}
N 740 -600 740 -530 {lab=vdd}
N 740 -530 740 -500 {lab=vdd}
N 700 -500 700 -400 {lab=ck}
N 700 200 700 -400 {lab=ck}
N 740 -470 740 100 {lab=ckb}
N 740 170 740 100 {lab=ckb}
N 740 200 740 230 {lab=vss}
N 740 230 740 300 {lab=vss}
N 1060 -600 1060 -530 {lab=vdd}
N 1060 -530 1060 -500 {lab=vdd}
N 1020 -500 1020 100 {lab=ckb}
N 1020 200 1020 100 {lab=ckb}
N 1060 -470 1060 -400 {lab=ck}
N 1060 170 1060 -400 {lab=ck}
N 1060 200 1060 230 {lab=vss}
N 1060 230 1060 300 {lab=vss}
N 20 400 20 470 {lab=vdd}
N 20 470 20 500 {lab=vdd}
N -20 500 -20 700 {lab=rst}
N -20 700 -20 760 {lab=rst}
N 20 530 20 670 {lab=rstb}
N 20 700 20 730 {lab=vss}
N 20 730 20 800 {lab=vss}
N -400 760 1340 760 {lab=rst}
N 20 600 1320 600 {lab=rstb}
N 1300 100 1300 -360 {lab=ckb}
N 1300 -360 1840 -360 {lab=ckb}
N 1320 600 1320 -320 {lab=rstb}
N 1320 -320 1880 -320 {lab=rstb}
N 1340 760 1340 -280 {lab=rst}
N 1340 -280 1900 -280 {lab=rst}
N 1440 -400 1440 -610 {lab=ck}
N 1440 -610 1520 -610 {lab=ck}
N 1460 -360 1460 -590 {lab=ckb}
N 1460 -590 1520 -590 {lab=ckb}
N 1480 -320 1480 -550 {lab=rstb}
N 1480 -550 1520 -550 {lab=rstb}
N 1500 -280 1500 -530 {lab=rst}
N 1500 -530 1520 -530 {lab=rst}
N 1840 -360 1840 -610 {lab=ckb}
N 1840 -610 1920 -610 {lab=ckb}
N 1860 -400 1860 -590 {lab=ck}
N 1860 -590 1920 -590 {lab=ck}
N 1880 -320 1880 -550 {lab=rstb}
N 1880 -550 1920 -550 {lab=rstb}
N 1900 -280 1900 -530 {lab=rst}
N 1900 -530 1920 -530 {lab=rst}
N 1680 -670 1920 -670 {lab=y1}
N 1680 -650 1920 -650 {lab=y1b}
N 1760 -670 1760 -760 {lab=y1}
N 1760 -760 2320 -760 {lab=y1}
N 2320 -760 2320 140 {lab=y1}
N 1780 -650 1780 -740 {lab=y1b}
N 1780 -740 2280 -740 {lab=y1b}
N 2280 -740 2280 -340 {lab=y1b}
N 2080 -670 2200 -670 {lab=y2}
N 2200 -820 2200 100 {lab=y2}
N 1420 -820 2200 -820 {lab=y2}
N 1420 -820 1420 -650 {lab=y2}
N 1420 -650 1520 -650 {lab=y2}
N 2080 -650 2240 -650 {lab=y2b}
N 2240 -860 2240 -100 {lab=y2b}
N 1400 -860 2240 -860 {lab=y2b}
N 1400 -860 1400 -670 {lab=y2b}
N 1400 -670 1520 -670 {lab=y2b}
N 2280 -620 2520 -620 {lab=y1b}
N 2200 -580 2520 -580 {lab=y2}
N 2240 -380 2520 -380 {lab=y2b}
N 2280 -340 2520 -340 {lab=y1b}
N 2320 -140 2520 -140 {lab=y1}
N 2240 -100 2520 -100 {lab=y2b}
N 2200 100 2520 100 {lab=y2}
N 2320 140 2520 140 {lab=y1}
N 2680 -600 2900 -600 {lab=ph0}
N 2680 -360 2900 -360 {lab=ph1}
N 2680 -120 2900 -120 {lab=ph2}
N 2680 120 2900 120 {lab=ph3}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 760 0 0 {name=p2 lab=rst}
C {opin.sym} 2900 -600 0 0 {name=p3 lab=ph0}
C {opin.sym} 2900 -360 0 0 {name=p4 lab=ph1}
C {opin.sym} 2900 -120 0 0 {name=p5 lab=ph2}
C {opin.sym} 2900 120 0 0 {name=p6 lab=ph3}
C {iopin.sym} -400 -600 2 0 {name=p7 lab=vdd}
C {iopin.sym} -400 300 2 0 {name=p8 lab=vss}
C {lab_pin.sym} -40 -200 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -40 -100 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -40 400 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -40 800 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -300 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -500 0 0 {name=M4 l=0.13u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 40 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 80 160 2 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M8 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -500 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -500 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 -330 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 160 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_wire.sym} 160 -400 0 0 {name=l7 lab=ga}
C {lab_wire.sym} 220 100 0 0 {name=l8 lab=gb}
C {lab_wire.sym} 1200 -400 0 0 {name=l9 lab=ck}
C {lab_wire.sym} 1200 100 0 0 {name=l10 lab=ckb}
C {lab_wire.sym} 1200 600 0 0 {name=l11 lab=rstb}
C {lo_div_latch.sym} 1600 -600 0 0 {name=xlatch1}
C {lo_div_latch.sym} 2000 -600 0 0 {name=xlatch2}
C {lab_pin.sym} 1600 -710 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1600 -490 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 2000 -710 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 2000 -490 0 0 {name=l15 lab=vss}
C {lab_wire.sym} 1840 -670 0 0 {name=l16 lab=y1}
C {lab_wire.sym} 1840 -650 0 0 {name=l17 lab=y1b}
C {lab_wire.sym} 2140 -670 0 0 {name=l18 lab=y2}
C {lab_wire.sym} 2140 -650 0 0 {name=l19 lab=y2b}
C {lo_div_phase.sym} 2600 -600 0 0 {name=xphase0}
C {lo_div_phase.sym} 2600 -360 0 0 {name=xphase1}
C {lo_div_phase.sym} 2600 -120 0 0 {name=xphase2}
C {lo_div_phase.sym} 2600 120 0 0 {name=xphase3}
C {lab_pin.sym} 2600 -660 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 2600 -540 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2600 -420 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 2600 -300 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2600 -180 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 2600 -60 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2600 60 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 2600 180 0 0 {name=l27 lab=vss}
