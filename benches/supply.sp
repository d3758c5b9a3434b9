kavel-reset whole column supply current over one row cycle, enabled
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
* the output bridges drive from ideal levels, so neither the sequencer nor the charging of the
* control lines is in vdd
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

* BLOCK SUPPLIES
* kr_load has no vdd pin, so its sink current is taken at its vss and is part of the pixel's
Vbias_supply vdd vdd_bias 0
Vamp_supply vdd vdd_amp 0
Vramp_supply vdd vdd_ramp 0
Vpix_supply vdd vdd_pix 0
Vload_return load_vss 0 0

* COLUMN, AS IN KR_COLUMN
Xbias wake vbp vbn vdd_bias 0 kr_bias
Xramp rg clear wake vbp vdd_ramp 0 kr_ramp
Xrowdrv sel sel_row vdd_pix 0 kr_rowdrv
Xpix fb pd rg sel_row col vdd_pix 0 kr_pixel
Xload col vbn load_vss kr_load
Xamp vref col fb wake pre loop clamp vbp vdd_amp 0 kr_colamp

* ARRAY LOADS
* lines of the undrawn array, which no extraction holds: column line, the 500-row fb line
* and rg row line
.include $ROOT/benches/fb_line.inc
Ccol col 0 1p
Xline fb vdd 0 kr_fb_line
Crg rg 0 50f

* PHOTODIODE
* full-scale light in the first integration, so the measured row resets a bright pixel
Cpd pd 0 20f
Iph pd 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)

.control
set num_threads=1
save v(sel) i(Vdd) i(Vbias_supply) i(Vamp_supply) i(Vramp_supply) i(Vpix_supply) i(Vload_return)
tran 5n 68.5u 0 5n

* SENTINELS
* a failed meas keeps the value it had, so every result starts out obviously wrong
let t_row = 1e30
let t_next = 1e30
let itotal = 1e30
let ibias = 1e30
let iamp = 1e30
let iramp = 1e30
let ipix = 1e30
let iload = 1e30

* ROW CYCLE
* the second row, after a row of settled bias and a bright integration
meas tran t_row when v(sel)=0.9 rise=2
meas tran t_next when v(sel)=0.9 rise=3

* MEAN CURRENTS
let isupply = -i(Vdd)
meas tran itotal avg isupply from=$&t_row to=$&t_next
meas tran ibias avg i(Vbias_supply) from=$&t_row to=$&t_next
meas tran iamp avg i(Vamp_supply) from=$&t_row to=$&t_next
meas tran iramp avg i(Vramp_supply) from=$&t_row to=$&t_next
meas tran ipix avg i(Vpix_supply) from=$&t_row to=$&t_next
meas tran iload avg i(Vload_return) from=$&t_row to=$&t_next

* CHECK
let failed = 0
foreach name t_row t_next itotal ibias iamp iramp ipix iload
  if $name > 1e29
    echo "measure $name failed"
    let failed = failed + 1
  end
end

* FIGURES
if failed = 0
  let t_cycle_us = (t_next - t_row)*1e6
  let i_active_ua = itotal*1e6
  let i_bias_ua = ibias*1e6
  let i_colamp_ua = iamp*1e6
  let i_ramp_ua = iramp*1e6
  let i_pixel_ua = ipix*1e6
  let i_load_ua = iload*1e6
  echo "i_active_ua = $&i_active_ua"
  echo "t_cycle_us = $&t_cycle_us"
  echo "i_bias_ua = $&i_bias_ua"
  echo "i_colamp_ua = $&i_colamp_ua"
  echo "i_ramp_ua = $&i_ramp_ua"
  echo "i_pixel_ua = $&i_pixel_ua"
  echo "i_load_ua = $&i_load_ua"
end
wrdata supply.txt v(sel) isupply
.endc
.end
