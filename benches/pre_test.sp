pre_test: rfin-side cells, test mode .ac at 1 MHz, then normal mode at LO+300 MHz, LNTA disabled in both
.param f_lo=1e9
.param t_edge=30p
.param emf=6.3246m

vdd vdd 0 {vdd}
.param fclk={2*f_lo}
.param t_clk0=0
.include include/clock.spice

* mode lines as the controller drives them; vmode is 1 for test mode, 0 for normal mode
vmode mode 0 1
btest test_src 0 v = {vdd} * v(mode)
rtest test_src test 50
bloen lo_en_src 0 v = {vdd} * (1 - v(mode))
rloen lo_en_src lo_en 50
blorst lo_rst_src 0 v = {vdd} * v(mode)
rlorst lo_rst_src lo_rst 50
vlnta lnta_en_src 0 0
rlnta lnta_en_src lnta_en 50
vpre pre_en_src 0 {vdd}
rpre pre_en_src pre_en 50
bvhold vhold_src 0 v = 1.4 * v(mode)
rvhold vhold_src vhold 50

* source, off-chip dc block, probe
vsrc src 0 dc 0 ac 1 sin(0 {emf} {f_lo+300e6})
rsrc src blk 50
cblock blk rin 100p
vprobe rin rfin 0

xbias vdd ib_lnta ib_pre ib_tia_i ib_tia_q vcm vcm_bb vzg vdd 0 bias
xlnta rfin rfx lnta_en ib_lnta vdd 0 lnta
xpre rfin loz0 loz1 loz2 loz3 test vhold ib_pre vzg pre_en vdd 0 preselect
xdiv clk lo_rst ph0 ph1 ph2 ph3 vdd 0 lo_div
xdrv ph0 ph1 ph2 ph3 lo_en test lom0 lom1 lom2 lom3 loz0 loz1 loz2 loz3 vdd 0 lo_drv

* next stages that this bench leaves out: mixer input and gates, tia bias inputs
cmix rfx 0 1p
cgate0 lom0 0 0.3p
cgate1 lom1 0 0.3p
cgate2 lom2 0 0.3p
cgate3 lom3 0 0.3p
rtia_i ib_tia_i 0 12k
rtia_q ib_tia_q 0 12k
ccm vcm 0 1p
ccmbb vcm_bb 0 1p

.control
ac lin 1 1e6 1e6
let y_test = i(vprobe) / v(rfin)
let g_test_ms = real(y_test) * 1000
echo "g_test_ms = $&g_test_ms"

alter vmode dc = 0
save v(rfin) i(vprobe) v(xpre.xpath0.g)
tran 10p 200n 0
meas tran vg_peak_v max v(xpre.xpath0.g) from=100n to=200n
linearize v(rfin) i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata normal.txt v(rfin) i(vprobe)
.endc
.end
