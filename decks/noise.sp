* fawave noise {{cell}} {{corner}} {{arc}}
{{models}}
.include "{{netlist}}"
.option {{options}}

* SUPPLIES AND HELD INPUTS
{{sources}}
v{{input}} {{input}} 0 dc 0 ac 1

xdut {{ports}} {{cell}}
cload {{output}} 0 {{load}}

.control
set noaskquit
set numdgt=12
set sqrnoise
set wr_singlescale
set wr_vecnames

* BIAS SEARCH
* Bisection between 0 and the supply; each step is one op and counts toward the limit. Every op
* makes a new plot, so the search keeps its vectors in the const plot and reads each output from
* the op's plot by name.
let bias_low = 0
let bias_high = {{vdd}}
let bias_half = {{half}}
alter v{{input}} dc = bias_low
op
set bias_plot = $curplot
setplot const
let bias_low_output = {$bias_plot}.{{output_vector}}
alter v{{input}} dc = bias_high
op
set bias_plot = $curplot
setplot const
let bias_high_output = {$bias_plot}.{{output_vector}}
* ngspice reads < and > in a let as redirection, so every comparison sits in an if
let bias_rising = 0
if bias_high_output > bias_low_output
  let bias_rising = 1
end
let bias_crossing = 0
if (bias_low_output - bias_half) * (bias_high_output - bias_half) <= 0
  let bias_crossing = 1
end
let bias_steps = 0
let bias_found = 0
let bias_input = 0
let bias_output = bias_low_output
if bias_crossing
  while bias_steps < {{max_steps}}
    let bias_input = (bias_low + bias_high) / 2
    alter v{{input}} dc = bias_input
    op
    set bias_plot = $curplot
    setplot const
    let bias_steps = bias_steps + 1
    let bias_output = {$bias_plot}.{{output_vector}}
    if abs(bias_output - bias_half) <= {{tolerance}}
      let bias_found = 1
      break
    end
    let bias_above = 0
    if bias_output > bias_half
      let bias_above = 1
    end
    if bias_above = bias_rising
      let bias_high = bias_input
    else
      let bias_low = bias_input
    end
  end
end
print bias_crossing bias_found bias_steps bias_input bias_output bias_low_output bias_high_output
setplot $bias_plot
{{after}}
.endc
.end
