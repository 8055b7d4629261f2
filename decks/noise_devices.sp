* fawave noise devices {{cell}} {{corner}}
{{models}}
.option {{options}}

* EACH TRANSISTOR ALONE AT ITS CELL VOLTAGES
* the drain current is sensed through vsenseK and written out by hK as 1 V/A
{{devices}}

.control
set noaskquit
set numdgt=12
set sqrnoise
set wr_singlescale
set wr_vecnames
{{analyses}}
.endc
.end
