nf_resistor: resistor-only case with a known NF, printed as rx_noise prints its quantities
* rf part: 50 ohm source into a 50 ohm input resistor, F_RF = 2
vsrc src 0 dc 0 ac 1
rs src in 50
vprobe in out 0
rin out 0 50

* baseband part: 1 kohm transimpedance with its own thermal noise
ibb 0 b dc 0 ac 1
rbb b 0 1k

.control
* an ideal 25% LO, so the mixer factor is 0.45
echo "lo_duty = 0.25"
ac lin 1 1.01e9 1.01e9
let hi = mag(i(vprobe))
echo "rf_current_per_emf = $&hi"
noise v(out) vsrc lin 1 1.01e9 1.01e9
setplot noise1
let rf_in = inoise_spectrum * inoise_spectrum
echo "rf_inoise_v2 = $&rf_in"
ac lin 1 10e6 10e6
let zt = mag(v(b))
echo "bb_zt_ohm = $&zt"
noise v(b) ibb lin 1 10e6 10e6
setplot noise2
let bb_out = onoise_spectrum * onoise_spectrum
echo "bb_onoise_v2 = $&bb_out"
.endc
.end
