kavel-reset row after sleep, against the same light read without sleep
.option sparse

* SUPPLY, REFERENCE, CLOCK, ENABLE
Vdd vdd 0 {vdd}
Vref vrefs 0 0.45
Rref vrefs vref 1k
Vclk clks 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
* en drops after the second reset and rises again 2 us later
Ven ens 0 pwl(0 0 1.05u 0 1.051u {vdd} 59.05u {vdd} 59.051u 0 61.05u 0 61.051u {vdd})
Rclk clks clk 1k
Ren ens en 1k
Cclk clk 0 10f
Cen en 0 10f

* SEQUENCER
abridge_seq_in [en clk] [en_d clk_d] kr_seq_bridge_in
aseq [en_d clk_d] [clamp_d loop_d ready_d shr_d shs_d clear_d pre_d sel_d wake_d] kr_seq
abridge_seq_out [clamp_d loop_d ready_d shr_d shs_d clear_d pre_d sel_d wake_d]
+ [clamp_o loop_o ready_o shr_o shs_o clear_o pre_o sel_o wake_o] kr_seq_bridge_out
.model kr_seq_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model kr_seq d_cosim simulation="$ROOT/build/seq/kr_seq_cosim.so"
.model kr_seq_bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rwake wake_o wake 2k
Rsel sel_o sel 2k
Rclr clear_o clear 2k
Rpre pre_o pre 2k
Rloop loop_o loop 2k
Rclamp clamp_o clamp 2k
Rshs shs_o shs 2k
Rshr shr_o shr 2k
Rrdy ready_o ready 2k
Cshs shs 0 20f
Cshr shr 0 20f
Crdy ready 0 20f

* COLUMN
.include $ROOT/cells/kr_column.spice
Xcol vref col fb rg pd wake sel pre clear loop clamp vdd 0 kr_column

* ARRAY LOADS
* lines of the undrawn array, which no extraction holds: column line, the 500-row fb line
* and rg row line
.include $ROOT/benches/fb_line.inc
Ccol col 0 1p
Xline fb vdd 0 kr_fb_line
Crg rg 0 50f

* PHOTODIODE
* the same full-scale pulse of light (11.3 fC) after the first and the second reset, so the
* second row is read as usual and the third after sleep
Cpd pd 0 20f
Iph pd 0 pwl(0 0 25.8u 0 25.81u 9.4n 27u 9.4n 27.01u 0 57.5u 0 57.51u 9.4n 58.7u 9.4n 58.71u 0)

.control
set num_threads=1
save v(pd) v(col) v(fb) v(shs) v(shr) v(en)
tran 5n 64.6u 0 5n

* SAMPLES
meas tran pd_shr1 find v(pd) when v(shr)=0.9 fall=1
meas tran pd_shs2 find v(pd) when v(shs)=0.9 fall=2
meas tran pd_shr2 find v(pd) when v(shr)=0.9 fall=2
meas tran pd_shs3 find v(pd) when v(shs)=0.9 fall=3
meas tran col_shr1 find v(col) when v(shr)=0.9 fall=1
meas tran col_shs2 find v(col) when v(shs)=0.9 fall=2
meas tran col_shr2 find v(col) when v(shr)=0.9 fall=2
meas tran col_shs3 find v(col) when v(shs)=0.9 fall=3
meas tran fb_shs2 find v(fb) when v(shs)=0.9 fall=2
meas tran fb_shs3 find v(fb) when v(shs)=0.9 fall=3
meas tran t_sleep when v(en)=0.9 fall=1
meas tran t_shr2 when v(shr)=0.9 fall=2
meas tran t_shs3 when v(shs)=0.9 fall=3

* FIGURES
* The signal is the reset level less the signal level at the photodiode, where the lag limit
* is held. The column's difference is printed beside it.
let signal_awake = (pd_shr1 - pd_shs2)*1000
let signal_slept = (pd_shr2 - pd_shs3)*1000
let sleep_err = abs(signal_slept - signal_awake)
let col_signal_awake = (col_shr1 - col_shs2)*1000
let col_signal_slept = (col_shr2 - col_shs3)*1000
let col_sleep_err = col_signal_slept - col_signal_awake
let fb_sleep_err = (fb_shs3 - fb_shs2)*1000
* a sleep that starts before the second reset sample leaves the row unread, so no figure
if t_sleep > t_shr2
  echo "sleep_signal_err_mv = $&sleep_err"
  echo "signal_awake_mv = $&signal_awake"
  echo "signal_slept_mv = $&signal_slept"
  echo "col_sleep_err_mv = $&col_sleep_err"
  echo "fb_sleep_err_mv = $&fb_sleep_err"
else
  echo "sleep: en fell before the second reset sample, no figures printed"
end
.endc
.end
