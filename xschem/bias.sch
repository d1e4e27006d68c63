v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 600 0 1 {name=p0 lab=en}
C {iopin.sym} 2200 500 0 0 {name=p1 lab=ib_lnta}
C {iopin.sym} 2200 620 0 0 {name=p2 lab=ib_pre}
C {iopin.sym} 2200 740 0 0 {name=p3 lab=ib_tia_i}
C {iopin.sym} 2200 860 0 0 {name=p4 lab=ib_tia_q}
C {iopin.sym} 2200 150 0 0 {name=p5 lab=vcm}
C {iopin.sym} 2200 250 0 0 {name=p6 lab=vcm_bb}
C {iopin.sym} 2200 980 0 0 {name=p7 lab=vzg}
C {iopin.sym} 0 0 0 1 {name=p8 lab=vdd}
C {iopin.sym} 0 1240 0 1 {name=p9 lab=vss}
N 0 0 2000 0 {lab=vdd}
N 0 1240 2000 1240 {lab=vss}
T {enable} 100 380 0 0 0.3 0.3 {}
T {start-up} 420 40 0 0 0.3 0.3 {}
T {reference core} 1060 520 0 0 0.3 0.3 {}
T {mirror outputs} 1620 1120 0 0 0.3 0.3 {}
T {ladder} 1960 50 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1020 850 0 1 {name=XMN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit diode, long l for matching} 1080 760 0 0 0.2 0.2 {}
N 1000 850 1000 880 {lab=vss}
N 1000 880 1000 1240 {lab=vss}
N 1000 700 1000 820 {lab=n1}
N 1000 700 1060 700 {lab=n1}
N 1060 700 1060 850 {lab=n1}
N 1040 850 1060 850 {lab=n1}
N 1060 850 1260 850 {lab=n1}

C {sg13g2_pr/sg13_lv_nmos.sym} 1280 850 0 0 {name=XMN2 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {k = 4 against xmn1} 1320 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 850 0 1 {name=l1 sig_type=std_logic lab=vss}
N 1300 880 1300 940 {lab=nr}
C {lab_wire.sym} 1300 920 3 0 {name=l2 sig_type=std_logic lab=nr}

C {sg13g2_pr/rppd.sym} 1300 970 0 0 {name=XRS w=1u l=9.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets gm = 1/rs, about 50 uA} 1290 1050 0 1 0.2 0.2 {}
N 1300 1000 1300 1240 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1020 100 0 1 {name=XMP1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror, l = 1u for output resistance} 960 60 0 1 0.2 0.2 {}
N 1000 70 1000 0 {lab=vdd}
N 1000 70 1000 100 {lab=vdd}
N 1000 130 1000 460 {lab=n1}
N 1000 460 1000 560 {lab=n1}
N 1000 560 1000 700 {lab=n1}
C {lab_wire.sym} 1000 640 3 0 {name=l3 sig_type=std_logic lab=n1}

C {sg13g2_pr/sg13_lv_pmos.sym} 1280 100 0 0 {name=XMP2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode of the pmos mirror} 1120 50 0 0 0.2 0.2 {}
N 1300 70 1300 0 {lab=vdd}
N 1300 70 1300 100 {lab=vdd}
N 1040 100 1220 100 {lab=pg}
N 1220 100 1260 100 {lab=pg}
N 1220 100 1220 180 {lab=pg}
N 1220 180 1300 180 {lab=pg}
N 1300 130 1300 180 {lab=pg}
N 1300 180 1300 250 {lab=pg}
N 1300 250 1300 340 {lab=pg}
N 1300 340 1300 820 {lab=pg}
C {lab_wire.sym} 1300 600 3 0 {name=l4 sig_type=std_logic lab=pg}

C {sg13g2_pr/sg13_lv_pmos.sym} 480 150 0 0 {name=XMS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, leaks under 5 uA once running} 600 110 0 0 0.2 0.2 {}
N 500 120 500 0 {lab=vdd}
N 500 120 500 150 {lab=vdd}
N 400 150 460 150 {lab=enb}
N 500 180 500 400 {lab=st}
N 500 400 500 800 {lab=st}
N 500 800 500 870 {lab=st}
C {lab_wire.sym} 500 260 3 0 {name=l5 sig_type=std_logic lab=st}

C {sg13g2_pr/sg13_lv_nmos.sym} 740 900 0 1 {name=XMS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls st low once n1 rises} 540 1060 0 0 0.2 0.2 {}
N 720 900 720 930 {lab=vss}
N 720 930 720 1240 {lab=vss}
N 500 800 720 800 {lab=st}
N 720 800 720 870 {lab=st}
N 760 900 760 560 {lab=n1}
N 760 560 880 560 {lab=n1}
N 880 560 1000 560 {lab=n1}

C {sg13g2_pr/sg13_lv_nmos.sym} 1130 400 0 0 {name=XMS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick from pg into n1 while st is high} 1020 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 400 0 1 {name=l6 sig_type=std_logic lab=vss}
N 500 400 1110 400 {lab=st}
N 1150 370 1150 340 {lab=pg}
N 1150 340 1300 340 {lab=pg}
N 1150 430 1150 460 {lab=n1}
N 1150 460 1000 460 {lab=n1}

C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=XMS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up off while disabled} 490 1100 0 1 0.2 0.2 {}
N 500 900 500 930 {lab=vss}
N 500 930 500 1240 {lab=vss}
N 400 900 460 900 {lab=enb}

