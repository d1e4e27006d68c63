core_test: drawn preselect alone, test mode .ac at 1 MHz, then normal mode at LO+300 MHz
.param f_lo=1e9
.param emf=6.3246m
.param t_edge=30p
.param t_high=230p

vdd vdd 0 {vdd}

* vmode is 1 for test mode, 0 for normal mode
vmode mode 0 1
btest test_src 0 v = {vdd} * v(mode)
rtest test_src tst 50
bvhold vhold_src 0 v = 1.4 * v(mode)
rvhold vhold_src vhold 50
ven en 0 {vdd}

* ib and vzg from the receiver's own bias cell, whose gm servo sets them over corners
.include build/netlist/bias.spice
xbias vdd ib_lnta ib ib_tia_i ib_tia_q vcm vcm_bb vzg vdd 0 bias
rtia_i ib_tia_i 0 12k
rtia_q ib_tia_q 0 12k
clnta ib_lnta 0 1p
ccm vcm 0 1p
ccmbb vcm_bb 0 1p

* four 25% phases with raised-cosine edges, stopped in test mode
.param t_rc = {t_edge*0.8/0.59}
.func ramp(y) {0.5*(1 - cos(pi*min(max(y/t_rc, 0), 1)))}
.func cycle(u) {u - floor(u*f_lo)/f_lo}
.func pulse25(u) {ramp(cycle(u)) - ramp(cycle(u) - t_high)}
bph0 ph0 0 v = {vdd} * (1 - v(mode)) * pulse25(time + 1/f_lo)
bph1 ph1 0 v = {vdd} * (1 - v(mode)) * pulse25(time + 0.75/f_lo)
bph2 ph2 0 v = {vdd} * (1 - v(mode)) * pulse25(time + 0.5/f_lo)
bph3 ph3 0 v = {vdd} * (1 - v(mode)) * pulse25(time + 0.25/f_lo)

* notch pre-driver and driver of lo_drv, one chain per phase
.subckt notch_driver ph loz vdd
xpn phb ph 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xpp phb ph vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
xdn loz phb 0 0 sg13_lv_nmos w=14u l=0.13u ng=3 m=1
xdp loz phb vdd vdd sg13_lv_pmos w=28u l=0.13u ng=6 m=1
.ends
xdrv0 ph0 loz0 vdd notch_driver
xdrv1 ph1 loz1 vdd notch_driver
xdrv2 ph2 loz2 vdd notch_driver
xdrv3 ph3 loz3 vdd notch_driver

* source, off-chip dc block, probe
vsrc src 0 dc 0 ac 1 sin(0 {emf} {f_lo+300e6})
rsrc src blk 50
cblock blk rin 100p
vprobe rin rfin 0

xpre rfin loz0 loz1 loz2 loz3 tst vhold ib vzg en vdd 0 preselect

.control
ac lin 1 1e6 1e6
let y_test = i(vprobe) / v(rfin)
let g_test_ms = real(y_test) * 1000
echo "g_test_ms = $&g_test_ms"

alter vmode dc = 0
save v(rfin) i(vprobe) v(loz0)
tran 10p 200n 0
meas tran loz_peak_v max v(loz0) from=100n to=200n
linearize v(rfin) i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata normal.txt v(rfin) i(vprobe)
.endc
.end
