* Coedra whole transistor loop: M = {m}, band {band}, trim {trim}, {tag}
{header}
{cells}
.include {stdcells}
{levels}

* supplies and enable, high at the operating point
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vss vss 0 0
Ven en 0 {vdd}

* reference, 50 ohm with 100 ps edges (its delay is altered at the alignment stop)
Vref src 0 PULSE(0 {vdd} {td_ref} 100p 100p 3.9n 8n)
Rsrc src ref_in 50

* control pins (run is altered at the release)
Vpreset preset 0 0
Vrun run 0 PULSE(0 {vdd} 1 100p 100p 1 2)
Vvsel1 vsel1 0 0
Vvsel0 vsel0 0 0
Vm1 m1 0 {m1}
Vm0 m0 0 {m0}
Vband4 band4 0 {band4}
Vband3 band3 0 {band3}
Vband2 band2 0 {band2}
Vband1 band1 0 {band1}
Vband0 band0 0 {band0}
Vtrim4 trim4 0 {trim4}
Vtrim3 trim3 0 {trim3}
Vtrim2 trim2 0 {trim2}
Vtrim1 trim1 0 {trim1}
Vtrim0 trim0 0 {trim0}

xcore ref_in ref clk_p clk_n m1 m0 band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ preset run vsel1 vsel0 en div up dn vdd vcc vss pll_core

* output load
Cclkp clk_p 0 150f
Cclkn clk_n 0 150f

* ideal bench holds on the filter's four nodes
.model swhold sw(vt=0.5 vh=0.1 ron=10 roff=1e13)
Vhold hold 0 {vhold}
Vfilter hfilter 0 PULSE(1 0 1 50p 50p 1 2)
Shvs hold xcore.vs hfilter 0 swhold
Shvctrl hold xcore.vctrl hfilter 0 swhold
Shcc hold xcore.xdlf.cc hfilter 0 swhold
Shcf hold xcore.xdlf.cf hfilter 0 swhold

* ideal bench holds on the FVC servo's slow nodes (vr at the held vs and its offset), opened by the
* search and closed again at the servo's own settled values
Vvo hvo 0 {vo_guess}
Vvr hvr 0 {vr_guess}
Vvsrv hvsrv 0 {vsrv_guess}
Vservo hservo 0 PULSE(1 0 1 50p 50p 1 2)
Shvo hvo xcore.xfvc.vo hservo 0 swhold
Shvr hvr xcore.xfvc.vr hservo 0 swhold
Shvsrv hvsrv xcore.xfvc.vsrv hservo 0 swhold

* The ring rests at its balance in the operating point, so one node is kicked until
* {kick_end_ns} ns, before anything is measured.
Ikick vcc xcore.xring.p1 PWL({kick})

* bias cores' nodes from this deck's own operating point at the corner
* Newton from the kit's defaults ends in NaN at ss_hot for some of the servo's holds.
{nodeset}

* rshunt stays 100 Mohm: at 10 Gohm and more the operating point fails (TSPC dynamic nodes)
.options klu method={method} reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16 rshunt=1e8
.save {saves}

.control
set wr_singlescale
set wr_vecnames
let vth = {vdd}/2
let vdd = {vdd}
let tref = 8n
let mode = {mode}
let nruns = {nruns}
let td_ref = {td_ref}
let vh = {vhold}
let nmeas = {nmeas}
let tsettle = {tsettle}
let drift_max = {drift_max}
let tries_max = {tries_max}
let dvo_max = {dvo_max}
let kv_guess = {kv_guess}
let ref_step = {ref_step}

* start from the operating point, filter and servo held
let ts = {t_start}
stop when time > $&ts
tran {tstep} {t_max} 0 {maxstep}
let tnow = time[length(time)-1]

