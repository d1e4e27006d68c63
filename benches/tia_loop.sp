tia_loop: differential and common-mode loop gain of the tia with its mixer, Middlebrook double injection at the ota outputs
.include ../spice/tia.spice

* supply and bias
vdd vdd 0 {vdd}
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 10k
iib vdd ib 50u
iibq vdd ibq 50u

* i channel, loop opened between the ota outputs and the output nets
xdut bip bin outp outn drvp drvn vcm ib vdd 0 tia_core
vinjp outp drvp dc 0 ac 0
vinjn outn drvn dc 0 ac 0
iinjp 0 drvp dc 0 ac 0
iinjn 0 drvn dc 0 ac 0
cloadp outp 0 1p
cloadn outn 0 1p

* q channel holds the q baseband nodes at their bias
xq bqp bqn oqp oqn vcm ibq vdd 0 tia
cloadqp oqp 0 1p
cloadqn oqn 0 1p

* mixer with gate levels from the lo driver, lnta output as 300 ohm || 1 pF
xmix rf lo0 lo1 lo2 lo3 bip bqp bin bqn 0 mixer
vlo0 lo0_src 0 {vdd}
vlo1 lo1_src 0 0
vlo2 lo2_src 0 {vdd}
vlo3 lo3_src 0 0
rlo0 lo0_src lo0 50
rlo1 lo1_src lo1 50
rlo2 lo2_src lo2 50
rlo3 lo3_src lo3 50
vrf rf_src 0 {vdd/2}
rrf rf_src rf 300
crf rf 0 1p

* baseband current for the closed-loop response
iinp 0 bip dc 0 ac 0
iinn 0 bin dc 0 ac 0

.control
set units=degrees

* probe check: Tv and Ti made from a known loop gain must give it back, with its margin
ac dec 50 1e4 1e10
let s = j(2*pi*frequency)
let tref = 100/((1 + s/(2*pi*1e6))*(1 + s/(2*pi*1e8)))
let ratio = 0.3*(1 + s/(2*pi*3e7))
let tv = tref*(1 + ratio) + ratio
let ti = tref*(1 + 1/ratio) + 1/ratio
let tt = (tv*ti - 1)/(tv + ti + 2)
let check_err = vecmax(mag(tt/tref - 1))

* analytic margin of tref is 52.56 degrees at 78.6 MHz
let pm_ref = 52.56
let ugf_ref = 78.61e6

* cases: 0 probe check, 1 cm and 2 dm with phases 0 and 2 on, 3 dm and 4 cm with every switch off
* the margins are read with every switch off, where the source impedance and so the loop gain are highest
* results stay in variables, since each analysis opens a plot of its own
set got_dm = 0
set got_cm = 0
set got_cm_on = 0
foreach case 0 1 2 3 4
  if $case gt 0
    set sg = 1
    set ph = 0
    if $case eq 2
      set sg = -1
      set ph = 180
    end
    if $case eq 3
      set sg = -1
      set ph = 180
      alter vlo0 dc=0
      alter vlo2 dc=0
    end

    * voltage injection
    alter @iinjp[acmag]=0
    alter @iinjn[acmag]=0
    alter @vinjp[acmag]=0.5
    alter @vinjn[acmag]=0.5
    alter @vinjn[acphase]=$ph
    ac dec 50 1e4 1e10
    let tv = -(v(drvp) + $sg*v(drvn))/(v(outp) + $sg*v(outn))
    set vplot = $curplot

    * current injection
    alter @vinjp[acmag]=0
    alter @vinjn[acmag]=0
    alter @iinjp[acmag]=1
    alter @iinjn[acmag]=1
    alter @iinjn[acphase]=$ph
    ac dec 50 1e4 1e10
    let iz = (i(vinjp) + $sg*i(vinjn))/2
    let ti = (1 + iz)/(-iz)
    let tt = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  end

  * first fall of |T| through 1, interpolated on log f
  let tm = mag(tt)
  let tp = cph(tt)
  let lf = log10(frequency)
  let n = length(tm)
  let k = 1
  let hit = 0
  while k lt n
    if hit eq 0
      if tm[k-1] ge 1
        if tm[k] lt 1
          let w = log10(tm[k-1])/(log10(tm[k-1]) - log10(tm[k]))
          let ugf = 10^(lf[k-1] + w*(lf[k] - lf[k-1]))
          let pm = 180 + tp[k-1] + w*(tp[k] - tp[k-1])
          let hit = 1
        end
      end
    end
    let k = k + 1
  end
  if abs(tp[0]) gt 45
    let hit = 0
    echo "error: loop gain of case $case is not negative feedback at low frequency"
  end

  if $case eq 0
    let bad = 1
    if hit eq 1
      if abs(pm - pm_ref) lt 0.5
        if abs(ugf/ugf_ref - 1) lt 0.01
          if check_err lt 1e-6
            let bad = 0
          end
        end
      end
    end
    if bad eq 1
      echo "error: the probe check does not return its known loop gain"
    end
  end
  if $case eq 1
    if hit eq 1
      set pm_cm_on = $&pm
      set got_cm_on = 1
    else
      echo "error: the common-mode loop with phases 0 and 2 on has no unity crossing"
    end
  end

  * phases 0 and 2 join bb_ip and bb_in through two switches, so this loop may stay below 1
  if $case eq 2
    let peak = 20*log10(vecmax(tm))
    set tdm_on_db = $&peak
  end
  if $case eq 3
    if hit eq 1
      let ugf_mhz = ugf/1e6
      set pm_dm = $&pm
      set ugf_dm = $&ugf_mhz
      set got_dm = 1
    else
      echo "error: the differential loop has no unity crossing"
    end
  end
  if $case eq 4
    if hit eq 1
      let ugf_mhz = ugf/1e6
      set pm_cm = $&pm
      set ugf_cm = $&ugf_mhz
      set got_cm = 1
    else
      echo "error: the common-mode loop has no unity crossing"
    end
  end
end

* closed-loop transimpedance, every switch off
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
alter @iinp[acmag]=0.5
alter @iinn[acmag]=0.5
alter @iinn[acphase]=180
ac dec 100 1e5 1e9
let z = v(outp) - v(outn)
let zm = mag(z)/mag(z[0])
let zp = cph(z) - cph(z[0])
meas ac f0_hz when zp=-90
meas ac q find zm at=f0_hz
meas ac bw_hz when zm=0.70711 fall=1
meas ac g30 find zm at=30e6

if $got_dm eq 1
  echo "pm_dm_deg = $pm_dm"
  echo "ugf_dm_mhz = $ugf_dm"
end
if $got_cm eq 1
  echo "pm_cm_deg = $pm_cm"
  echo "ugf_cm_mhz = $ugf_cm"
end
if $got_cm_on eq 1
  echo "pm_cm_on_deg = $pm_cm_on"
end
echo "tdm_on_db = $tdm_on_db"
let rt_ohm = mag(z[0])
let f0_mhz = f0_hz/1e6
let bw_mhz = bw_hz/1e6
let g30_db = 20*log10(g30)
echo "rt_ohm = $&rt_ohm"
echo "f0_mhz = $&f0_mhz"
echo "bw_mhz = $&bw_mhz"
echo "g30_db = $&g30_db"
.endc
.end
