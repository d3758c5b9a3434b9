kr_seq co-simulation through d_cosim
.param vdd=1.8

* BENCH CLOCK AND ENABLE
* The first rising clock edge is placed early because Verilator starts every
* flop at 0 and only a clock edge applies the asynchronous reset held from time zero.
vdd vdd 0 {vdd}
vclk clk 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
ven en 0 PWL(0 0 1.05u 0 1.051u {vdd} 41.05u {vdd} 41.051u 0)

* SEQUENCER
abridge_in [en clk] [en_d clk_d] bridge_in
aseq [en_d clk_d] [clamp_d loop_d ready_d shr_d shs_d clear_d pre_d sel_d wake_d] kr_seq
abridge_out [clamp_d loop_d ready_d shr_d shs_d clear_d pre_d sel_d wake_d]
+ [clamp_o loop_o ready_o shr_o shs_o clear_o pre_o sel_o wake_o] bridge_out
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model kr_seq d_cosim simulation="build/seq/kr_seq_cosim.so"
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* OUTPUT LOADS
rclamp clamp_o clamp 2k
rloop loop_o loop 2k
rready ready_o ready 2k
rshr shr_o shr 2k
rshs shs_o shs 2k
rclear clear_o clear 2k
rpre pre_o pre 2k
rsel sel_o sel 2k
rwake wake_o wake 2k
cclamp clamp 0 20f
cloop loop 0 20f
cready ready 0 20f
cshr shr 0 20f
cshs shs 0 20f
cclear clear 0 20f
cpre pre 0 20f
csel sel 0 20f
cwake wake 0 20f

.control
set num_threads=1
save en wake ready sel clear pre shs shr loop clamp
tran 1n 46u 0 10n

* EDGES
let t_en = -1
let t_wake = -1
let t_ready = -1
let t_sel_rise = -1
let t_sel_fall = -1
let t_sel_rise2 = -1
let t_clear_rise = -1
let t_clear_fall = -1
let t_pre_rise = -1
let t_pre_fall = -1
let t_shs_fall = -1
let t_shr_rise = -1
let t_shr_fall = -1
let t_loop_rise = -1
let t_loop_fall = -1
let t_clamp_rise = -1
let t_clamp_fall = -1
let t_clamp_rise2 = -1
let t_clamp_fall2 = -1
let t_sleep = -1
let t_sleep_sel = -1
let t_sleep_loop = -1
meas tran t_en when v(en)=0.9 rise=1
meas tran t_wake when v(wake)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_sel_rise when v(sel)=0.9 rise=1
meas tran t_sel_fall when v(sel)=0.9 fall=1
meas tran t_sel_rise2 when v(sel)=0.9 rise=2
meas tran t_clear_rise when v(clear)=0.9 rise=1
meas tran t_clear_fall when v(clear)=0.9 fall=1
meas tran t_pre_rise when v(pre)=0.9 rise=1 td=$&t_sel_rise
meas tran t_pre_fall when v(pre)=0.9 fall=1 td=$&t_pre_rise
meas tran t_shs_fall when v(shs)=0.9 fall=1
meas tran t_shr_rise when v(shr)=0.9 rise=1
meas tran t_shr_fall when v(shr)=0.9 fall=1
meas tran t_loop_rise when v(loop)=0.9 rise=1
meas tran t_loop_fall when v(loop)=0.9 fall=1
meas tran t_clamp_rise when v(clamp)=0.9 rise=1 td=$&t_en
meas tran t_clamp_fall when v(clamp)=0.9 fall=1 td=$&t_en
meas tran t_clamp_rise2 when v(clamp)=0.9 rise=2 td=$&t_en
meas tran t_clamp_fall2 when v(clamp)=0.9 fall=2 td=$&t_en
meas tran t_sleep when v(en)=0.9 fall=1
meas tran t_sleep_sel when v(sel)=0.9 fall=1 td=$&t_sleep
* pre stays low asleep, before the first wake and after en falls
meas tran pre_first_sleep max v(pre) from=0 to=$&t_wake
meas tran pre_second_sleep max v(pre) from=$&t_sleep to=46u
meas tran t_sleep_loop when v(loop)=0.9 fall=1 td=$&t_sleep

* MEASURE CHECK
let measures_failed = 0
if t_en < 0
  let measures_failed = measures_failed + 1
end
if t_wake < 0
  let measures_failed = measures_failed + 1
end
if t_ready < 0
  let measures_failed = measures_failed + 1
