kavel-reset column amplifier balance with the feedback line forced
.option sparse

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vref vrefs 0 0.45
Rref vrefs vref 1k
Vwake wake 0 {vdd}
Vpre pre 0 0
Vloop loop 0 {vdd}
Vclamp clamp 0 0
Xbias wake vbp vbn vdd 0 kr_bias

* AMPLIFIER
* fb is forced at a reset level and col swept, so the zero crossing of the fb current gives the
* input error that the loop must leave at that level
Vcol col 0 0.45
Vfb fb 0 1.0
Xamp vref col fb wake pre loop clamp vbp vdd 0 kr_colamp

.control
set num_threads=1
* INPUT ERROR AT THREE RESET LEVELS
alter Vfb dc = 0.9
dc Vcol 0.3 0.6 0.1m
meas dc col_bal_090 when i(Vfb)=0
let err_090 = (col_bal_090 - 0.45)*1000
echo "input_err_fb090_mv = $&err_090"

alter Vfb dc = 1.0
dc Vcol 0.3 0.6 0.1m
meas dc col_bal_100 when i(Vfb)=0
let err_100 = (col_bal_100 - 0.45)*1000
echo "input_err_fb100_mv = $&err_100"

alter Vfb dc = 1.15
dc Vcol 0.3 0.6 0.1m
meas dc col_bal_115 when i(Vfb)=0
let err_115 = (col_bal_115 - 0.45)*1000
echo "input_err_fb115_mv = $&err_115"

* BALANCE VOLTAGE
alter Vcol dc = 0.45
dc Vfb 0.6 1.4 0.5m
let ifb = i(Vfb)
meas dc vbal when ifb=0
echo "vbal_v = $&vbal"
.endc
.end
