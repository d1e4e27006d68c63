.subckt tia inp inn outp outn vcm ib vdd vss
xcore inp inn outp outn outp outn vcm ib vdd vss tia_core
.ends tia

* the ota outputs have their own ports so that a bench can open the loop there
.subckt tia_core inp inn outp outn drvp drvn vcm ib vdd vss

* bias diode, takes ib from the bias block
XMIB ib ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=2

* input sinks, 7.5 x ib, drop vcm - 0.3 V across r_f
XMSA inp ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=15
XMSB inn ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=15

* ota inverting from inp to outp
xota inn inp drvp drvn cmc ib vdd vss ota
xcmfb outp outn vcm cmc ib vdd vss cmfb
xfb inp inn outp outn vss tia_fb
.ends tia_core
