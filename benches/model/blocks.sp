model_blocks: small-signal block parameters of one corner for the behavioural model
.include ../../spice/tia.spice
.param f_lo=1e9

vdd vdd 0 {vdd}

* every fixture has its own bias cell, because a preselect held in test mode pulls vzg
.subckt bias_fixture ib_lnta ib_pre ib_tia vcm vzg vdd
xbias vdd ib_lnta ib_pre ib_tia ib_tia_q vcm vcm_bb vzg vdd 0 bias
rtia_q ib_tia_q 0 12k
ccmbb vcm_bb 0 1p
czg vzg 0 1p
.ends

* preselect, normal mode with the lo stopped; rfin keeps its own dc behind 1 uF
xbias_n n_lnta n_pre n_tia n_vcm n_vzg vdd bias_fixture
rn_lnta n_lnta 0 12k
rn_tia n_tia 0 12k
vpn_ac pn_ac 0 dc 0 ac 1
cpn pn_ac rfin_n 1u
xpre_n rfin_n 0 0 0 0 0 0 n_pre n_vzg vdd vdd 0 preselect

* preselect in test mode: path 0 held on, its r-c node shorted
xbias_t t_lnta t_pre t_tia t_vcm t_vzg vdd bias_fixture
rt_lnta t_lnta 0 12k
rt_tia t_tia 0 12k
vhold_t hold_t 0 1.4
vpt_ac pt_ac 0 dc 0 ac 0
cpt pt_ac rfin_t 1u
xpre_t rfin_t 0 0 0 0 vdd hold_t t_pre t_vzg vdd vdd 0 preselect

* lnta as a two-port; port 1 at rfin's dc level, set from the preselect once solved
xbias_l l_lnta l_pre l_tia l_vcm l_vzg vdd bias_fixture
cl_pre l_pre 0 1p
rl_tia l_tia 0 12k
vl1 rfin_l 0 dc 0.6 ac 0
xlnta_l rfin_l out_l vdd l_lnta vdd 0 lnta
cl2 out_l port2_l 1n
vl2 port2_l 0 dc 0 ac 0

* mixer, path 0 on with the gate at vdd and 0.1 V lower, and every path off
vbb_dc bb_dc 0 dc 0.3
vlo_on lo_on 0 {vdd}
vlo_low lo_low 0 {vdd - 0.1}
vm_on m_on 0 dc 0 ac 0
xmix_on m_on lo_on 0 0 0 bb_dc bb_dc bb_dc bb_dc 0 mixer
vm_low m_low 0 dc 0 ac 0
xmix_low m_low lo_low 0 0 0 bb_dc bb_dc bb_dc bb_dc 0 mixer
vm_off m_off 0 dc 0 ac 0
xmix_off m_off 0 0 0 0 bb_dc bb_dc bb_dc bb_dc 0 mixer
vm_bb m_bb bb_dc dc 0 ac 0
xmix_bb 0 0 0 0 0 m_bb bb_dc bb_dc bb_dc 0 mixer

* tia feedback network alone
vf_in f_in 0 dc 0 ac 0
vf_out f_out 0 0
xfb_f f_in f_in2 f_out f_out2 0 tia_fb
vf_in2 f_in2 0 0
vf_out2 f_out2 0 0

* tia, differential current into its inputs
xbias_a a_lnta a_pre a_tia a_vcm a_vzg vdd bias_fixture
ra_lnta a_lnta 0 12k
ca_pre a_pre 0 1p
xtia_a inp_a inn_a outp_a outn_a a_vcm a_tia vdd 0 tia
ca_outp outp_a 0 1p
ca_outn outn_a 0 1p
vctl ctl 0 dc 0
bia_p 0 inp_a i = v(ctl)
bia_n inn_a 0 i = v(ctl)
ia_p 0 inp_a dc 0 ac 0
ia_n inn_a 0 dc 0 ac 0

.control
* operating point: rfin, the tia inputs and the mixer's baseband level
op
let rfin_dc = v(rfin_n)
let bb_level = v(inp_a)
echo "rfin_dc_v = $&rfin_dc"
echo "bb_level_v = $&bb_level"
alter vl1 dc = rfin_dc
alter vbb_dc dc = bb_level

