kavel-reset whole column waking from a settled sleep, ready time and bias settling
.option sparse

* SUPPLY, REFERENCE, CLOCK, ENABLE
* en rises 10 ns after a clock edge, which makes the synchroniser wait almost a whole extra cycle
Vdd vdd 0 {vdd}
Vref vrefs 0 0.45
Rref vrefs vref 1k
Vclk clks 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
Ven ens 0 pwl(0 0 5.02u 0 5.021u {vdd})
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

* PHOTODIODE, DARK
Cpd pd 0 20f
Iph pd 0 0

* BIAS PROBES
* unit replicas of the vbp and vbn users, bench probes only and not part of the column
XMunit_p unit_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Vunit_p unit_p 0 {vdd/2}
XMunit_n unit_n vbn unit_degen 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XRunit_n unit_degen 0 0 sky130_fd_pr__res_high_po w=0.35 l=45
Vunit_n vdd unit_n {vdd/2}

* CURRENT READOUT
* The unit currents are read through a 20 ns filter, so each replica's own gate-charge current
* while vbp or vbn moves (under 1 ns) is not counted as bias error. Bias disturbances last
* hundreds of ns and pass the filter.
Bfilt_p filt_p 0 I=-i(Vunit_p)
Rfilt_p filt_p 0 1
Cfilt_p filt_p 0 20n
Bfilt_n filt_n 0 I=-i(Vunit_n)
Rfilt_n filt_n 0 1
Cfilt_n filt_n 0 20n

.control
set num_threads=1
save v(en) v(ready) v(clear) v(vbp) v(vbn) v(filt_p) v(filt_n)
+ i(Vbias_supply) i(Vamp_supply) i(Vramp_supply) i(Vpix_supply) i(Vload_return)
tran 5n 26u 0 5n

* SENTINELS
* a failed meas keeps the value it had, so every result starts out obviously wrong
let t_en = 1e30
let t_ready = 1e30
let t_settle_end = 1e30
let ip_final = 1e30
let in_final = 1e30
let err_p_max = 1e30
let err_n_max = 1e30
let vbp_final = 1e30
let vbn_final = 1e30
let vbp_kick = 1e30
let vbn_kick = 1e30
let ibias = 1e30
let iamp = 1e30
let iramp = 1e30
let ipix = 1e30
let iload = 1e30
let vbp_ready = 1e30
let vbn_ready = 1e30

* EDGES
meas tran t_en when v(en)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_settle_end when v(clear)=0.9 fall=1

* FINAL BIAS
let ip = v(filt_p)
let in = v(filt_n)
meas tran ip_final avg ip from=25u to=26u
meas tran in_final avg in from=25u to=26u
meas tran vbp_final avg v(vbp) from=25u to=26u
meas tran vbn_final avg v(vbn) from=25u to=26u

* BIAS ERROR FROM READY ON
let err_p = abs(ip/ip_final - 1)
let err_n = abs(in/in_final - 1)
meas tran err_p_max max err_p from=$&t_ready to=26u
meas tran err_n_max max err_n from=$&t_ready to=26u
meas tran vbp_ready find v(vbp) at=$&t_ready
meas tran vbn_ready find v(vbn) at=$&t_ready

* BIAS VOLTAGE KICKS
let kick_p = abs(v(vbp) - vbp_final)
let kick_n = abs(v(vbn) - vbn_final)
meas tran vbp_kick max kick_p from=$&t_ready to=26u
meas tran vbn_kick max kick_n from=$&t_ready to=26u

* BLOCK CURRENTS
* last microsecond of the settle phase, where every block draws its running current
let t_window = t_settle_end - 1u
meas tran ibias avg i(Vbias_supply) from=$&t_window to=$&t_settle_end
meas tran iamp avg i(Vamp_supply) from=$&t_window to=$&t_settle_end
meas tran iramp avg i(Vramp_supply) from=$&t_window to=$&t_settle_end
meas tran ipix avg i(Vpix_supply) from=$&t_window to=$&t_settle_end
meas tran iload avg i(Vload_return) from=$&t_window to=$&t_settle_end

* CHECK
let failed = 0
foreach name t_en t_ready t_settle_end ip_final in_final vbp_final vbn_final err_p_max err_n_max vbp_kick vbn_kick ibias iamp iramp ipix iload vbp_ready vbn_ready
  if $name > 1e29
    echo "measure $name failed"
    let failed = failed + 1
  end
end

* FIGURES
if failed = 0
  let t_ready_us = (t_ready - t_en)*1e6
  let bias_err_p_pct = err_p_max*100
  let bias_err_n_pct = err_n_max*100
  let bias_err_pct = (bias_err_p_pct + bias_err_n_pct + abs(bias_err_p_pct - bias_err_n_pct))/2
  let vbp_kick_mv = vbp_kick*1000
  let vbn_kick_mv = vbn_kick*1000
  let i_unit_p_ua = ip_final*1e6
  let i_unit_n_ua = in_final*1e6
  let i_bias_ua = ibias*1e6
  let i_colamp_ua = iamp*1e6
  let i_ramp_ua = iramp*1e6
  let i_pixel_ua = ipix*1e6
  let i_load_ua = iload*1e6
  echo "t_ready_us = $&t_ready_us"
  echo "bias_err_pct = $&bias_err_pct"
  echo "bias_err_p_pct = $&bias_err_p_pct"
  echo "bias_err_n_pct = $&bias_err_n_pct"
  echo "i_unit_p_ua = $&i_unit_p_ua"
  echo "i_unit_n_ua = $&i_unit_n_ua"
  echo "vbp_kick_mv = $&vbp_kick_mv"
  echo "vbn_kick_mv = $&vbn_kick_mv"
  echo "vbp_ready_v = $&vbp_ready"
  echo "vbn_ready_v = $&vbn_ready"
  echo "i_bias_ua = $&i_bias_ua"
  echo "i_colamp_ua = $&i_colamp_ua"
  echo "i_ramp_ua = $&i_ramp_ua"
  echo "i_pixel_ua = $&i_pixel_ua"
  echo "i_load_ua = $&i_load_ua"
end
wrdata wake.txt v(vbp) v(vbn) ip in
.endc
.end
