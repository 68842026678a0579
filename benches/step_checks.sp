* Coedra step bench: the checks of a settling run's control block, filled into its deck
* The run pauses at each check. The step comes once the drift of the mean offset between the
* last two 100 ns windows has stayed under {margin_ps} ps at two checks in a row, or at the last
* check.
let tc = {t_check0}
let quiet = 0
let stepped = {no_step}
if stepped eq 0
  stop when time > $&tc
end
tran {tstep} {t_max} 0 {maxstep}
while stepped = 0
  * divided edges from tc - 200 ns, each less its nearest reference edge
  let s1 = 0
  let n1 = 0
  let s2 = 0
  let n2 = 0
  let tx = tc - 200n
  repeat 30
    meas tran tdiv when v(div)={vmid} rise=1 td=$&tx
    let tr = tdiv - {half}
    meas tran tref when v(ref)={vmid} rise=1 td=$&tr
    if tdiv lt tc - 100n
      let s1 = s1 + tdiv - tref
      let n1 = n1 + 1
    else
      let s2 = s2 + tdiv - tref
      let n2 = n2 + 1
    end
    * the next edge would lie past the data
    if tdiv + {tref} gt tc
      break
    end
    let tx = tdiv + 1n
  end
  let check_time = tc
  let check_drift = s2 / n2 - s1 / n1
  print check_time check_drift
  if abs(check_drift) lt {margin}
    let quiet = quiet + 1
  else
    let quiet = 0
  end
  delete all
  if quiet ge 2 or tc ge {t_check_last}
    let step_time = tc
    alter vtstep dc = $&step_time
    let end_time = step_time + {response}
    print step_time end_time
    stop when time > $&end_time
    let stepped = 1
  else
    let tc = tc + {chunk}
    stop when time > $&tc
  end
  resume
end
