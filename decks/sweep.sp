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
  meas tran probe_early when v({{output}})={{probe_early}} {{output_edge}}=last
  meas tran probe_late when v({{output}})={{probe_late}} {{output_edge}}=last
  let edge = abs(probe_late - probe_early)
  let fine = edge / {{steps_per_edge}}
  let tstop_fine = probe_late + 4 * edge + {{settle_fine}}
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
