kavel-reset lag, bright-then-dark column against dark-then-dark column
.option sparse reltol=1e-5 vntol=1e-7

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

.include $ROOT/cells/kr_column.spice

* BRIGHT COLUMN
* each column carries the lines of the undrawn array, which no extraction holds: column line,
* the 500-row fb line and rg row line
.include $ROOT/benches/fb_line.inc
Xbright vref colb fbb rgb pdb wake sel pre clear loop clamp vdd 0 kr_column
Ccolb colb 0 1p
Xlineb fbb vdd 0 kr_fb_line
Crgb rgb 0 50f
Cpdb pdb 0 20f
Iph pdb 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)

* DARK COLUMN
Xdark vref cold fbd rgd pdd wake sel pre clear loop clamp vdd 0 kr_column
Ccold cold 0 1p
Xlined fbd vdd 0 kr_fb_line
Crgd rgd 0 50f
Cpdd pdd 0 20f

* OVEREXPOSED COLUMN
* Twenty times full-scale light in the same window. A photodiode saturates as its junction
* nears forward bias, so the photocurrent fades over the last 50 mV above 0 V.
Xover vref colo fbo rgo pdo wake sel pre clear loop clamp vdd 0 kr_column
Ccolo colo 0 1p
Xlineo fbo vdd 0 kr_fb_line
Crgo rgo 0 50f
Cpdo pdo 0 20f
Vlight light 0 pwl(0 0 26u 0 26.01u 1 35u 1 35.01u 0)
Bover pdo 0 I = 25.2n*v(light)*(1 - exp(-max(v(pdo), 0)/25m))

.control
set num_threads=1
save v(pdb) v(pdd) v(pdo) v(clear) v(shr) v(shs)
tran 5n 57.8u 0 5n

* LEVELS
meas tran t_settle2 when v(clear)=0.9 rise=2
meas tran t_ramp2 when v(clear)=0.9 fall=2
meas tran t_shr2 when v(shr)=0.9 fall=2
meas tran pdb_shs2 find v(pdb) when v(shs)=0.9 fall=2
meas tran pdd_shs2 find v(pdd) when v(shs)=0.9 fall=2
meas tran pdb_ramp find v(pdb) when v(clear)=0.9 fall=2
meas tran pdd_ramp find v(pdd) when v(clear)=0.9 fall=2
meas tran pdb_shr find v(pdb) when v(shr)=0.9 fall=2
meas tran pdd_shr find v(pdd) when v(shr)=0.9 fall=2
meas tran pdb_max max v(pdb) from=t_settle2 to=t_ramp2
meas tran pdo_shs2 find v(pdo) when v(shs)=0.9 fall=2
meas tran pdo_ramp find v(pdo) when v(clear)=0.9 fall=2
meas tran pdo_shr find v(pdo) when v(shr)=0.9 fall=2
meas tran pdo_max max v(pdo) from=t_settle2 to=t_ramp2

* FIGURES
let lag = abs(pdb_shr - pdd_shr)*1000
let ramp_err = (pdb_ramp - pdd_ramp)*1000
let overshoot = (pdb_max - pdb_ramp)*1000
let bright_swing = (pdd_shs2 - pdb_shs2)*1000
echo "lag_mv = $&lag"
echo "ramp_start_err_mv = $&ramp_err"
echo "overshoot_mv = $&overshoot"
echo "bright_swing_mv = $&bright_swing"
let lag_over = abs(pdo_shr - pdd_shr)*1000
let ramp_err_over = (pdo_ramp - pdd_ramp)*1000
let overshoot_over = (pdo_max - pdd_ramp)*1000
echo "lag_overexposed_mv = $&lag_over"
echo "ramp_start_err_overexposed_mv = $&ramp_err_over"
echo "overshoot_overexposed_mv = $&overshoot_over"
echo "pd_overexposed_v = $&pdo_shs2"

* RESET LEVELS
* meas keeps seven significant digits (1 uV above 1 V), which sets the resolution of
* lag_mv, and echo would drop one, so the levels are printed with all seven.
let reset_bright_v = pdb_shr
let reset_dark_v = pdd_shr
let reset_overexposed_v = pdo_shr
set numdgt=6
print reset_bright_v reset_dark_v reset_overexposed_v
.endc
.end
