bias_start: supply ramp from zero, bias with the cells it feeds
.param t_ramp=200n
.param i_typ=50u

vdd vdd 0 pwl(0 0 10n 0 {10n+t_ramp} {vdd})
vmode_on on 0 pwl(0 0 10n 0 {10n+t_ramp} {vdd})

xbias on ib_lnta_out ib_pre ib_tia_i ib_tia_q vcm vcm_bb vzg vdd 0 bias
vprobe ib_lnta_out ib_lnta 0
xlnta rfin rfx on ib_lnta vdd 0 lnta
xpre rfin zero zero zero zero zero zero ib_pre vzg on vdd 0 preselect
vzero zero 0 0
rsrc rfin blk 50
cblock blk 0 100p
cmix rfx 0 1p
rtia_i ib_tia_i 0 12k
rtia_q ib_tia_q 0 12k
ccm vcm 0 1p
ccmbb vcm_bb 0 1p

.tran 0.2n 1.5u 0 0.5n
.meas tran t_supply when v(vdd)='0.9*vdd' rise=1
.meas tran t_ref when i(vprobe)='0.5*i_typ' rise=1
.meas tran start_ns param='max(0, t_ref-t_supply)*1e9'
.meas tran i_ref_ua avg i(vprobe) from=1.4u to=1.5u
.end
