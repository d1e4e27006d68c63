model_lnta_im3: lnta alone, two tones at LO+80 and LO+150 MHz into an ac short, for its third-order term
.param f_lo=1e9
.param v_tone=30m

vdd vdd 0 {vdd}
xbias vdd ib_lnta ib_pre ib_tia_i ib_tia_q vcm vcm_bb vzg vdd 0 bias
cpre ib_pre 0 1p
rtia_i ib_tia_i 0 12k
rtia_q ib_tia_q 0 12k
ccm vcm 0 1p
ccmbb vcm_bb 0 1p
czg vzg 0 1p

* rfin at the preselect's dc level, written by the bench; the output keeps its own dc
vin rfin_dc 0 dc 0.66
vtone1 rfin_t1 rfin_dc dc 0 sin(0 {v_tone} {f_lo+80e6})
vtone2 rfin rfin_t1 dc 0 sin(0 {v_tone} {f_lo+150e6})
xlnta rfin out vdd ib_lnta vdd 0 lnta
cshort out short 1n
vshort short 0 0

.control
save i(vshort)
tran 5p 110n 0
linearize i(vshort)
set wr_singlescale
set wr_vecnames
wrdata lnta_im3.txt i(vshort)
.endc
.end
