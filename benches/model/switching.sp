model_switching: notch and mixer with the LO running, tones at LO+10, LO+30 and LO+80 MHz, each block driven as in the receiver
.include ../../spice/tia.spice
.param f_lo=1e9
.param t_edge=30p
.param emf=6.3246m

vdd vdd 0 {vdd}
.param fclk={2*f_lo}
.param t_clk0=0
.include ../include/clock.spice

* lo, one chain for both blocks
vlorst lo_rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rlorst lo_rst_src lo_rst 1k
xdiv clk lo_rst ph0 ph1 ph2 ph3 vdd 0 lo_div
xdrv ph0 ph1 ph2 ph3 vdd 0 lom0 lom1 lom2 lom3 loz0 loz1 loz2 loz3 vdd 0 lo_drv

* notch: the preselect from the 50 ohm source, the lnta's input stood in by its capacitance
xbias_n vdd n_lnta n_pre n_tia_i n_tia_q n_vcm n_vcmbb n_vzg vdd 0 bias
rn_lnta n_lnta 0 12k
rn_tia_i n_tia_i 0 12k
rn_tia_q n_tia_q 0 12k
cn_vcm n_vcm 0 1p
cn_vcmbb n_vcmbb 0 1p
vsrc_n src1_n 0 dc 0 sin(0 {emf} {f_lo+10e6})
vsrc2_n src2_n src1_n dc 0 sin(0 {emf} {f_lo+30e6})
vsrc3_n src_n src2_n dc 0 sin(0 {emf} {f_lo+80e6})
rsrc_n src_n blk_n 50
cblk_n blk_n rfin_n 100p
clnta_n rfin_n 0 0.45p
vprobe_n rfin_n pin_n 0
xpre pin_n loz0 loz1 loz2 loz3 0 0 n_pre n_vzg vdd vdd 0 preselect

* mixer: driven by the lnta from a small tone at its input, into both tias
xbias_m vdd m_lnta m_pre m_tia_i m_tia_q m_vcm m_vcmbb m_vzg vdd 0 bias
cm_pre m_pre 0 1p
cm_vzg m_vzg 0 1p
cm_vcmbb m_vcmbb 0 1p
vsrc_m src1_m 0 dc 0 sin(0 {emf / 2} {f_lo+10e6})
vsrc2_m src2_m src1_m dc 0 sin(0 {emf / 2} {f_lo+30e6})
vsrc3_m src_m src2_m dc 0 sin(0 {emf / 2} {f_lo+80e6})
cblk_m src_m rfin_m 100p
rbias_m rfin_m rfin_dc 100k
vrfin_dc rfin_dc 0 dc 0.66
xlnta rfin_m rfx vdd m_lnta vdd 0 lnta
vprobe_m rfx mix_in 0
xmix mix_in lom0 lom1 lom2 lom3 bb_ip bb_qp bb_in bb_qn 0 mixer
vbb_ip bb_ip tia_ip 0
vbb_in bb_in tia_in 0
xtia_i tia_ip tia_in out_ip out_in m_vcm m_tia_i vdd 0 tia
xtia_q bb_qp bb_qn out_qp out_qn m_vcm m_tia_q vdd 0 tia
cout_ip out_ip 0 1p
cout_in out_in 0 1p
cout_qp out_qp 0 1p
cout_qn out_qn 0 1p

.control
* rfin's dc for the lnta from the preselect, solved first
op
let rfin_dc = v(rfin_n)
alter vrfin_dc dc = rfin_dc
save v(rfin_n) i(vprobe_n) v(rfx) i(vprobe_m) i(vbb_ip) i(vbb_in)
tran 10p 140n 0
linearize v(rfin_n) i(vprobe_n) v(rfx) i(vprobe_m) i(vbb_ip) i(vbb_in)
set wr_singlescale
set wr_vecnames
wrdata switching.txt v(rfin_n) i(vprobe_n) v(rfx) i(vprobe_m) i(vbb_ip) i(vbb_in)
.endc
.end
