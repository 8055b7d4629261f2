* {{label}}
{{side}}
* charge over swing: the current of {{source}} integrated over the whole run
destroy all
alter cload = {{load}}
alter @{{source}}[pwl] = [ 0 {{from}} {{start}} {{from}} {{end}} {{to}} ]
delete all
tran {{step}} {{stop}} 0 {{step}}
meas tran {{prefix}}_q_1 integ i({{source}}) from=0 to={{stop}}
print {{prefix}}_q_1