* preselect at 1 mhz: normal-mode voltage gain, test-mode conductance and gain
alter @vpt_ac[acmag] = 1
ac lin 1 1e6 1e6
let a_pre = -real(v(xpre_n.op) / v(rfin_n))
let y_test = real(-i(vpt_ac) / v(rfin_t))
let h_test = real(v(xpre_t.op) / v(rfin_t))
echo "a_pre = $&a_pre"
echo "y_test_s = $&y_test"
echo "h_test = $&h_test"
alter @vpt_ac[acmag] = 0

* at LO+10 MHz: preselect capacitance, lnta port 1, mixer
alter @vl1[acmag] = 1
alter @vm_on[acmag] = 1
alter @vm_low[acmag] = 1
alter @vm_off[acmag] = 1
ac lin 1 1.01e9 1.01e9
let w = 2 * pi * 1.01e9
let c_in_pre = imag(-i(vpn_ac) / v(rfin_n)) / w
let y11 = -i(vl1) / v(rfin_l)
let y21 = -i(vl2) / v(rfin_l)
let z_on = -v(m_on) / i(vm_on)
let z_low = -v(m_low) / i(vm_low)
let z_off = -v(m_off) / i(vm_off)
let c_in_pre_v = c_in_pre
let y11_r = real(y11)
let y11_i = imag(y11)
let y21_r = real(y21)
let y21_i = imag(y21)
let z_on_r = real(z_on)
let z_on_i = imag(z_on)
let z_low_r = real(z_low)
let z_off_i = imag(z_off)
echo "c_in_pre_f = $&c_in_pre_v"
echo "y11_r = $&y11_r"
echo "y11_i = $&y11_i"
echo "y21_r = $&y21_r"
echo "y21_i = $&y21_i"
echo "z_on_r = $&z_on_r"
echo "z_on_i = $&z_on_i"
echo "z_low_r = $&z_low_r"
echo "z_off_i = $&z_off_i"
alter @vl1[acmag] = 0
alter @vm_on[acmag] = 0
alter @vm_low[acmag] = 0
alter @vm_off[acmag] = 0

* lnta port 2
alter @vl2[acmag] = 1
ac lin 1 1.01e9 1.01e9
let y12 = -i(vl1) / v(out_l)
let y22 = -i(vl2) / v(out_l)
let y12_r = real(y12)
let y12_i = imag(y12)
let y22_r = real(y22)
let y22_i = imag(y22)
echo "y12_r = $&y12_r"
echo "y12_i = $&y12_i"
echo "y22_r = $&y22_r"
echo "y22_i = $&y22_i"
alter @vl2[acmag] = 0

* baseband: c_bb, the feedback network and the tia, at 10 and 30 mhz
alter @vm_bb[acmag] = 1
alter @vf_in[acmag] = 1
alter @ia_p[acmag] = 0.5
alter @ia_n[acmag] = 0.5
ac lin 3 10e6 30e6
let w_bb = 2 * pi * frequency
let c_bb = imag(-i(vm_bb) / v(m_bb)) / w_bb
let y_f = i(vf_out)
let z_tin = v(inp_a) - v(inn_a)
let c_bb_10 = c_bb[0]
let y_f_r10 = real(y_f[0])
let y_f_i10 = imag(y_f[0])
let z_tin_r30 = real(z_tin[2])
let z_tin_i30 = imag(z_tin[2])
echo "c_bb_f = $&c_bb_10"
echo "y_f_r = $&y_f_r10"
echo "y_f_i = $&y_f_i10"
echo "z_tin_r30 = $&z_tin_r30"
echo "z_tin_i30 = $&z_tin_i30"
let y_f_r30 = real(y_f[2])
let y_f_i30 = imag(y_f[2])
echo "y_f_r30 = $&y_f_r30"
echo "y_f_i30 = $&y_f_i30"

* tia output against a differential dc input current, for its output limit
set wr_singlescale
set wr_vecnames
dc vctl -2m 2m 20u
let out_diff = v(outp_a) - v(outn_a)
wrdata tia_dc.txt out_diff
.endc
.end
