v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=lnta_off}
C {iopin.sym} -200 30 0 0 {name=p1 lab=pre_off}
C {iopin.sym} -200 60 0 0 {name=p2 lab=lo_off}
C {iopin.sym} -200 90 0 0 {name=p3 lab=lo_rst_n}
C {iopin.sym} -200 120 0 0 {name=p4 lab=lnta_en}
C {iopin.sym} -200 150 0 0 {name=p5 lab=pre_en}
C {iopin.sym} -200 180 0 0 {name=p6 lab=lo_en}
C {iopin.sym} -200 210 0 0 {name=p7 lab=lo_rst}
C {iopin.sym} -200 240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 270 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 100 0 0 {name=XP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 130 0 1 {name=l1 sig_type=std_logic lab=lnta_en}
C {lab_pin.sym} 130 100 0 0 {name=l2 sig_type=std_logic lab=lnta_off}
C {lab_pin.sym} 170 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {drives the lnta feedback switch gate, about 60 fF} 90 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=XN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l5 sig_type=std_logic lab=lnta_en}
C {lab_pin.sym} 430 100 0 0 {name=l6 sig_type=std_logic lab=lnta_off}
C {lab_pin.sym} 470 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half the pmos width for equal edges} 390 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 100 0 0 {name=XP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 130 0 1 {name=l9 sig_type=std_logic lab=pre_en}
C {lab_pin.sym} 730 100 0 0 {name=l10 sig_type=std_logic lab=pre_off}
C {lab_pin.sym} 770 70 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {preselect enable} 690 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=XN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 70 0 1 {name=l13 sig_type=std_logic lab=pre_en}
C {lab_pin.sym} 1030 100 0 0 {name=l14 sig_type=std_logic lab=pre_off}
C {lab_pin.sym} 1070 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {half the pmos width} 990 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 100 0 0 {name=XP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 130 0 1 {name=l17 sig_type=std_logic lab=lo_en}
C {lab_pin.sym} 1330 100 0 0 {name=l18 sig_type=std_logic lab=lo_off}
C {lab_pin.sym} 1370 70 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {lo driver enable} 1290 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 100 0 0 {name=XN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 70 0 1 {name=l21 sig_type=std_logic lab=lo_en}
C {lab_pin.sym} 1630 100 0 0 {name=l22 sig_type=std_logic lab=lo_off}
C {lab_pin.sym} 1670 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {half the pmos width} 1590 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 360 0 0 {name=XP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 390 0 1 {name=l25 sig_type=std_logic lab=lo_rst}
C {lab_pin.sym} 130 360 0 0 {name=l26 sig_type=std_logic lab=lo_rst_n}
C {lab_pin.sym} 170 330 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 360 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {divider reset} 90 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 360 0 0 {name=XN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 330 0 1 {name=l29 sig_type=std_logic lab=lo_rst}
C {lab_pin.sym} 430 360 0 0 {name=l30 sig_type=std_logic lab=lo_rst_n}
C {lab_pin.sym} 470 390 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 360 0 1 {name=l32 sig_type=std_logic lab=vss}
T {half the pmos width} 390 405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 360 0 0 {name=XW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 750 330 0 0 {name=l33 sig_type=std_logic lab=lnta_en}
C {lab_pin.sym} 750 390 0 0 {name=l34 sig_type=std_logic lab=vss}
T {route to the lnta} 690 405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 360 0 0 {name=XW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1050 330 0 0 {name=l35 sig_type=std_logic lab=pre_en}
C {lab_pin.sym} 1050 390 0 0 {name=l36 sig_type=std_logic lab=vss}
T {route to the preselect} 990 405 0 0 0.2 0.2 {}
