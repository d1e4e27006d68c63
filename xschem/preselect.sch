v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -420 0 1 {name=p0 lab=rfin}
C {iopin.sym} -300 20 0 1 {name=p1 lab=lo0}
C {iopin.sym} -300 380 0 1 {name=p2 lab=lo1}
C {iopin.sym} -300 740 0 1 {name=p3 lab=lo2}
C {iopin.sym} -300 1100 0 1 {name=p4 lab=lo3}
C {iopin.sym} -300 1480 0 1 {name=p5 lab=tst}
C {iopin.sym} -300 1320 0 1 {name=p6 lab=vhold}
C {iopin.sym} -300 -740 0 1 {name=p7 lab=ib}
C {iopin.sym} -300 1200 0 1 {name=p8 lab=vzg}
C {iopin.sym} -300 1250 0 1 {name=p9 lab=en}
C {iopin.sym} -300 -880 0 1 {name=p10 lab=vdd}
C {iopin.sym} -300 1620 0 1 {name=p11 lab=vss}

N -300 -880 360 -880 {lab=vdd}
N 360 -880 400 -880 {lab=vdd}
N 400 -880 880 -880 {lab=vdd}
N 880 -880 920 -880 {lab=vdd}
N 920 -880 1280 -880 {lab=vdd}
N 1280 -880 1320 -880 {lab=vdd}
N 1320 -880 1560 -880 {lab=vdd}
N 1560 -880 1600 -880 {lab=vdd}

