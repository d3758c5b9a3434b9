kavel-reset column reset level, one reset cycle from a dark photodiode
.option sparse

* PHASE TIMES
.param t_wake=0.1u t_precharge=3.1u t_settle=3.6u t_ramp=18.6u t_sample=24.2u
.param t_lead={t_sample-1u} t_strobe={t_sample+0.1u} t_edge=1n

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vrefs 0 0.45
Rref vrefs vref 1k

* CONTROLS
Vwake wake_drive 0 pwl(0 0 {t_wake} 0 {t_wake+t_edge} {vdd})
Vsel sel_drive 0 pwl(0 0 {t_precharge} 0 {t_precharge+t_edge} {vdd})
Vpre pre_drive 0 pwl(0 0 {t_precharge} 0 {t_precharge+t_edge} {vdd} {t_settle} {vdd} {t_settle+t_edge} 0)
Vclear clear_drive 0 pwl(0 0 {t_precharge} 0 {t_precharge+t_edge} {vdd} {t_ramp} {vdd} {t_ramp+t_edge} 0)
Vloop loop_drive 0 pwl(0 0 {t_precharge} 0 {t_precharge+t_edge} {vdd} {t_lead} {vdd} {t_lead+t_edge} 0)
Vclamp clamp_drive 0 pwl(0 0 {t_wake} 0 {t_wake+t_edge} {vdd} {t_precharge} {vdd} {t_precharge+t_edge} 0 {t_lead} 0 {t_lead+t_edge} {vdd})
Vshr shr 0 pwl(0 0 {t_sample} 0 {t_sample+t_edge} {vdd} {t_strobe} {vdd} {t_strobe+t_edge} 0)
Rwake wake_drive wake 2k
Rsel sel_drive sel 2k
Rpre pre_drive pre 2k
Rclear clear_drive clear 2k
Rloop loop_drive loop 2k
Rclamp clamp_drive clamp 2k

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
* A dark pixel has no photocurrent and enters the cycle at the reset level that a dark frame leaves.
Cpd pd 0 20f
.ic v(pd)=1.0

.control
set num_threads=1
save v(col) v(pd) v(fb) v(clear) v(shr) v(loop)
tran 5n 24.35u 0 5n

* SAMPLES
meas tran col_settle find v(col) when v(clear)=0.9 fall=1
meas tran col_reset find v(col) when v(shr)=0.9 fall=1
meas tran pd_reset find v(pd) when v(shr)=0.9 fall=1
meas tran fb_open find v(fb) when v(loop)=0.9 fall=1
meas tran fb_reset find v(fb) when v(shr)=0.9 fall=1

* FIGURES
* A failed measure leaves no vector, and then no figure is printed.
if length(col_settle) & length(col_reset) & length(pd_reset) & length(fb_open) & length(fb_reset)
  let reset_mv = col_reset*1000
  echo "reset_mv = $&reset_mv"
  echo "pd_reset_v = $&pd_reset"
  echo "col_settle_v = $&col_settle"
  let clamp_step_mv = (fb_reset - fb_open)*1000
  echo "fb_clamp_v = $&fb_reset"
  echo "clamp_step_mv = $&clamp_step_mv"
else
  echo "sigma: a sample measure failed, no figures printed"
end
.endc
.end
