* {{label}}
{{side}}
set slews = ( {{slews}} )
set loads = ( {{loads}} )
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
  tran $&tmax $&tstop 0 $&tmax

  * second run where the output edge is short against the step
  meas tran {{prefix}}_probe_early_$i when v({{output}})={{probe_early}} {{output_edge}}=last
  meas tran {{prefix}}_probe_late_$i when v({{output}})={{probe_late}} {{output_edge}}=last
  let edge = abs({{prefix}}_probe_late_$i - {{prefix}}_probe_early_$i)
  let fine = edge / {{steps_per_edge}}
  let tstop_fine = {{prefix}}_probe_late_$i + 4 * edge + {{settle_fine}}
  if tstop_fine < t1 + {{settle_fine}}
    let tstop_fine = t1 + {{settle_fine}}
  end
  if tstop_fine > tstop
    let tstop_fine = tstop
  end
  if fine < tmax
    set tmax_fine = "$&fine"
    set tstop_fine = "$&tstop_fine"
    destroy all
    tran $tmax_fine $tstop_fine 0 $tmax_fine
  end
{{measures}}
  print {{names}}
end
