v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 100 0 1 {name=p0 lab=lnta_off}
C {iopin.sym} 0 300 0 1 {name=p1 lab=pre_off}
C {iopin.sym} 0 500 0 1 {name=p2 lab=lo_off}
C {iopin.sym} 0 700 0 1 {name=p3 lab=lo_rst_n}
C {iopin.sym} 900 100 0 0 {name=p4 lab=lnta_en}
C {iopin.sym} 900 300 0 0 {name=p5 lab=pre_en}
C {iopin.sym} 900 500 0 0 {name=p6 lab=lo_en}
C {iopin.sym} 900 700 0 0 {name=p7 lab=lo_rst}
C {iopin.sym} 0 0 0 1 {name=p8 lab=vdd}
C {iopin.sym} 0 800 0 1 {name=p9 lab=vss}

C {mode_buf_inverter.sym} 400 100 0 0 {name=x1}
T {drives the lnta feedback switch gate, about 60 fF} 440 40 0 0 0.2 0.2 {}
N 0 0 400 0 {lab=vdd}
N 400 0 400 60 {lab=vdd}
C {lab_pin.sym} 400 140 0 0 {name=l1 sig_type=std_logic lab=vss}
N 0 100 360 100 {lab=lnta_off}
N 440 100 650 100 {lab=lnta_en}
N 650 100 900 100 {lab=lnta_en}

C {sg13g2_pr/cap_cpara.sym} 650 160 0 0 {name=XW1 model=cparasitic C=10f spiceprefix=X}
T {route to the lnta} 740 160 0 0 0.2 0.2 {}
N 650 100 650 130 {lab=lnta_en}
C {lab_pin.sym} 650 190 0 0 {name=l2 sig_type=std_logic lab=vss}

C {mode_buf_inverter.sym} 400 300 0 0 {name=x2}
T {preselect enable} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 260 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 340 0 0 {name=l4 sig_type=std_logic lab=vss}
N 0 300 360 300 {lab=pre_off}
N 440 300 650 300 {lab=pre_en}
N 650 300 900 300 {lab=pre_en}

C {sg13g2_pr/cap_cpara.sym} 650 360 0 0 {name=XW2 model=cparasitic C=10f spiceprefix=X}
T {route to the preselect} 740 360 0 0 0.2 0.2 {}
N 650 300 650 330 {lab=pre_en}
C {lab_pin.sym} 650 390 0 0 {name=l5 sig_type=std_logic lab=vss}

C {mode_buf_inverter.sym} 400 500 0 0 {name=x3}
T {lo driver enable} 440 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 460 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 540 0 0 {name=l7 sig_type=std_logic lab=vss}
N 0 500 360 500 {lab=lo_off}
N 440 500 900 500 {lab=lo_en}

C {mode_buf_inverter.sym} 400 700 0 0 {name=x4}
T {divider reset} 440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 660 0 0 {name=l8 sig_type=std_logic lab=vdd}
N 0 700 360 700 {lab=lo_rst_n}
N 440 700 900 700 {lab=lo_rst}
N 0 800 400 800 {lab=vss}
N 400 800 400 740 {lab=vss}
