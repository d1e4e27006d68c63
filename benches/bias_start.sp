bias_start: supply ramp from zero, bias with the cells it feeds, reference current and gm servo
.param t_ramp=200n
.param i_typ=50u

vdd vdd 0 pwl(0 0 10n 0 {10n+t_ramp} {vdd})
vmode_on on 0 pwl(0 0 10n 0 {10n+t_ramp} {vdd})

xbias on ib_lnta ib_pre ib_tia_i ib_tia_q vcm vcm_bb vzg vdd 0 bias
xlnta rfin rfx on ib_lnta vdd 0 lnta
xpre rfin zero zero zero zero zero zero ib_pre vzg on vdd 0 preselect
vzero zero 0 0
rsrc rfin blk 50
cblock blk 0 100p
cmix rfx 0 1p
vprobe ib_tia_i tia_i_load 0
rtia_i tia_i_load 0 12k
rtia_q ib_tia_q 0 12k
ccm vcm 0 1p
ccmbb vcm_bb 0 1p

.csparam supply={vdd}
.csparam i_half={0.5*i_typ}

.control
tran 0.2n 1.5u 0 0.5n
let level = 0.9*supply
meas tran t_supply when v(vdd)=$&level rise=1
meas tran t_ref when i(vprobe)=$&i_half rise=1
meas tran i_ref avg i(vprobe) from=1.4u to=1.5u

* the gm servo behind the lnta gate and the preselect pmos bias
meas tran vg_final avg v(ib_lnta) from=1.4u to=1.5u
let vg_near = 0.95*vg_final
meas tran t_servo when v(ib_lnta)=$&vg_near rise=1

let start_ns = t_ref - t_supply
if start_ns < 0
  let start_ns = 0
end
let servo_ns = t_servo - t_supply
if servo_ns < 0
  let servo_ns = 0
end
let start_ns = start_ns*1e9
let servo_ns = servo_ns*1e9
let i_ref_ua = i_ref*1e6
echo "start_ns = $&start_ns"
echo "servo_ns = $&servo_ns"
echo "i_ref_ua = $&i_ref_ua"
.endc
.end
