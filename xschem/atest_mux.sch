v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 100 0 1 {name=p0 lab=out_ip}
C {iopin.sym} 0 220 0 1 {name=p1 lab=out_in}
C {iopin.sym} 0 460 0 1 {name=p2 lab=out_qp}
C {iopin.sym} 0 580 0 1 {name=p3 lab=out_qn}
C {iopin.sym} 0 920 0 1 {name=p4 lab=sel1}
C {iopin.sym} 0 840 0 1 {name=p5 lab=sel0}
C {iopin.sym} 0 1000 0 1 {name=p6 lab=en}
C {iopin.sym} 0 800 0 1 {name=p7 lab=vhold}
C {iopin.sym} 1100 340 0 0 {name=p8 lab=atest}
C {iopin.sym} 0 1040 0 1 {name=p9 lab=vss}
T {gate drivers} 20 740 0 0 0.3 0.3 {}
T {switch tree} 20 20 0 0 0.3 0.3 {}

C {atest_mux_inverter.sym} 300 840 0 0 {name=x0}
N 0 840 260 840 {lab=sel0}
N 340 840 560 840 {lab=s0b}
C {lab_wire.sym} 450 840 0 0 {name=l1 sig_type=std_logic lab=s0b}
N 0 800 300 800 {lab=vhold}
N 300 800 600 800 {lab=vhold}
N 120 880 300 880 {lab=vss}
N 300 880 600 880 {lab=vss}
C {lab_pin.sym} 120 880 0 0 {name=l2 sig_type=std_logic lab=vss}

C {atest_mux_inverter.sym} 600 840 0 0 {name=x1}
C {lab_pin.sym} 640 840 0 1 {name=l3 sig_type=std_logic lab=s0h}

C {atest_mux_inverter.sym} 300 920 2 1 {name=x2}
N 0 920 260 920 {lab=sel1}
N 340 920 560 920 {lab=s1b}
C {lab_wire.sym} 450 920 0 0 {name=l4 sig_type=std_logic lab=s1b}
N 120 960 300 960 {lab=vhold}
N 300 960 600 960 {lab=vhold}
C {lab_pin.sym} 120 960 0 0 {name=l5 sig_type=std_logic lab=vhold}

C {atest_mux_inverter.sym} 600 920 2 1 {name=x3}
C {lab_pin.sym} 640 920 0 1 {name=l6 sig_type=std_logic lab=s1h}

C {atest_mux_inverter.sym} 300 1000 0 0 {name=x4}
N 0 1000 260 1000 {lab=en}
N 340 1000 560 1000 {lab=enb}
C {lab_wire.sym} 450 1000 0 0 {name=l7 sig_type=std_logic lab=enb}
N 0 1040 300 1040 {lab=vss}
N 300 1040 600 1040 {lab=vss}

C {atest_mux_inverter.sym} 600 1000 0 0 {name=x5}
C {lab_pin.sym} 640 1000 0 1 {name=l8 sig_type=std_logic lab=enh}

C {atest_mux_switch.sym} 400 100 0 0 {name=xsa}
T {sel0 = 0} 430 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 60 0 0 {name=l9 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 400 140 0 0 {name=l10 sig_type=std_logic lab=vss}
N 0 100 360 100 {lab=out_ip}
N 440 100 500 100 {lab=ni}
N 500 100 500 160 {lab=ni}

C {atest_mux_switch.sym} 400 220 0 0 {name=xsb}
T {sel0 = 1} 430 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 180 0 0 {name=l11 sig_type=std_logic lab=s0h}
C {lab_pin.sym} 400 260 0 0 {name=l12 sig_type=std_logic lab=vss}
N 0 220 360 220 {lab=out_in}
N 440 220 500 220 {lab=ni}
N 500 220 500 160 {lab=ni}

C {atest_mux_switch.sym} 400 460 0 0 {name=xsc}
T {sel0 = 0} 430 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 420 0 0 {name=l13 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 400 500 0 0 {name=l14 sig_type=std_logic lab=vss}
N 0 460 360 460 {lab=out_qp}
N 440 460 500 460 {lab=nq}
N 500 460 500 520 {lab=nq}

C {atest_mux_switch.sym} 400 580 0 0 {name=xsd}
T {sel0 = 1} 430 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 540 0 0 {name=l15 sig_type=std_logic lab=s0h}
C {lab_pin.sym} 400 620 0 0 {name=l16 sig_type=std_logic lab=vss}
N 0 580 360 580 {lab=out_qn}
N 440 580 500 580 {lab=nq}
N 500 580 500 520 {lab=nq}

C {atest_mux_switch.sym} 600 160 0 0 {name=xse}
T {sel1 = 0, i channel} 630 115 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 120 0 0 {name=l17 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 600 200 0 0 {name=l18 sig_type=std_logic lab=vss}
N 500 160 560 160 {lab=ni}
C {lab_wire.sym} 530 160 0 0 {name=l19 sig_type=std_logic lab=ni}
N 640 160 700 160 {lab=ncom}
N 700 160 700 340 {lab=ncom}

C {atest_mux_switch.sym} 600 520 0 0 {name=xsf}
T {sel1 = 1, q channel} 630 565 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 480 0 0 {name=l20 sig_type=std_logic lab=s1h}
C {lab_pin.sym} 600 560 0 0 {name=l21 sig_type=std_logic lab=vss}
N 500 520 560 520 {lab=nq}
C {lab_wire.sym} 530 520 0 0 {name=l22 sig_type=std_logic lab=nq}
N 640 520 700 520 {lab=ncom}
N 700 520 700 340 {lab=ncom}

C {atest_mux_switch.sym} 800 340 0 0 {name=xsg}
T {open unless in test mode} 830 295 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 300 0 0 {name=l23 sig_type=std_logic lab=enh}
C {lab_pin.sym} 800 380 0 0 {name=l24 sig_type=std_logic lab=vss}
N 700 340 760 340 {lab=ncom}
C {lab_wire.sym} 730 340 0 0 {name=l25 sig_type=std_logic lab=ncom}
N 840 340 950 340 {lab=atest}
N 950 340 1100 340 {lab=atest}

C {sg13g2_pr/cap_cpara.sym} 950 400 0 0 {name=XW1 model=cparasitic C=50f spiceprefix=X}
T {route to the pad} 1010 410 0 0 0.2 0.2 {}
N 950 340 950 370 {lab=atest}
C {lab_pin.sym} 950 430 0 0 {name=l26 sig_type=std_logic lab=vss}
