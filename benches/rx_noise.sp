rx_noise: NF estimate from two .noise runs, RF near LO+10 MHz with the switches as their on-resistance, baseband at 10 MHz, mixer factor from the LO duty
.include ../spice/tia.spice
.param f_lo=1e9

vdd vdd 0 {vdd}
vzero zero 0 0
xbias vdd ib_lnta ib_pre ib_tia_i ib_tia_q vcm vcm_bb vzg vdd 0 bias

* rf part: 50 ohm source, lnta, preselect with its notch paths open as near the lo (tst pulls the switch gates
* low, vhold low keeps the hold device off), mixer path 0 held on
vsrc src 0 dc 0 ac 1
rsrc src blk 50
cblock blk rfin 100p
xlnta rfin rfx vdd ib_lnta vdd 0 lnta
xpre rfin zero zero zero zero vdd zero ib_pre vzg vdd vdd 0 preselect
vrf rfx rfm 0
xmix rfm vdd zero zero zero bbi bbq bbin bbqn 0 mixer
* translated baseband load of the tia input, noiseless since the tia is in the baseband run
rload bbi cm 10 noisy=0
vcmbb cm 0 0.3
rterm_q bbq cm 1k noisy=0
rterm_in bbin cm 1k noisy=0
rterm_qn bbqn cm 1k noisy=0

* baseband part: the i tia with the mixer attached, switches off, its own bias current
xmixb rfb zero zero zero zero bip bqp bin bqn 0 mixer
crfb rfb 0 1p
rrfb rfb vcm 10k
xtia bip bin outp outn vcm ib_tia_i vdd 0 tia
xtiaq bqp bqn outqp outqn vcm ib_tia_q vdd 0 tia
cout_p outp 0 1p
cout_n outn 0 1p
cout_qp outqp 0 1p
cout_qn outqn 0 1p
iinj_p 0 bip dc 0 ac 0.5
iinj_n bin 0 dc 0 ac 0.5

* lo generation with its mixer and notch loads, for the duty that sets the mixer factor
.csparam half={vdd/2}
.csparam flo={f_lo}
vclk clk_src 0 pulse(0 {vdd} 0.5n 30p 30p {0.25/f_lo-30p} {0.5/f_lo})
rclk clk_src clk 50
vlorst lo_rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rlorst lo_rst_src lo_rst 1k
xdiv clk lo_rst ph0 ph1 ph2 ph3 vdd 0 lo_div
xdrv ph0 ph1 ph2 ph3 vdd zero lom0 lom1 lom2 lom3 loz0 loz1 loz2 loz3 vdd 0 lo_drv
xmixl rfl lom0 lom1 lom2 lom3 bbl0 bbl1 bbl2 bbl3 0 mixer
rbbl0 bbl0 vcm_bb 50
rbbl1 bbl1 vcm_bb 50
rbbl2 bbl2 vcm_bb 50
rbbl3 bbl3 vcm_bb 50
crfl rfl 0 1p
rrfl rfl 0 10k
xprel rinl loz0 loz1 loz2 loz3 zero zero ib_pre vzg vdd vdd 0 preselect
rinl rinl 0 50

.control
tran 1p 12n 0 2p
* one conducting pulse of phase 0 after the divider has started
meas tran lo_rise when v(lom0)=half rise=3
meas tran lo_fall when v(lom0)=half fall=1 td=lo_rise
let lo_duty = (lo_fall - lo_rise) * flo
echo "lo_duty = $&lo_duty"

ac lin 1 1.01e9 1.01e9
let hi = mag(i(vrf))
echo "rf_current_per_emf = $&hi"
noise v(bbi) vsrc lin 1 1.01e9 1.01e9
setplot noise1
* ngspice gives noise densities in V/sqrt(Hz)
let rf_in = inoise_spectrum * inoise_spectrum
echo "rf_inoise_v2 = $&rf_in"

ac lin 1 10e6 10e6
let zt = mag(v(outp) - v(outn))
echo "bb_zt_ohm = $&zt"
alter iinj_p ac = 0
alter iinj_n ac = 0
noise v(outp,outn) vsrc lin 1 10e6 10e6
setplot noise2
let bb_out = onoise_spectrum * onoise_spectrum
echo "bb_onoise_v2 = $&bb_out"
.endc
.end