end
if t_sel_rise < 0
  let measures_failed = measures_failed + 1
end
if t_sel_fall < 0
  let measures_failed = measures_failed + 1
end
if t_sel_rise2 < 0
  let measures_failed = measures_failed + 1
end
if t_clear_rise < 0
  let measures_failed = measures_failed + 1
end
if t_clear_fall < 0
  let measures_failed = measures_failed + 1
end
if t_pre_rise < 0
  let measures_failed = measures_failed + 1
end
if t_pre_fall < 0
  let measures_failed = measures_failed + 1
end
if t_shs_fall < 0
  let measures_failed = measures_failed + 1
end
if t_shr_rise < 0
  let measures_failed = measures_failed + 1
end
if t_shr_fall < 0
  let measures_failed = measures_failed + 1
end
if t_loop_rise < 0
  let measures_failed = measures_failed + 1
end
if t_loop_fall < 0
  let measures_failed = measures_failed + 1
end
if t_clamp_rise < 0
  let measures_failed = measures_failed + 1
end
if t_clamp_fall < 0
  let measures_failed = measures_failed + 1
end
if t_clamp_rise2 < 0
  let measures_failed = measures_failed + 1
end
if t_clamp_fall2 < 0
  let measures_failed = measures_failed + 1
end
if t_sleep < 0
  let measures_failed = measures_failed + 1
end
if t_sleep_sel < 0
  let measures_failed = measures_failed + 1
end
if t_sleep_loop < 0
  let measures_failed = measures_failed + 1
end

* FIGURES
let ready_us = (t_ready - t_en) / 1u
let sel_width_us = (t_sel_fall - t_sel_rise) / 1u
let clear_width_us = (t_clear_fall - t_clear_rise) / 1u
let pre_width_ns = (t_pre_fall - t_pre_rise) / 1n
let shs_to_clear_ns = (t_clear_rise - t_shs_fall) / 1n
let shr_to_sel_ns = (t_sel_fall - t_shr_fall) / 1n
let integrate_us = (t_sel_rise2 - t_sel_fall) / 1u
let sleep_sel_ns = (t_sleep_sel - t_sleep) / 1n
let sleep_pre_v = max(pre_first_sleep, pre_second_sleep)
let loop_width_us = (t_loop_fall - t_loop_rise) / 1u
let clear_to_loop_ns = (t_loop_rise - t_clear_rise) / 1n
let loop_to_shr_ns = (t_shr_rise - t_loop_fall) / 1n
let sleep_loop_ns = (t_sleep_loop - t_sleep) / 1n
let pre_low_us = (t_pre_rise - t_wake) / 1u
let wake_to_clamp_ns = (t_clamp_rise - t_wake) / 1n
let clamp_to_pre_ns = (t_pre_rise - t_clamp_fall) / 1n
let clamp_to_loop_ns = (t_loop_rise - t_clamp_fall) / 1n
let loop_to_clamp_ns = (t_clamp_rise2 - t_loop_fall) / 1n
let clamp_to_shr_ns = (t_shr_rise - t_clamp_rise2) / 1n
let clamp_width_us = (t_clamp_fall2 - t_clamp_rise2) / 1u
echo "measures_failed = $&measures_failed"
echo "ready_us = $&ready_us"
echo "sel_width_us = $&sel_width_us"
echo "clear_width_us = $&clear_width_us"
echo "pre_width_ns = $&pre_width_ns"
echo "shs_to_clear_ns = $&shs_to_clear_ns"
echo "shr_to_sel_ns = $&shr_to_sel_ns"
echo "integrate_us = $&integrate_us"
echo "sleep_sel_ns = $&sleep_sel_ns"
echo "sleep_pre_v = $&sleep_pre_v"
echo "loop_width_us = $&loop_width_us"
echo "clear_to_loop_ns = $&clear_to_loop_ns"
echo "loop_to_shr_ns = $&loop_to_shr_ns"
echo "sleep_loop_ns = $&sleep_loop_ns"
echo "pre_low_us = $&pre_low_us"
echo "wake_to_clamp_ns = $&wake_to_clamp_ns"
echo "clamp_to_pre_ns = $&clamp_to_pre_ns"
echo "clamp_to_loop_ns = $&clamp_to_loop_ns"
echo "loop_to_clamp_ns = $&loop_to_clamp_ns"
echo "clamp_to_shr_ns = $&clamp_to_shr_ns"
echo "clamp_width_us = $&clamp_width_us"
.endc
.end
