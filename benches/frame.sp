kavel-reset whole column with its sequencer, bright frame then dark frame
.option sparse

* SUPPLY, REFERENCE, CLOCK, ENABLE
Vdd vdd 0 {vdd}
Vref vrefs 0 0.45
Rref vrefs vref 1k
Vclk clks 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
Ven ens 0 pwl(0 0 1.05u 0 1.051u {vdd})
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
* the light is on only during the first integration (pulsed light), 11.3 fC for 0.25 V on the
* 45 fF that the node holds with sel high, neutralising capacitance included
Cpd pd 0 20f
Iph pd 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)

.control
set num_threads=1
save v(pd) v(col) v(rg) v(sel) v(shs) v(shr) v(ready) v(en) @iph[current]
tran 5n 57.8u 0 5n

* SAMPLES ON THE STROBES' FALLING EDGES
meas tran t_shr1 when v(shr)=0.9 fall=1
meas tran t_shs2 when v(shs)=0.9 fall=2
meas tran t_shr2 when v(shr)=0.9 fall=2
meas tran col_shr1 find v(col) when v(shr)=0.9 fall=1
meas tran col_shs2 find v(col) when v(shs)=0.9 fall=2
meas tran col_shr2 find v(col) when v(shr)=0.9 fall=2
meas tran pd_shr1 find v(pd) when v(shr)=0.9 fall=1
meas tran pd_shs2 find v(pd) when v(shs)=0.9 fall=2
meas tran pd_shr2 find v(pd) when v(shr)=0.9 fall=2
meas tran rg_shr2 find v(rg) when v(shr)=0.9 fall=2
meas tran q_light integ @iph[current] from=t_shr1 to=t_shs2

* FIGURES
let reset_err = abs(col_shr2 - 0.45)*1000
let pd_swing = (pd_shr1 - pd_shs2)*1000
let col_swing = (col_shr1 - col_shs2)*1000
let sf_gain = col_swing/pd_swing
let pd_cap = q_light/pd_swing*1e18
echo "reset_err_mv = $&reset_err"
echo "reset_level_v = $&col_shr2"
echo "pd_swing_mv = $&pd_swing"
echo "col_swing_mv = $&col_swing"
echo "sf_gain = $&sf_gain"
echo "pd_cap_ff = $&pd_cap"
echo "rg_reset_sample_v = $&rg_shr2"
wrdata frame.txt v(pd) v(col) v(rg) v(sel)
.endc
.end
