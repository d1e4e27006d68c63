v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=en}
C {iopin.sym} -200 30 0 0 {name=p1 lab=ib_lnta}
C {iopin.sym} -200 60 0 0 {name=p2 lab=ib_pre}
C {iopin.sym} -200 90 0 0 {name=p3 lab=ib_tia_i}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ib_tia_q}
C {iopin.sym} -200 150 0 0 {name=p5 lab=vcm}
C {iopin.sym} -200 180 0 0 {name=p6 lab=vcm_bb}
C {iopin.sym} -200 210 0 0 {name=p7 lab=vzg}
C {iopin.sym} -200 240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 270 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=XMN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 130 100 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 170 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit diode, long l for matching} 90 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=XMN2 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 430 100 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 470 130 0 1 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 470 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {k = 4 against xmn1} 390 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 100 0 0 {name=XRS w=1u l=9.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 70 0 0 {name=l9 sig_type=std_logic lab=nr}
C {lab_pin.sym} 750 130 0 0 {name=l10 sig_type=std_logic lab=vss}
T {sets gm = 1/rs, about 50 uA} 690 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 100 0 0 {name=XMP1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 130 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1030 100 0 0 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1070 70 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 100 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {mirror, l = 1u for output resistance} 990 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 100 0 0 {name=XMP2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 130 0 1 {name=l15 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1330 100 0 0 {name=l16 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1370 70 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 100 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {diode of the pmos mirror} 1290 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 100 0 0 {name=XMS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 130 0 1 {name=l19 sig_type=std_logic lab=st}
C {lab_pin.sym} 1630 100 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1670 70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1670 100 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {weak pull-up, leaks under 5 uA once running} 1590 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 360 0 0 {name=XMS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 330 0 1 {name=l23 sig_type=std_logic lab=st}
C {lab_pin.sym} 130 360 0 0 {name=l24 sig_type=std_logic lab=n1}
C {lab_pin.sym} 170 390 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 360 0 1 {name=l26 sig_type=std_logic lab=vss}
T {pulls st low once n1 rises} 90 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 360 0 0 {name=XMS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 330 0 1 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 430 360 0 0 {name=l28 sig_type=std_logic lab=st}
C {lab_pin.sym} 470 390 0 1 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 470 360 0 1 {name=l30 sig_type=std_logic lab=vss}
T {kick from pg into n1 while st is high} 390 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 360 0 0 {name=XMS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 330 0 1 {name=l31 sig_type=std_logic lab=st}
C {lab_pin.sym} 730 360 0 0 {name=l32 sig_type=std_logic lab=enb}
C {lab_pin.sym} 770 390 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 360 0 1 {name=l34 sig_type=std_logic lab=vss}
T {start-up off while disabled} 690 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 360 0 0 {name=XMEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 390 0 1 {name=l35 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1030 360 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 1070 330 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 360 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {enable inverter} 990 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 360 0 0 {name=XMEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 330 0 1 {name=l39 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1330 360 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 1370 390 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 360 0 1 {name=l42 sig_type=std_logic lab=vss}
T {enable inverter} 1290 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 360 0 0 {name=XMOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 390 0 1 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1630 360 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 1670 330 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1670 360 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {holds the pmos gates at vdd when disabled} 1590 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 620 0 0 {name=XMNOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 590 0 1 {name=l47 sig_type=std_logic lab=n1}
C {lab_pin.sym} 130 620 0 0 {name=l48 sig_type=std_logic lab=enb}
C {lab_pin.sym} 170 650 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 620 0 1 {name=l50 sig_type=std_logic lab=vss}
T {holds n1 low when disabled} 90 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 620 0 0 {name=XMO1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 650 0 1 {name=l51 sig_type=std_logic lab=ib_lnta}
C {lab_pin.sym} 430 620 0 0 {name=l52 sig_type=std_logic lab=pg}
C {lab_pin.sym} 470 590 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 620 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {50 uA to the lnta} 390 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 620 0 0 {name=XMO2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 650 0 1 {name=l55 sig_type=std_logic lab=ib_pre}
C {lab_pin.sym} 730 620 0 0 {name=l56 sig_type=std_logic lab=pg}
C {lab_pin.sym} 770 590 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 620 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {50 uA to the preselect} 690 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 620 0 0 {name=XMO3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 650 0 1 {name=l59 sig_type=std_logic lab=ib_tia_i}
C {lab_pin.sym} 1030 620 0 0 {name=l60 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1070 590 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 620 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {50 uA to the i tia} 990 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 620 0 0 {name=XMO4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 650 0 1 {name=l63 sig_type=std_logic lab=ib_tia_q}
C {lab_pin.sym} 1330 620 0 0 {name=l64 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1370 590 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 620 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {50 uA to the q tia} 1290 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 620 0 0 {name=XMO5 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 650 0 1 {name=l67 sig_type=std_logic lab=vzg}
C {lab_pin.sym} 1630 620 0 0 {name=l68 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1670 590 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1670 620 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {50 uA into the vzg replica} 1590 665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 880 0 0 {name=XRZ w=1u l=26u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 850 0 0 {name=l71 sig_type=std_logic lab=vzg}
C {lab_pin.sym} 150 910 0 0 {name=l72 sig_type=std_logic lab=zd}
T {0.35 V above the replica at 50 uA} 90 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 880 0 0 {name=XMZ l=0.13u w=1.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 850 0 1 {name=l73 sig_type=std_logic lab=zd}
C {lab_pin.sym} 430 880 0 0 {name=l74 sig_type=std_logic lab=zd}
C {lab_pin.sym} 470 910 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 880 0 1 {name=l76 sig_type=std_logic lab=vss}
T {preselect nmos at 1/60 of its width, same density} 390 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 880 0 0 {name=XRL1 w=1u l=76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 850 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 910 0 0 {name=l78 sig_type=std_logic lab=vcm}
T {vdd/2, 20 kohm} 690 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 880 0 0 {name=XRL2 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 850 0 0 {name=l79 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1050 910 0 0 {name=l80 sig_type=std_logic lab=vcm_bb}
T {vdd/4, 10 kohm} 990 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 880 0 0 {name=XRL3 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 850 0 0 {name=l81 sig_type=std_logic lab=vcm_bb}
C {lab_pin.sym} 1350 910 0 0 {name=l82 sig_type=std_logic lab=lb}
T {10 kohm} 1290 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 880 0 0 {name=XMLB l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 850 0 1 {name=l83 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1630 880 0 0 {name=l84 sig_type=std_logic lab=en}
C {lab_pin.sym} 1670 910 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 880 0 1 {name=l86 sig_type=std_logic lab=vss}
T {ladder off when disabled, drop under 2 mV} 1590 925 0 0 0.2 0.2 {}
