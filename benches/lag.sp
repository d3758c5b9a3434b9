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
aseq [en_d clk_d] [loop_d ready_d shr_d shs_d clear_d pre_d sel_d wake_d] kr_seq
abridge_seq_out [loop_d ready_d shr_d shs_d clear_d pre_d sel_d wake_d]
+ [loop_o ready_o shr_o shs_o clear_o pre_o sel_o wake_o] kr_seq_bridge_out
.model kr_seq_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model kr_seq d_cosim simulation="$ROOT/build/seq/kr_seq_cosim.so"
.model kr_seq_bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rwake wake_o wake 2k
Rsel sel_o sel 2k
Rclr clear_o clear 2k
Rpre pre_o pre 2k
Rloop loop_o loop 2k
Rshs shs_o shs 2k
Rshr shr_o shr 2k
Rrdy ready_o ready 2k
Cshs shs 0 20f
Cshr shr 0 20f
Crdy ready 0 20f

.include $ROOT/cells/kr_column.spice

* BRIGHT COLUMN
* each column carries the lines of the undrawn array, which no extraction holds:
* column line, fb line to the reset drains and rg row line
Xbright vref colb fbb rgb pdb wake sel pre clear loop vdd 0 kr_column
Ccolb colb 0 1p
Cfbb fbb 0 0.5p
Crgb rgb 0 50f
Cpdb pdb 0 20f
Iph pdb 0 pwl(0 0 20u 0 20.01u 1.26n 29u 1.26n 29.01u 0)

* DARK COLUMN
Xdark vref cold fbd rgd pdd wake sel pre clear loop vdd 0 kr_column
Ccold cold 0 1p
Cfbd fbd 0 0.5p
Crgd rgd 0 50f
Cpdd pdd 0 20f

.control
set num_threads=1
save v(pdb) v(pdd) v(clear) v(shr) v(shs)
tran 5n 45.8u 0 5n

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

* FIGURES
let lag = abs(pdb_shr - pdd_shr)*1000
let ramp_err = (pdb_ramp - pdd_ramp)*1000
let overshoot = (pdb_max - pdb_ramp)*1000
let bright_swing = (pdd_shs2 - pdb_shs2)*1000
echo "lag_mv = $&lag"
echo "ramp_start_err_mv = $&ramp_err"
echo "overshoot_mv = $&overshoot"
echo "bright_swing_mv = $&bright_swing"

* RESET LEVELS
* meas keeps seven significant digits (1 uV above 1 V), which sets the resolution of
* lag_mv, and echo would drop one, so the levels are printed with all seven.
let reset_bright_v = pdb_shr
let reset_dark_v = pdd_shr
set numdgt=6
print reset_bright_v reset_dark_v
.endc
.end
