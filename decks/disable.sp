* {{label}}
{{side}}
set slews = ( {{slews}} )
* $i numbers the arc's slews, $j this sweep's. The output is held by an ideal source, so the
* load takes no part; the driver's current into that source at the start is the reference
foreach i {{points}}
  destroy all
  let in_sweep = $i - {{offset}}
  set j = "$&in_sweep"
  let ramp = $slews[$j] * {{ramp_per_slew}}
  let t1 = {{start}} + ramp
  alter @{{source}}[pwl] = [ 0 {{from}} {{start}} {{from}} $&t1 {{to}} ]
  let tstop = t1 + {{settle}}
  let tmax = ramp / {{steps_per_ramp}}
  if tmax > {{largest_step}}
    let tmax = {{largest_step}}
  end
  set tmax = "$&tmax"
  set tstop = "$&tstop"
  delete all
  tran $tmax $tstop 0 $tmax
  meas tran {{prefix}}_tin_$i when v({{input}})={{threshold}} {{input_edge}}=1
  meas tran {{prefix}}_i0_$i find i({{hold}}) at={{start}}
  let {{prefix}}_iend_$i = i({{hold}})[length(i({{hold}})) - 1]
  * the driver is off where its current last crosses {{fraction}} of its starting value
  let target = {{fraction}} * {{prefix}}_i0_$i
  meas tran {{prefix}}_off_$i when i({{hold}})=$&target cross=last
  print {{prefix}}_tin_$i {{prefix}}_i0_$i {{prefix}}_iend_$i {{prefix}}_off_$i
end