N -300 -740 220 -740 {lab=ib}
C {sg13g2_pr/rppd.sym} 250 -740 3 0 {name=XRGP w=0.5u l=770u model=rppd body=vss spiceprefix=X b=0 m=1}
T {pmos gate bias from the gm servo,
400 kohm, corner 80 kHz
so gm is flat from 1 MHz up} 215 -715 0 0 0.2 0.2 {}
N 280 -740 360 -740 {lab=gp}
N 360 -740 480 -740 {lab=gp}
N 480 -740 840 -740 {lab=gp}
C {lab_wire.sym} 700 -740 0 0 {name=l3 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -820 0 0 {name=XMEG l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos gate to vdd when disabled} 430 -830 0 0 0.2 0.2 {}
N 360 -790 360 -740 {lab=gp}
N 360 -850 360 -880 {lab=vdd}
N 360 -820 400 -820 {lab=vdd}
N 400 -820 400 -880 {lab=vdd}
N 300 -820 320 -820 {lab=en}
C {lab_pin.sym} 300 -820 0 0 {name=l4 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 480 -680 2 0 {name=XCGP model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
T {5 pF, twenty times the pmos gate} 500 -665 0 0 0.2 0.2 {}
N 480 -740 480 -710 {lab=gp}
N 480 -650 480 -420 {lab=rfin}

C {sg13g2_pr/sg13_lv_pmos.sym} 860 -740 0 0 {name=XMP l=0.13u w=195u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
T {current source at dc, gm at rf,
13 units of 3 fingers between the load's 13} 940 -760 0 0 0.2 0.2 {}
N 880 -770 880 -880 {lab=vdd}
N 880 -740 920 -740 {lab=vdd}
N 920 -740 920 -880 {lab=vdd}
N 880 -710 880 -620 {lab=op}
N 880 -620 880 -560 {lab=op}
N 880 -560 880 -450 {lab=op}
C {sg13g2_pr/rppd.sym} 740 -520 0 0 {name=XRB w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kohm dc feedback,
rfin at the nmos vgs} 725 -545 0 1 0.2 0.2 {}
N 740 -620 880 -620 {lab=op}
N 740 -620 740 -550 {lab=op}
N 740 -490 740 -420 {lab=rfin}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -420 0 0 {name=XMN l=0.13u w=75u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same density as the servo replica} 820 -400 0 1 0.2 0.2 {}
N 880 -390 880 -340 {lab=vss}
N 880 -420 920 -420 {lab=vss}
N 920 -420 920 -340 {lab=vss}
N 880 -340 920 -340 {lab=vss}
C {lab_pin.sym} 920 -340 0 1 {name=l5 sig_type=std_logic lab=vss}

C {sg13g2_pr/rppd.sym} 1180 -740 3 0 {name=XRGL w=0.5u l=770u model=rppd body=vss spiceprefix=X b=0 m=1}
T {dc bias, corner near 230 khz} 1150 -715 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 -740 0 0 {name=l1 sig_type=std_logic lab=ib}
N 1210 -740 1280 -740 {lab=gl}
N 1280 -740 1360 -740 {lab=gl}
N 1360 -740 1520 -740 {lab=gl}
C {lab_wire.sym} 1460 -740 0 0 {name=l2 sig_type=std_logic lab=gl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -820 0 0 {name=XMEL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load off when disabled} 1350 -830 0 0 0.2 0.2 {}
N 1280 -790 1280 -740 {lab=gl}
N 1280 -850 1280 -880 {lab=vdd}
N 1280 -820 1320 -820 {lab=vdd}
N 1320 -820 1320 -880 {lab=vdd}
N 1220 -820 1240 -820 {lab=en}
C {lab_pin.sym} 1220 -820 0 0 {name=l33 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 1360 -680 2 0 {name=XCGL model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
T {ac-couples the load pmos gate} 1380 -665 0 0 0.2 0.2 {}
N 1360 -740 1360 -710 {lab=gl}
N 1360 -650 1360 -560 {lab=op}

C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -740 0 0 {name=XLP l=0.13u w=65u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {third of xmp, one 5 um finger
beside each unit of xmp} 1640 -760 0 0 0.2 0.2 {}
N 1560 -770 1560 -880 {lab=vdd}
N 1560 -740 1600 -740 {lab=vdd}
N 1600 -740 1600 -880 {lab=vdd}
N 1100 -560 1360 -560 {lab=op}
N 1360 -560 1560 -560 {lab=op}
N 1560 -710 1560 -560 {lab=op}
N 1560 -560 1560 -480 {lab=op}
N 1560 -480 1560 -450 {lab=op}
T {voltage gain near 2, flat to 1.3 ghz} 1640 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -420 0 0 {name=XLN l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {third of xmn, diode, one finger
beside each 3-finger unit of xmn} 1640 -440 0 0 0.2 0.2 {}
N 1520 -420 1500 -420 {lab=op}
N 1500 -420 1500 -480 {lab=op}
N 1500 -480 1560 -480 {lab=op}
N 1560 -390 1560 -340 {lab=vss}
N 1560 -420 1600 -420 {lab=vss}
N 1600 -420 1600 -340 {lab=vss}
N 1560 -340 1600 -340 {lab=vss}
C {lab_pin.sym} 1600 -340 0 1 {name=l34 sig_type=std_logic lab=vss}

N -300 -420 100 -420 {lab=rfin}
N 100 -420 200 -420 {lab=rfin}
N 200 -420 480 -420 {lab=rfin}
N 480 -420 740 -420 {lab=rfin}
N 740 -420 840 -420 {lab=rfin}

N 880 -560 1100 -560 {lab=op}
C {lab_wire.sym} 1000 -560 0 0 {name=l7 sig_type=std_logic lab=op}
N 1100 -560 1100 20 {lab=op}
N 1100 20 1100 380 {lab=op}
N 1100 380 1100 740 {lab=op}
N 1100 740 1100 1100 {lab=op}

N 200 -420 200 -240 {lab=rfin}
N 200 -240 200 -60 {lab=rfin}
N 200 -60 200 300 {lab=rfin}
N 200 300 200 660 {lab=rfin}
N 200 660 200 1020 {lab=rfin}

C {preselect_path.sym} 380 0 0 0 {name=xpath0}
N 200 -60 280 -60 {lab=rfin}
N -300 20 280 20 {lab=lo0}
N 480 20 700 20 {lab=op}
N 700 20 1100 20 {lab=op}
N 340 120 340 180 {lab=vzg}
C {lab_pin.sym} 340 180 0 0 {name=l9 sig_type=std_logic lab=vzg}
N 380 120 380 160 {lab=tst}
C {lab_pin.sym} 380 160 0 0 {name=l10 sig_type=std_logic lab=tst}
N 420 120 420 140 {lab=vss}
C {lab_pin.sym} 420 140 0 0 {name=l11 sig_type=std_logic lab=vss}
N 480 -60 600 -60 {lab=n0}
C {lab_wire.sym} 540 -60 0 0 {name=l12 sig_type=std_logic lab=n0}
T {in test mode path 0 conducts through the hold device only} 520 45 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 580 -150 0 0 {name=XMH l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold on path 0, matches the normal-mode
path resistance with the 1/3 load} 690 -175 0 0 0.2 0.2 {}
N 200 -240 600 -240 {lab=rfin}
N 600 -240 600 -180 {lab=rfin}
N 600 -120 600 -60 {lab=n0}
N 600 -150 640 -150 {lab=vss}
C {lab_pin.sym} 640 -150 0 1 {name=l13 sig_type=std_logic lab=vss}
N 540 -150 560 -150 {lab=hg}
C {lab_pin.sym} 540 -150 0 0 {name=l14 sig_type=std_logic lab=hg}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -30 0 0 {name=XMHS l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shorts the path 0 r-c node, as wide as the hold} 790 -45 0 0 0.2 0.2 {}
N 600 -60 700 -60 {lab=n0}
N 700 0 700 20 {lab=op}
N 700 -30 740 -30 {lab=vss}
C {lab_pin.sym} 740 -30 0 1 {name=l15 sig_type=std_logic lab=vss}
N 640 -30 660 -30 {lab=hg}
C {lab_pin.sym} 640 -30 0 0 {name=l16 sig_type=std_logic lab=hg}

C {preselect_path.sym} 380 360 0 0 {name=xpath1}
N 200 300 280 300 {lab=rfin}
N -300 380 280 380 {lab=lo1}
N 480 380 1100 380 {lab=op}
N 340 480 340 540 {lab=vzg}
C {lab_pin.sym} 340 540 0 0 {name=l17 sig_type=std_logic lab=vzg}
N 380 480 380 520 {lab=tst}
C {lab_pin.sym} 380 520 0 0 {name=l18 sig_type=std_logic lab=tst}
N 420 480 420 500 {lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 300 0 1 {name=l20 sig_type=std_logic lab=n1}

C {preselect_path.sym} 380 720 0 0 {name=xpath2}
N 200 660 280 660 {lab=rfin}
N -300 740 280 740 {lab=lo2}
N 480 740 1100 740 {lab=op}
N 340 840 340 900 {lab=vzg}
C {lab_pin.sym} 340 900 0 0 {name=l21 sig_type=std_logic lab=vzg}
N 380 840 380 880 {lab=tst}
C {lab_pin.sym} 380 880 0 0 {name=l22 sig_type=std_logic lab=tst}
N 420 840 420 860 {lab=vss}
C {lab_pin.sym} 420 860 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 660 0 1 {name=l24 sig_type=std_logic lab=n2}

C {preselect_path.sym} 380 1080 0 0 {name=xpath3}
N 200 1020 280 1020 {lab=rfin}
N -300 1100 280 1100 {lab=lo3}
N 480 1100 1100 1100 {lab=op}
N 340 1200 340 1260 {lab=vzg}
C {lab_pin.sym} 340 1260 0 0 {name=l25 sig_type=std_logic lab=vzg}
N 380 1200 380 1240 {lab=tst}
C {lab_pin.sym} 380 1240 0 0 {name=l26 sig_type=std_logic lab=tst}
N 420 1200 420 1220 {lab=vss}
C {lab_pin.sym} 420 1220 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1020 0 1 {name=l28 sig_type=std_logic lab=n3}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=XMTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {test inverter} -180 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=XMTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {test inverter} -180 1560 0 0 0.2 0.2 {}
N 20 1390 20 1370 {lab=vdd}
N 20 1420 60 1420 {lab=vdd}
N 60 1420 60 1370 {lab=vdd}
N 20 1370 60 1370 {lab=vdd}
C {lab_pin.sym} 20 1370 0 0 {name=l29 sig_type=std_logic lab=vdd}
N -300 1480 -60 1480 {lab=tst}
N -20 1420 -60 1420 {lab=tst}
N -60 1420 -60 1480 {lab=tst}
N -60 1480 -60 1540 {lab=tst}
N -60 1540 -20 1540 {lab=tst}
N 20 1450 20 1480 {lab=tstb}
N 20 1480 20 1510 {lab=tstb}
N 20 1480 240 1480 {lab=tstb}
C {lab_wire.sym} 160 1480 0 0 {name=l30 sig_type=std_logic lab=tstb}
N 20 1570 20 1620 {lab=vss}
N 20 1540 60 1540 {lab=vss}
N 60 1540 60 1620 {lab=vss}
N -300 1620 20 1620 {lab=vss}
N 20 1620 60 1620 {lab=vss}
N 60 1620 320 1620 {lab=vss}
N 320 1620 360 1620 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 1420 0 0 {name=XMHP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold gate driver supplied from vhold} 420 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1540 0 0 {name=XMHN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold gate low in linear mode} 420 1560 0 0 0.2 0.2 {}
N -300 1320 320 1320 {lab=vhold}
N 320 1320 360 1320 {lab=vhold}
N 320 1320 320 1390 {lab=vhold}
N 320 1420 360 1420 {lab=vhold}
N 360 1420 360 1320 {lab=vhold}
N 240 1480 240 1420 {lab=tstb}
N 240 1420 280 1420 {lab=tstb}
N 240 1480 240 1540 {lab=tstb}
N 240 1540 280 1540 {lab=tstb}
N 320 1450 320 1480 {lab=hg}
N 320 1480 320 1510 {lab=hg}
N 320 1480 420 1480 {lab=hg}
C {lab_pin.sym} 420 1480 0 1 {name=l31 sig_type=std_logic lab=hg}
N 320 1570 320 1620 {lab=vss}
N 320 1540 360 1540 {lab=vss}
N 360 1540 360 1620 {lab=vss}
