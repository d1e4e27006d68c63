lnta_ac: lnta device gm into an ac short and its input capacitance at LO+12.5 MHz, biased from the bias cell
vdd vdd 0 {vdd}
xbias vdd ib_lnta ib_pre ib_tia_i ib_tia_q vcm vcm_bb vzg vdd 0 bias
cpre ib_pre 0 1p
rtia_i ib_tia_i 0 12k
rtia_q ib_tia_q 0 12k
ccm vcm 0 1p
ccmbb vcm_bb 0 1p
czg vzg 0 1p

* rfin at the preselect's dc level; the output keeps its own dc behind a large capacitor
vin rfin 0 dc 0.62 ac 1
xlnta rfin out vdd ib_lnta vdd 0 lnta
cshort out short 1n
vshort short 0 0

.control
ac lin 1 1.0125e9 1.0125e9
let gm_ms = mag(i(vshort)) * 1000
let y_in = -i(vin)
let c_in_pf = imag(y_in) / (2 * pi * 1.0125e9) * 1e12
let g_in_ms = real(y_in) * 1000
echo "gm_ms = $&gm_ms"
echo "c_in_pf = $&c_in_pf"
echo "g_in_ms = $&g_in_ms"
.endc
.end
