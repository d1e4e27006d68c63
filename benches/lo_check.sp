lo_check: divider and LO drivers with mixer and notch gate loads
.param fclk=2e9
.csparam tlo={2/fclk}
.csparam half={vdd/2}
.csparam supply={vdd}

* supply of the LO cells alone, the next stages have their own
vsup vlo 0 {vdd}
vdd vdd 0 {vdd}

* clock through 50 ohm with 30 ps edges, first rising edge from 1 ns
.param t_edge=30p
.param t_clk0=1n
.include include/clock.spice

* controller levels: reset until 3 ns, test mode from 42 ns, LO disabled from 46 ns
vrst rsts 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rrst rsts rst 1k
ven ens 0 pwl(0 {vdd} 46n {vdd} 46.1n 0)
ren ens lo_en 1k
vtst tsts 0 pwl(0 0 42n 0 42.1n {vdd} 46n {vdd} 46.1n 0)
rtst tsts tst 1k

xdiv clk rst ph0 ph1 ph2 ph3 vlo 0 lo_div
xdrv ph0 ph1 ph2 ph3 lo_en tst lom0 lom1 lom2 lom3 loz0 loz1 loz2 loz3 vlo 0 lo_drv

* next stages: the mixer switches with their baseband at vcm_bb, and the notch paths of the
* preselect biased from the bias cell
xbias vdd ib_lnta ib_pre ib_tia_i ib_tia_q vcm vcm_bb vzg vdd 0 bias
xmix rfx lom0 lom1 lom2 lom3 bb_ip bb_qp bb_in bb_qn 0 mixer
rbb_ip bb_ip vcm_bb 50
rbb_qp bb_qp vcm_bb 50
rbb_in bb_in vcm_bb 50
rbb_qn bb_qn vcm_bb 50
crfx rfx 0 1p
rrfx rfx 0 10k
xpre rfin loz0 loz1 loz2 loz3 tst zero ib_pre vzg vdd vdd 0 preselect
vzero zero 0 0
rsrc rfin blk 50
cblock blk 0 100p
clnta ib_lnta 0 1p
rtia_i ib_tia_i 0 12k
rtia_q ib_tia_q 0 12k

.control
* a 4 ps step moved gap_ps by +0.05 ps and duty_pct by -0.006 points against a 2 ps step
* at ff_cold, where the gap is smallest (doc/failures/cpu_budget.rst)
tran 1p 50n 0 4p

* settled window from 20 ns, sixteen LO periods
let failed = 0
let cycles = 16
let t0 = -1
meas tran t0 when v(lom0)=half rise=1 td=20n
if t0 < 0
  let failed = 1
  let t0 = 20n
end

let duty_min = 1
let duty_max = 0
let gap_min = 1
let lag_min = 1
let lag_max = 0
let n = 0
while n < cycles
  let k = 0
  while k < 4
    let nxt = k + 1
    if nxt > 3
      let nxt = 0
    end
    let rk = -1
    let fk = -1
    let rn = -1
    let edge = n + 1
    let start = t0 - tlo/8
    meas tran rk when v(lom$&k)=half rise=$&edge td=start
    if rk > 0
      meas tran fk when v(lom$&k)=half fall=1 td=rk
      meas tran rn when v(lom$&nxt)=half rise=1 td=rk
    end
    if rk < 0 or fk < 0 or rn < 0
      let failed = 1
    else
      let duty = (fk - rk)/tlo
      let gap = rn - fk
      let lag = (rn - rk)/tlo
      if duty < duty_min
        let duty_min = duty
      end
      if duty > duty_max
        let duty_max = duty
      end
      if gap < gap_min
        let gap_min = gap
      end
      if lag < lag_min
        let lag_min = lag
      end
      if lag > lag_max
        let lag_max = lag
      end
    end
    let k = k + 1
  end
  let n = n + 1
end

* divider outputs alone, so that a faster clock can be judged without the drivers
let div_failed = 0
let div_ok = 1
let k = 0
while k < 4
  let nxt = k + 1
  if nxt > 3
    let nxt = 0
  end
  let p_first = -1
  let p_last = -1
  let p_next = -1
  let p_peak = 0
  meas tran p_first when v(ph$&k)=half rise=1 td=20n
  meas tran p_last when v(ph$&k)=half rise=$&cycles td=20n
  if p_first > 0
    meas tran p_next when v(ph$&nxt)=half rise=1 td=p_first
  end
  meas tran p_peak max v(ph$&k) from=20n to=40n
  if p_first < 0 or p_last < 0 or p_next < 0
    let div_failed = 1
  else
    let period = (p_last - p_first)/(cycles - 1)
    let lag = (p_next - p_first)/tlo
    if abs(period/tlo - 1) > 0.01 or lag < 0.15 or lag > 0.35 or p_peak < 0.9*supply
      let div_ok = 0
    end
  end
  let k = k + 1
end

meas tran isup avg i(vsup) from=20n to=40n

* outputs with test mode set, then with the LO disabled
let stop_max = 0
foreach out lom0 lom1 lom2 lom3 loz0 loz1 loz2 loz3
  meas tran hi_test max v($out) from=43.5n to=46n
  meas tran lo_test min v($out) from=43.5n to=46n
  meas tran hi_off max v($out) from=47.5n to=50n
  meas tran lo_off min v($out) from=47.5n to=50n
  foreach level hi_test lo_test hi_off lo_off
    if abs($level) > stop_max
      let stop_max = abs($level)
    end
  end
end

let power_mw = -isup*supply*1000
let stop_mv = stop_max*1000
echo "power_mw = $&power_mw"
echo "stop_mv = $&stop_mv"

if div_failed = 0
  echo "toggle_ok = $&div_ok"
else
  echo "lo_check: a divider output did not toggle, no toggle_ok"
end

if failed = 0
  * worst duty is the one farthest from a quarter
  let duty_pct = 100*duty_min
  if (duty_max - 0.25) > (0.25 - duty_min)
    let duty_pct = 100*duty_max
  end
  let gap_ps = gap_min*1e12
  let order_ok = 0
  if lag_min > 0.15 and lag_max < 0.35
    let order_ok = 1
  end
  echo "duty_pct = $&duty_pct"
  echo "gap_ps = $&gap_ps"
  echo "order_ok = $&order_ok"
else
  echo "lo_check: a phase edge was not found in the window, no duty, gap or order"
end
.endc
.end
