rx_noise: NF estimate at LO+10 MHz, notch paths and mixer shown by their translated impedance from a short transient of the RF cells, TIA by its own .ac and .noise
.include ../spice/tia.spice
.param f_lo=1e9
.param emf=6.3246m
.csparam emf_peak={emf}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vzero zero 0 0
xbias vdd ib_lnta ib_pre ib_tia_i ib_tia_q vcm vcm_bb vzg vdd 0 bias

* source, -40 dBm at LO+10 MHz in the transient
vsrc src 0 dc 0 ac 1 sin(0 {emf} {f_lo+10e6})
rsrc src blk 50
cblock blk rfin 100p

* rf cells and lo; tst is low in the transient and high in the small-signal runs, where it
* opens the notch paths and holds every lo output low
vtst tst 0 0
xlnta rfin rfx vdd ib_lnta vdd 0 lnta
vpre rfin rfp 0
xpre rfp loz0 loz1 loz2 loz3 tst zero ib_pre vzg vdd vdd 0 preselect
.param fclk={2*f_lo}
.param t_edge=30p
.param t_clk0=0
.include include/clock.spice
vlorst lo_rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rlorst lo_rst_src lo_rst 1k
xdiv clk lo_rst ph0 ph1 ph2 ph3 vdd 0 lo_div
xdrv ph0 ph1 ph2 ph3 vdd tst lom0 lom1 lom2 lom3 loz0 loz1 loz2 loz3 vdd 0 lo_drv
vmix rfx rfm 0
xmix rfm lom0 lom1 lom2 lom3 bb_ip bb_qp bb_in bb_qn 0 mixer

* tia inputs as their own impedance at 10 MHz, set from the baseband run
vbb_ip bb_ip tia_ip 0
rtia_ip tia_ip ltia_ip 1
ltia_ip ltia_ip tia_dc 1n
vbb_in bb_in tia_in 0
rtia_in tia_in ltia_in 1
ltia_in ltia_in tia_dc 1n
rtia_qp bb_qp ltia_qp 1
ltia_qp ltia_qp tia_dc 1n
rtia_qn bb_qn ltia_qn 1
ltia_qn ltia_qn tia_dc 1n
vtia_dc tia_dc 0 0

* translated impedances of the notch paths and of the mixer input, open in the transient;
* rnotch keeps its thermal noise, which stands for the switches, R_N and the noise that the
* paths fold in from the LO harmonics
rnotch rfin notch 1t
cnotch notch xpre.op 1f
rmixin rfm mixin 1t noisy=0
cmixin mixin 0 1f
iop 0 xpre.op dc 0 ac 0

* baseband part: the i tia with a mixer attached, switches off
xmixb rfb zero zero zero zero bip bqp bin bqn 0 mixer
crfb rfb 0 1p
rrfb rfb vcm 10k
vtia_p bip tp 0
vtia_n bin tn 0
xtia tp tn outp outn vcm ib_tia_i vdd 0 tia
xtiaq bqp bqn outqp outqn vcm ib_tia_q vdd 0 tia
cout_p outp 0 1p
cout_n outn 0 1p
cout_qp outqp 0 1p
cout_qn outqn 0 1p
iinj_p 0 bip dc 0 ac 0.5
iinj_n bin 0 dc 0 ac 0.5

* ngspice's .noise does not run with KLU, which the project's options choose for every bench
.option sparse

.control
* tia input impedance and transimpedance; the stand-ins return to the tia input's own bias,
* because the mixer switches' overdrive at the slow corners depends on it
op
let bias = v(tp)
alter vtia_dc dc = bias
ac lin 1 10e6 10e6
let itia = i(vtia_p) - i(vtia_n)
let zt = mag(v(outp,outn) / itia)
echo "bb_zt_ohm = $&zt"
let r_in = real(v(tp,tn) / itia)
let l_in = imag(v(tp,tn) / itia) / (2*pi*10e6)
alter rtia_ip = r_in
alter rtia_in = r_in
alter rtia_qp = r_in
alter rtia_qn = r_in
alter ltia_ip = l_in
alter ltia_in = l_in
alter ltia_qp = l_in
alter ltia_qn = l_in

