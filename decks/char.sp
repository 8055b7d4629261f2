* fawave char {{cell}} {{corner}} round {{round}}
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.option {{options}}

* SUPPLIES
{{supplies}}

* INPUTS
{{inputs}}

xdut {{ports}} {{cell}}
cload {{output}} 0 1f

.control
set noaskquit
{{sweeps}}
.endc
.end