let servo = 0
let vo_last = {vo_guess}
let vr_off = {vr_off_guess}
let irun = 0
while irun < nruns
  let irun = irun + 1
{phase_select}

  * search on windows of held divided edges
  * The held vctrl is corrected first, with the servo still held at its guess and vr's hold
  * following vs, because a step of vs moves the free servo's vo about eight times as far (vr
  * follows vs through Cint). The servo is let free in the first window whose drift is met, and
  * held again at its own averages in a window where vo has moved at most dvo_max since the last
  * and the drift is still met. Servo states: 0 held at the guess, 2 free, 1 held at its own values.
  let k = 0
  let found = 0
  let slope = -kv_guess * tref
  let vh_last = vh
  let dr_last = 0
  while found = 0
    let k = k + 1
    if k > tries_max
      echo "loop_failed = 1"
      echo "no held state within $&tries_max windows"
      wrdata loop.dat {saves}
      quit
    end
    let t0 = tnow + tsettle
    let ts = t0 + (nmeas + 0.5) * tref
    delete all
    stop when time > $&ts
    resume
    let tnow = time[length(time)-1]
    meas tran ea when v(div)=$&vth rise=1 td=$&t0
    meas tran eb when v(div)=$&vth rise=$&nmeas td=$&t0
    let dr = (eb - ea) / (nmeas - 1) - tref
    let tw = tnow - tref
    meas tran voa avg v(xcore.xfvc.vo) from=$&tw to=$&tnow
    meas tran vra avg v(xcore.xfvc.vr) from=$&tw to=$&tnow
    meas tran vsa avg v(xcore.xfvc.vsrv) from=$&tw to=$&tnow
    let dr_ps = dr * 1e12
    echo "loop_search run $&irun try $&k vhold $&vh drift_ps $&dr_ps servo $&servo vo $&voa vr $&vra vsrv $&vsa"
    let met = 0
    if abs(dr) <= drift_max
      let met = 1
    end

    * servo free, held once settled in a window whose drift is met
    if servo = 2
      let still = 0
      if abs(voa - vo_last) <= dvo_max
        let still = 1
      end
      let vo_last = voa
      if met = 1
        if still = 1
          alter vvo dc = $&voa
          alter vvr dc = $&vra
          alter vvsrv dc = $&vsa
          let vr_off = vra - vh
          let tc = tnow + 20p
          alter @vservo[pulse] = [ 0 1 $&tc 50p 50p 1 2 ]
          let servo = 1
          let found = 1
          echo "loop_servo_held vo $&voa vr $&vra vsrv $&vsa at $&tnow"
        end
      end
    end
    if servo = 1
      if met = 1
        let found = 1
      end
    end
    if servo = 0
      if met = 1
        let tc = tnow + 20p
        alter @vservo[pulse] = [ 1 0 $&tc 50p 50p 1 2 ]
        let servo = 2
        echo "loop_servo_free at $&tnow"
      end
    end

    * Secant on the last two windows, the first step at kv_guess (a fraction of fvco a volt). A
    * pair whose drifts differ by less than twice the tolerance, or whose slope has the wrong sign,
    * keeps the slope before it. While the servo is held, vr's hold follows vs.
    if met = 0
      if abs(vh - vh_last) > 1u
        if abs(dr - dr_last) >= 2 * drift_max
          let sl = (dr - dr_last) / (vh - vh_last)
          if sl < 0
            let slope = sl
          end
        end
      end
      let vh_last = vh
      let dr_last = dr
      let vh = vh - dr / slope
      alter vhold dc = $&vh
      let vr_hold = vh + vr_off
      alter vvr dc = $&vr_hold
    end
  end
  echo "loop_held run $&irun vhold $&vh drift_ps $&dr_ps tries $&k"

  * reference path delays and ref's high time
  meas tran rs when v(src)=$&vth rise=1 td=$&t0
  let tw = rs - 1n
  meas tran ri when v(ref_in)=$&vth rise=1 td=$&tw
  meas tran rr when v(ref)=$&vth rise=1 td=$&tw
  meas tran rf when v(ref)=$&vth fall=1 td=$&rr
  let path = rr - rs
  let high = rf - rr
  let path_ps = path * 1e12
  let rx_ps = (rr - ri) * 1e12

  * alignment on the predicted divided edges less the phase (div minus ref)
  * The delay is altered while the old and the new waveform are both low (0.5 ns after the old
  * one has fallen), so that no short pulse reaches ref_rx.
  let tdiv = tref + dr
  let kf = floor((tnow - td_ref - 4.6n) / tref) + 1
  let ts = td_ref + kf * tref + 4.6n
  let s0 = eb - phase - path - 50p
  let j = ceil((ts + 0.5n - s0) / tdiv)
  let td_ref = s0 + j * tdiv
  delete all
  stop when time > $&ts
  resume
  let tnow = time[length(time)-1]
  alter @vref[pulse] = [ 0 $&vdd $&td_ref 100p 100p 3.9n 8n ]

  * first new pair, then the release in the same cycle
  * While run is low the detector never resets, so dlf_phase makes no phases to wait for. Run
  * rises on ref's fall, 4 ns from both edges of a pair, so that the detector's first pair is
  * whole whatever the sign of the offset.
  let ts = td_ref + 2n
  delete all
  stop when time > $&ts
  resume
  let tnow = time[length(time)-1]
  let tw = td_ref - 1n
  meas tran ra when v(ref)=$&vth rise=1 td=$&tw
  let tw = ra - 4n
  meas tran da when v(div)=$&vth rise=1 td=$&tw
  let off_ps = (da - ra) * 1e12
  let phase_ps = phase * 1e12
  echo "loop_aligned run $&irun phase_ps $&phase_ps offset_ps $&off_ps path_ps $&path_ps rx_ps $&rx_ps"
  let tw = ra - tref
  meas tran ptmax max v(xcore.pt) from=$&tw to=$&tnow
  meas tran p1max max v(xcore.p1) from=$&tw to=$&tnow
  meas tran p2max max v(xcore.p2) from=$&tw to=$&tnow
  let phmax = max(ptmax, max(p1max, p2max))
  let trel = tnow + 20p
  alter @vfilter[pulse] = [ 1 0 $&trel 50p 50p 1 2 ]
  alter @vservo[pulse] = [ 1 0 $&trel 50p 50p 1 2 ]
  let trun = ra + high - 50p
  alter @vrun[pulse] = [ 0 $&vdd $&trun 100p 100p 1 2 ]
  echo "loop_release run $&irun hold_open $&trel run_rise $&trun phase_max $&phmax"

  * power: settling in 25 ns chunks to a fixed bound, stopped early once the drift between the
  * last two 100 ns windows is within drift_stop_ps at two checks in a row (the windows end a
  * cycle before the stop, so that every pair is whole; the drift passes through zero at each
  * turn of the offset's slow swing, hence two checks)
  if mode = 1
    let ts = trun + {t_first}
    let settled = 0
    let passes = 0
    while settled = 0
      delete all
      stop when time > $&ts
      resume
      let tnow = time[length(time)-1]
      let wb = tnow - tref
      let wa = wb - 200n
      let wm = wb - 100n
      let n1 = 0
      let s1 = 0
      let n2 = 0
      let s2 = 0
      let j = 1
      let more = 1
      while more = 1
        meas tran ed when v(div)=$&vth rise=$&j td=$&wa
        if ed >= wb
          let more = 0
        else
          let tw = ed - 4n
          meas tran er when v(ref)=$&vth rise=1 td=$&tw
          if ed < wm
            let n1 = n1 + 1
            let s1 = s1 + ed - er
          else
            let n2 = n2 + 1
            let s2 = s2 + ed - er
          end
          let j = j + 1
        end
      end
      let m1_ps = s1 / n1 * 1e12
      let m2_ps = s2 / n2 * 1e12
      let drift_ps = m2_ps - m1_ps
      echo "loop_settle at $&tnow mean_ps $&m2_ps drift_ps $&drift_ps"
      if abs(drift_ps) <= {drift_stop_ps}
        let passes = passes + 1
      else
        let passes = 0
      end
      if passes >= 2
        let settled = 1
      else
        let ts = ts + {t_chunk}
        if ts > trun + {t_last}
          let settled = 2
        end
      end
    end
    if settled = 2
      echo "loop_bound at $&tnow"
    end
    let tw = tnow - 200n
    meas tran idd avg i(vdd) from=$&tw to=$&tnow
    meas tran icc avg i(vcc) from=$&tw to=$&tnow
  end

  * cycles: ten reference cycles, the reference stepped by ref_step and ten more, then the found
  * state held again
  * The step is altered while the old and the new waveform are both low, as at the alignment.
  if mode = 2
    let ts = trun + 11 * tref + 4n
    if ref_step <> 0
      let kf = floor((ts - td_ref - 4.6n) / tref) + 1
      let ts = td_ref + kf * tref + 4.6n
      delete all
      stop when time > $&ts
      resume
      let tnow = time[length(time)-1]
      let td_ref = td_ref + ref_step
      alter @vref[pulse] = [ 0 $&vdd $&td_ref 100p 100p 3.9n 8n ]
      echo "loop_step run $&irun at $&tnow td_ref $&td_ref"
      let ts = tnow + 11 * tref
    end
    delete all
    stop when time > $&ts
    resume
    let tnow = time[length(time)-1]
    let th = tnow + 20p
    alter @vfilter[pulse] = [ 0 1 $&th 50p 50p 1 2 ]
    alter @vservo[pulse] = [ 0 1 $&th 50p 50p 1 2 ]
    alter @vrun[pulse] = [ $&vdd 0 $&th 100p 100p 1 2 ]
    echo "loop_cycles run $&irun from $&trun to $&tnow"
  end
end

echo "loop_stop = $&tnow"
wrdata loop.dat {saves}
.endc
.end