* preselect with its paths open, driven from the source and then from op
alter vtst dc = supply
ac lin 1 1.01e9 1.01e9
let v_in = v(rfin)
let v_op = v(xpre.op)
let i_pre = i(vpre)
let y_mixin = i(vmix) / v(rfx)
set driven = $curplot
alter vsrc ac = 0
alter iop ac = 1
ac lin 1 1.01e9 1.01e9
let det = {$driven}.v_in * v(xpre.op) - v(rfin) * {$driven}.v_op
let y11 = ({$driven}.i_pre * v(xpre.op) - i(vpre) * {$driven}.v_op) / det
let y12 = ({$driven}.v_in * i(vpre) - v(rfin) * {$driven}.i_pre) / det
set open = $curplot
alter vsrc ac = 1
alter iop ac = 0

* lo running, tones read over 40 to 140 ns
alter vtst dc = 0
save v(rfin) v(xpre.op) i(vpre) v(rfx) i(vmix) i(vbb_ip) i(vbb_in)
tran 10p 140n 0
linearize v(rfin) v(xpre.op) i(vpre) v(rfx) i(vmix) i(vbb_ip) i(vbb_in)
let step = time[1] - time[0]
let first = floor(40n / step + 0.5)
let last = floor(140n / step + 0.5) - 1
let window = time[first,last]
let window_ns = (window[length(window) - 1] - window[0] + step) / 1n
echo "window_ns = $&window_ns"
let rf_bin = 2 * exp(-2*pi*j(1.01e9)*window)
let bb_bin = 2 * exp(-2*pi*j(10e6)*window)
let v_in = mean(v(rfin)[first,last] * rf_bin)
let v_op = mean(v(xpre.op)[first,last] * rf_bin)
let i_pre = mean(i(vpre)[first,last] * rf_bin)
let v_rf = mean(v(rfx)[first,last] * rf_bin)
let i_rf = mean(i(vmix)[first,last] * rf_bin)
let i_bb = mean((i(vbb_ip)[first,last] - i(vbb_in)[first,last]) * bb_bin)
let rf_emf = mag(i_rf) / emf_peak
let bb_emf = mag(i_bb) / emf_peak
echo "rf_current_per_emf = $&rf_emf"
echo "bb_current_per_emf = $&bb_emf"

* the notch carries what the open preselect does not
let z_notch = (v_in - v_op) / (i_pre - {$open}.y11 * v_in - {$open}.y12 * v_op)
let r_notch = real(z_notch)
let c_notch = -1 / (2*pi*1.01e9*imag(z_notch))
echo "notch_ohm = $&r_notch"
echo "notch_f = $&c_notch"

* the mixer input with the lo running, less the stopped mixer
let z_mixin = 1 / (i_rf / v_rf - {$driven}.y_mixin)
let r_mixin = real(z_mixin)
let c_mixin = -1 / (2*pi*1.01e9*imag(z_mixin))
delete all
alter rnotch = r_notch
alter cnotch = c_notch
alter rmixin = r_mixin
alter cmixin = c_mixin

* rf noise at the mixer input
alter vtst dc = supply
ac lin 1 1.01e9 1.01e9
let rf_ac = mag(i(vmix))
echo "rf_current_ac_per_emf = $&rf_ac"
noise v(rfm) vsrc lin 1 1.01e9 1.01e9
* ngspice gives noise densities in V/sqrt(Hz)
let rf_in = inoise_spectrum * inoise_spectrum
echo "rf_inoise_v2 = $&rf_in"

* baseband noise
alter iinj_p ac = 0
alter iinj_n ac = 0
noise v(outp,outn) vsrc lin 1 10e6 10e6
let bb_out = onoise_spectrum * onoise_spectrum
echo "bb_onoise_v2 = $&bb_out"
.endc
.end
