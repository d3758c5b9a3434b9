kavel-reset column reset level, one reset cycle from a dark photodiode
.option sparse

* PHASE TIMES
.param t_wake=0.1u t_precharge=3.1u t_settle=3.6u t_ramp=12.6u t_sample=18.2u
.param t_strobe={t_sample+0.1u} t_edge=1n

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vrefs 0 0.45
Rref vrefs vref 1k

* CONTROLS
Vwake wake_drive 0 pwl(0 0 {t_wake} 0 {t_wake+t_edge} {vdd})
Vsel sel_drive 0 pwl(0 0 {t_precharge} 0 {t_precharge+t_edge} {vdd})
Vpre pre_drive 0 pwl(0 {vdd} {t_settle} {vdd} {t_settle+t_edge} 0)
Vclear clear_drive 0 pwl(0 0 {t_precharge} 0 {t_precharge+t_edge} {vdd} {t_ramp} {vdd} {t_ramp+t_edge} 0)
Vloop loop_drive 0 pwl(0 0 {t_precharge} 0 {t_precharge+t_edge} {vdd} {t_sample} {vdd} {t_sample+t_edge} 0)
Vshr shr 0 pwl(0 0 {t_sample} 0 {t_sample+t_edge} {vdd} {t_strobe} {vdd} {t_strobe+t_edge} 0)
Rwake wake_drive wake 2k
Rsel sel_drive sel 2k
Rpre pre_drive pre 2k
Rclear clear_drive clear 2k
Rloop loop_drive loop 2k

* COLUMN
.include $ROOT/cells/kr_column.spice
Xcol vref col fb rg pd wake sel pre clear loop vdd 0 kr_column

* ARRAY LOADS
* lines of the undrawn array, which no extraction holds: column line, fb line to
* the reset drains and rg row line
Ccol col 0 1p
Cfb fb 0 0.5p
Crg rg 0 50f

* PHOTODIODE
* A dark pixel has no photocurrent and enters the cycle at the reset level that a dark frame leaves.
Cpd pd 0 20f
.ic v(pd)=1.0

.control
set num_threads=1
save v(col) v(pd) v(clear) v(shr)
tran 5n 18.35u 0 5n

* SAMPLES
meas tran col_settle find v(col) when v(clear)=0.9 fall=1
meas tran col_reset find v(col) when v(shr)=0.9 fall=1
meas tran pd_reset find v(pd) when v(shr)=0.9 fall=1

* FIGURES
* A failed measure leaves no vector, and then no figure is printed.
if length(col_settle) & length(col_reset) & length(pd_reset)
  let reset_mv = col_reset*1000
  echo "reset_mv = $&reset_mv"
  echo "pd_reset_v = $&pd_reset"
  echo "col_settle_v = $&col_settle"
else
  echo "sigma: a sample measure failed, no figures printed"
end
.endc
.end
