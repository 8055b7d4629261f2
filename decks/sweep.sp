* {{label}}
{{side}}
set slews = ( {{slews}} )
set loads = ( {{loads}} )
set neighbours = ( {{neighbours}} )
set expected = ( {{expected}} )
set edges = ( )
foreach i {{points}}
  destroy all
  alter cload = $loads[$i]
  let ramp = $slews[$i] * {{ramp_per_slew}}
  let t1 = {{start}} + ramp
  alter @{{source}}[pwl] = [ 0 {{from}} {{start}} {{from}} $&t1 {{to}} ]
  let tstop = t1 + {{settle}} + $loads[$i] * {{settle_per_farad}}
  let tmax = ramp / {{steps_per_ramp}}
  let tmax_floor = tstop / {{steps_per_run}}
  if tmax < tmax_floor
    let tmax = tmax_floor
  end

  * the largest step holds the expected output edge in {{steps_per_edge}} steps: the edge
  * given for this point, or the one measured at an earlier neighbouring point of this sweep
  set n = $neighbours[$i]
  let guess = $expected[$i]
  if $n > 0
    let guess = $edges[$n]
  end
  let step = guess / {{steps_per_edge}}
  if step < tmax
    let tmax = step
  end
  set tmax = "$&tmax"
  set tstop = "$&tstop"
  set again = 0
  delete all
{{stop}}
  tran $tmax $tstop 0 $tmax
  meas tran {{prefix}}_probe_early_$i when v({{output}})={{probe_early}} {{output_edge}}=last
  meas tran {{prefix}}_probe_late_$i when v({{output}})={{probe_late}} {{output_edge}}=last
  let edge = abs({{prefix}}_probe_late_$i - {{prefix}}_probe_early_$i)

  * the one run again: the measured edge is shorter than {{steps_per_edge}} of its steps
  if edge < {{steps_per_edge}} * $tmax
    let fine = edge / {{steps_per_edge}}
    set tmax = "$&fine"
    set again = 1
    destroy all
    delete all
{{stop}}
    tran $tmax $tstop 0 $tmax
    meas tran {{prefix}}_probe_early_$i when v({{output}})={{probe_early}} {{output_edge}}=last
    meas tran {{prefix}}_probe_late_$i when v({{output}})={{probe_late}} {{output_edge}}=last
    let edge = abs({{prefix}}_probe_late_$i - {{prefix}}_probe_early_$i)
  end
  set edges = ( $edges $&edge )
  let {{prefix}}_edge_$i = edge
  let {{prefix}}_again_$i = $again
{{measures}}
  print {{names}}
end
