tia_start: supply ramp from zero in 1 us, bias with both tias and the mixer
.include ../spice/tia.spice

vdd vdd 0 pwl(0 0 1u {vdd})

* bias enabled from the supply itself
xbias vdd ib_lnta ib_pre ib_i ib_q vcm vcm_bb vzg vdd 0 bias
clnta ib_lnta 0 1p
cpre ib_pre 0 1p
cvcm_bb vcm_bb 0 1p
cvzg vzg 0 1p

* mixer with phases 0 and 2 on, lnta output 300 ohm at vdd/2
xmix rf lo_on lo_off lo_on lo_off bip bqp bin bqn 0 mixer
rlo_on vdd lo_on 50
rlo_off lo_off 0 50
rrf_up vdd rf 600
rrf_down rf 0 600
crf rf 0 1p

xtia_i bip bin outp outn vcm ib_i vdd 0 tia
xtia_q bqp bqn oqp oqn vcm ib_q vdd 0 tia
cloadp outp 0 1p
cloadn outn 0 1p
cloadqp oqp 0 1p
cloadqn oqn 0 1p

.tran 1n 3.2u
.meas tran vout_cm_v find par('(v(outp) + v(outn))/2') at=3u
.meas tran vin_cm_v find par('(v(bip) + v(bin))/2') at=3u
.meas tran vcm_v find v(vcm) at=3u
.meas tran vout_q_cm_v find par('(v(oqp) + v(oqn))/2') at=3u
.meas tran cm_err_mv param='abs(vout_cm_v - vcm_v)*1000'
.meas tran cm_err_q_mv param='abs(vout_q_cm_v - vcm_v)*1000'
.end