C {sg13g2_pr/sg13_lv_pmos.sym} 180 480 0 0 {name=XMEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter} 20 430 0 0 0.2 0.2 {}
N 200 450 200 0 {lab=vdd}
N 200 450 200 480 {lab=vdd}
N 200 510 200 600 {lab=enb}
N 200 600 400 600 {lab=enb}
N 400 150 400 600 {lab=enb}
N 400 600 400 900 {lab=enb}
C {lab_wire.sym} 300 600 0 0 {name=l7 sig_type=std_logic lab=enb}

C {sg13g2_pr/sg13_lv_nmos.sym} 180 720 0 0 {name=XMEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter} 20 760 0 0 0.2 0.2 {}
N 200 720 200 750 {lab=vss}
N 200 750 200 1240 {lab=vss}
N 200 600 200 690 {lab=enb}
N 0 600 120 600 {lab=en}
N 120 480 120 600 {lab=en}
N 120 600 120 720 {lab=en}
N 120 480 160 480 {lab=en}
N 120 720 160 720 {lab=en}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 1 {name=XMOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the pmos gates at vdd when disabled} 1320 270 0 0 0.2 0.2 {}
N 1480 120 1480 0 {lab=vdd}
N 1480 120 1480 150 {lab=vdd}
N 1480 180 1480 250 {lab=pg}
N 1300 250 1480 250 {lab=pg}
N 1480 250 1600 250 {lab=pg}
C {lab_pin.sym} 1520 150 0 1 {name=l8 sig_type=std_logic lab=en}

C {sg13g2_pr/sg13_lv_nmos.sym} 860 960 0 0 {name=XMNOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds n1 low when disabled} 728 1100 0 0 0.2 0.2 {}
N 880 960 880 990 {lab=vss}
N 880 990 880 1240 {lab=vss}
N 880 560 880 930 {lab=n1}
C {lab_pin.sym} 840 960 0 0 {name=l9 sig_type=std_logic lab=enb}

