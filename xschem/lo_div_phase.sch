v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starts on the late latch edge and
ends on the early one, small to
load the latch lightly} 110 -148 0 0 0.2 0.2 {}
T {output buffer,
fanout 2.5} 400 -215 0 0 0.2 0.2 {}
T {drives the wire and the
gating NAND of lo_drv} 700 -215 0 0 0.2 0.2 {}
T {wire to lo_drv} 855 170 0 0 0.2 0.2 {}
N -320 -260 880 -260 {lab=vdd}
N -320 260 880 260 {lab=vss}
N -320 -190 -20 -190 {lab=b}
N -140 -190 -140 190 {lab=b}
N -320 0 -20 0 {lab=a}
N -20 -90 -20 190 {lab=a}
N 20 -260 20 -220 {lab=vdd}
N 20 -220 20 -190 {lab=vdd}
N 20 -160 20 -120 {lab=pm}
N 20 -90 80 -90 {lab=vdd}
N 20 -60 20 160 {lab=p}
N -100 160 -100 130 {lab=p}
N -100 130 20 130 {lab=p}
N 20 190 20 220 {lab=vss}
N 20 220 20 260 {lab=vss}
N -100 190 -100 220 {lab=vss}
N -100 220 -100 260 {lab=vss}
N 20 0 300 0 {lab=p}
N 300 -190 300 190 {lab=p}
N 340 -160 340 160 {lab=q}
N 340 -260 340 -220 {lab=vdd}
N 340 -220 340 -190 {lab=vdd}
N 340 190 340 220 {lab=vss}
N 340 220 340 260 {lab=vss}
N 340 0 600 0 {lab=q}
N 600 -190 600 190 {lab=q}
N 640 -160 640 160 {lab=ph}
N 640 -260 640 -220 {lab=vdd}
N 640 -220 640 -190 {lab=vdd}
N 640 190 640 220 {lab=vss}
N 640 220 640 260 {lab=vss}
N 640 0 1000 0 {lab=ph}
N 840 0 840 100 {lab=ph}
N 840 160 840 260 {lab=vss}
C {ipin.sym} -320 0 0 0 {name=p1 lab=a}
C {ipin.sym} -320 -190 0 0 {name=p2 lab=b}
C {opin.sym} 1000 0 0 0 {name=p3 lab=ph}
C {iopin.sym} -320 -260 2 0 {name=p4 lab=vdd}
C {iopin.sym} -320 260 2 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 190 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -90 2 0 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -190 0 0 {name=M4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 190 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -190 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 190 0 0 {name=M7 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -190 0 0 {name=M8 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 130 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_wire.sym} 160 0 0 0 {name=l2 lab=p}
C {lab_wire.sym} 460 0 0 0 {name=l3 lab=q}
