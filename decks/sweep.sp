* {{label}}
{{side}}
set slews = ( {{slews}} )
set loads = ( {{loads}} )
set neighbours = ( {{neighbours}} )
set expected = ( {{expected}} )
set edges = ( )
* $i numbers the arc's points, $j this sweep's: the lists hold at most {{max_points}}
foreach i {{points}}
  destroy all
  let in_sweep = $i - {{offset}}
  set j = "$&in_sweep"
  alter cload = $loads[$j]
  let ramp = $slews[$j] * {{ramp_per_slew}}
  let t1 = {{start}} + ramp
  alter @{{source}}[pwl] = [ 0 {{from}} {{start}} {{from}} $&t1 {{to}} ]
  let tstop = t1 + {{settle}} + $loads[$j] * {{settle_per_farad}}
  let tmax = ramp / {{steps_per_ramp}}
  let tmax_floor = tstop / {{steps_per_run}}
  if tmax < tmax_floor
    let tmax = tmax_floor
  end

  * the largest step holds the expected output edge in {{steps_per_edge}} steps: the edge
  * given for this point, or the one measured at an earlier neighbouring point of this sweep
  set n = $neighbours[$j]
  let guess = $expected[$j]
  if $n > 0
    let guess = $edges[$n]
  end
  let step = guess / {{steps_per_edge}}
  if step < tmax
    let tmax = step
  end
  set tmax = "$&tmax"
  set tstop = "$&tstop"
  * a stop condition met at a run's last point leaves a pause pending that interrupts the next run
  * at its start, so the condition holds only before the last thousandth of the run
  let before_end = 0.999 * $tstop
  set before_end = "$&before_end"
  set again = 0
  delete all
{{stop}}
  tran $tmax $tstop 0 $tmax

  * an output that starts at the rail its edge goes to meets the stop condition at once
  if length(v({{output}})) < 3
    echo Error: {{prefix}}_start_$i: the output started past its stop level
    quit
  end

  * a run whose output ends short of the last ECSM fraction ({{last_level}} V) is made again with
  * twice its stop time, {{longer_runs}} times at most; a point still short after that fails the session
  set stops = $tstop
  set longer = 0
  let last = v({{output}})[length(v({{output}})) - 1]
  while last {{short_of}} {{last_level}}
    if $longer >= {{longer_runs}}
      echo Error: {{prefix}}_stop_$i: the output ended short of {{last_level}} V at stop times $stops s
      quit
    end
    let doubled = $tstop * 2
    set tstop = "$&doubled"
    let before_end = 0.999 * $tstop
    set before_end = "$&before_end"
    let more = $longer + 1
    set longer = "$&more"
    set stops = "$stops $tstop"
    destroy all
    delete all
{{stop}}
    tran $tmax $tstop 0 $tmax
    let last = v({{output}})[length(v({{output}})) - 1]
  end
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
  let {{prefix}}_longer_$i = $longer
{{measures}}
  print {{names}}
end