C {sg13g2_pr/sg13_lv_pmos.sym} 1660 470 0 0 {name=XLK l=1u w=8u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
T {k = 1: servo holds gm of the 4 replicas = (1 + k)/r_0} 1820 465 0 0 0.2 0.2 {}
N 1680 440 1680 0 {lab=vdd}
N 1680 440 1680 470 {lab=vdd}
N 1600 250 1600 470 {lab=pg}
N 1600 470 1640 470 {lab=pg}
N 1680 500 1760 500 {lab=ib_lnta}
N 1760 500 2170 500 {lab=ib_lnta}
N 2170 500 2200 500 {lab=ib_lnta}

C {sg13g2_pr/sg13_lv_pmos.sym} 1660 590 0 0 {name=XLI0 l=1u w=8u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
T {i_0, 12 units, through r_0 sets a 93 mV step at tt,
twice the first servo's, so mismatch moves gm less} 1700 640 0 0 0.2 0.2 {}
N 1680 540 1680 560 {lab=vdd}
N 1680 560 1680 590 {lab=vdd}
C {lab_pin.sym} 1680 540 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 1600 470 1600 590 {lab=pg}
N 1600 590 1640 590 {lab=pg}
N 1680 620 1760 620 {lab=vgb}
N 1760 620 1980 620 {lab=vgb}
C {lab_wire.sym} 1900 620 0 0 {name=l18 sig_type=std_logic lab=vgb}

C {sg13g2_pr/rppd.sym} 1760 560 0 0 {name=XRL w=2u l=0.85u model=rppd body=vss spiceprefix=X b=0 m=1}
T {r_0 145 ohm, 2 um wide against its mismatch;
gm tracks 1/r of rppd} 1850 525 0 0 0.2 0.2 {}
N 1760 500 1760 530 {lab=ib_lnta}
N 1760 590 1760 620 {lab=vgb}

C {bias_gm.sym} 2060 600 0 0 {name=xservo}
T {gm servo} 2090 660 0 0 0.3 0.3 {}
N 2060 540 2060 520 {lab=vdd}
C {lab_pin.sym} 2060 520 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 2060 660 2060 680 {lab=vss}
C {lab_pin.sym} 2060 680 0 0 {name=l20 sig_type=std_logic lab=vss}
N 2140 580 2170 580 {lab=ib_lnta}
N 2170 580 2170 500 {lab=ib_lnta}
N 2140 620 2200 620 {lab=ib_pre}

C {sg13g2_pr/sg13_lv_pmos.sym} 1660 710 0 0 {name=XMO3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {50 uA to the i tia} 1820 710 0 0 0.2 0.2 {}
N 1680 660 1680 680 {lab=vdd}
N 1680 680 1680 710 {lab=vdd}
C {lab_pin.sym} 1680 660 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 1600 590 1600 710 {lab=pg}
N 1600 710 1640 710 {lab=pg}
N 1680 740 2200 740 {lab=ib_tia_i}

C {sg13g2_pr/sg13_lv_pmos.sym} 1660 830 0 0 {name=XMO4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {50 uA to the q tia} 1820 830 0 0 0.2 0.2 {}
N 1680 780 1680 800 {lab=vdd}
N 1680 800 1680 830 {lab=vdd}
C {lab_pin.sym} 1680 780 0 0 {name=l12 sig_type=std_logic lab=vdd}
N 1600 710 1600 830 {lab=pg}
N 1600 830 1640 830 {lab=pg}
N 1680 860 2200 860 {lab=ib_tia_q}

C {sg13g2_pr/sg13_lv_pmos.sym} 1660 950 0 0 {name=XMO5 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {50 uA into the vzg replica} 1820 950 0 0 0.2 0.2 {}
N 1680 900 1680 920 {lab=vdd}
N 1680 920 1680 950 {lab=vdd}
C {lab_pin.sym} 1680 900 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 1600 830 1600 950 {lab=pg}
N 1600 950 1640 950 {lab=pg}
N 1680 980 1900 980 {lab=vzg}
N 1900 980 2200 980 {lab=vzg}

C {sg13g2_pr/rppd.sym} 1900 1040 0 0 {name=XRZ w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.34 V above the replica at 50 uA, so no
switch gate passes 1.65 V at ff_cold} 1880 1045 0 1 0.2 0.2 {}
N 1900 980 1900 1010 {lab=vzg}
N 1900 1070 1900 1090 {lab=zd}
N 1900 1090 1900 1130 {lab=zd}
C {lab_wire.sym} 1900 1110 3 0 {name=l14 sig_type=std_logic lab=zd}

C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1160 0 1 {name=XMZ l=0.13u w=1.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {preselect nmos at 1/60 of its width, same density} 1980 1180 0 0 0.2 0.2 {}
N 1900 1160 1900 1190 {lab=vss}
N 1900 1190 1900 1240 {lab=vss}
N 1940 1160 1940 1090 {lab=zd}
N 1940 1090 1900 1090 {lab=zd}

C {sg13g2_pr/rppd.sym} 1900 100 0 0 {name=XRL1 w=1u l=76u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vdd/2, 20 kohm} 1880 80 0 1 0.2 0.2 {}
N 1900 0 1900 70 {lab=vdd}
N 1900 130 1900 150 {lab=vcm}
N 1900 150 1900 170 {lab=vcm}
N 1900 150 2200 150 {lab=vcm}

C {sg13g2_pr/rppd.sym} 1900 200 0 0 {name=XRL2 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vdd/4, 10 kohm} 1880 180 0 1 0.2 0.2 {}
N 1900 230 1900 250 {lab=vcm_bb}
N 1900 250 1900 270 {lab=vcm_bb}
N 1900 250 2200 250 {lab=vcm_bb}

C {sg13g2_pr/rppd.sym} 1900 300 0 0 {name=XRL3 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm} 1880 280 0 1 0.2 0.2 {}
N 1900 330 1900 360 {lab=lb}
C {lab_wire.sym} 1900 345 3 0 {name=l15 sig_type=std_logic lab=lb}

C {sg13g2_pr/sg13_lv_nmos.sym} 1880 390 0 0 {name=XMLB l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ladder off when disabled, drop under 2 mV} 1990 385 0 0 0.2 0.2 {}
N 1900 390 1900 420 {lab=vss}
N 1900 420 1900 440 {lab=vss}
C {lab_pin.sym} 1900 440 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 390 0 0 {name=l17 sig_type=std_logic lab=en}
