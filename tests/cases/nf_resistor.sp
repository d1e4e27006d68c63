nf_resistor: linear case with a known NF, measured and printed as rx_noise does
.param emf=6.3246m
.csparam emf_peak={emf}

* source into a 100 ohm input, 1 kohm and a 100 ohm + 1 pF path to op, 100 ohm from op to
* ground; the path conducts in the transient and is open in the small-signal runs
vsrc src 0 dc 0 ac 1 sin(0 {emf} 1.01e9)
rs src in 50
vpre in cell 0
rin cell 0 100
rb cell op 1k
rpath cell path 100
cpath path op 1p
rop op 0 100
iop 0 op dc 0 ac 0
rnotch in notch 1t
cnotch notch op 1f

* noiseless 10 mS transconductor into the mixer input, whose load is 20 ohm + 10 pF in the
* transient and 0.5 pF in the small-signal runs
glnta 0 rfx in 0 10m
rfx rfx 0 1meg noisy=0
vmix rfx rfm 0
cmix_off rfm 0 0.5p
rmix rfm mix 20
cmix mix 0 10p
rmixin rfm mixin 1t noisy=0
cmixin mixin 0 1f

* baseband: 20 uA peak at 10 MHz in the transient, and a 1 kohm transimpedance
ibb 0 bbp dc 0 sin(0 20u 10e6)
vbb_ip bbp 0 0
vbb_in bbn 0 0
iinj 0 b dc 0 ac 1
vtia_p b t 0
rbb t 0 1k

.control
ac lin 1 10e6 10e6
let zt = mag(v(t) / i(vtia_p))
echo "bb_zt_ohm = $&zt"

alter rpath = 1t
alter rmix = 1t
ac lin 1 1.01e9 1.01e9
let v_in = v(in)
let v_op = v(op)
let i_pre = i(vpre)
let y_mixin = i(vmix) / v(rfx)
set driven = $curplot
alter vsrc ac = 0
alter iop ac = 1
ac lin 1 1.01e9 1.01e9
let det = {$driven}.v_in * v(op) - v(in) * {$driven}.v_op
let y11 = ({$driven}.i_pre * v(op) - i(vpre) * {$driven}.v_op) / det
let y12 = ({$driven}.v_in * i(vpre) - v(in) * {$driven}.i_pre) / det
set open = $curplot
alter vsrc ac = 1
alter iop ac = 0

alter rpath = 100
alter rmix = 20
save v(in) v(op) i(vpre) v(rfx) i(vmix) i(vbb_ip) i(vbb_in)
tran 10p 140n 0
linearize v(in) v(op) i(vpre) v(rfx) i(vmix) i(vbb_ip) i(vbb_in)
let step = time[1] - time[0]
let first = floor(40n / step + 0.5)
let last = floor(140n / step + 0.5) - 1
let window = time[first,last]
let window_ns = (window[length(window) - 1] - window[0] + step) / 1n
echo "window_ns = $&window_ns"
let rf_bin = 2 * exp(-2*pi*j(1.01e9)*window)
let bb_bin = 2 * exp(-2*pi*j(10e6)*window)
let v_in = mean(v(in)[first,last] * rf_bin)
let v_op = mean(v(op)[first,last] * rf_bin)
let i_pre = mean(i(vpre)[first,last] * rf_bin)
let v_rf = mean(v(rfx)[first,last] * rf_bin)
let i_rf = mean(i(vmix)[first,last] * rf_bin)
let i_bb = mean((i(vbb_ip)[first,last] - i(vbb_in)[first,last]) * bb_bin)
let rf_emf = mag(i_rf) / emf_peak
let bb_emf = mag(i_bb) / emf_peak
echo "rf_current_per_emf = $&rf_emf"
echo "bb_current_per_emf = $&bb_emf"

let z_notch = (v_in - v_op) / (i_pre - {$open}.y11 * v_in - {$open}.y12 * v_op)
let r_notch = real(z_notch)
let c_notch = -1 / (2*pi*1.01e9*imag(z_notch))
let z_mixin = 1 / (i_rf / v_rf - {$driven}.y_mixin)
let r_mixin = real(z_mixin)
let c_mixin = -1 / (2*pi*1.01e9*imag(z_mixin))
echo "notch_ohm = $&r_notch"
echo "notch_f = $&c_notch"
delete all
alter rnotch = r_notch
alter cnotch = c_notch
alter rmixin = r_mixin
alter cmixin = c_mixin

alter rpath = 1t
alter rmix = 1t
ac lin 1 1.01e9 1.01e9
let rf_ac = mag(i(vmix))
echo "rf_current_ac_per_emf = $&rf_ac"
noise v(rfm) vsrc lin 1 1.01e9 1.01e9
let rf_in = inoise_spectrum * inoise_spectrum
echo "rf_inoise_v2 = $&rf_in"

alter iinj ac = 0
noise v(t) vsrc lin 1 10e6 10e6
let bb_out = onoise_spectrum * onoise_spectrum
echo "bb_onoise_v2 = $&bb_out"
.endc
.end
