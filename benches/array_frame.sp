kavel-reset sixteen-column array with its sequencer, bright frame then dark frame
.option sparse

* SUPPLY, REFERENCE, ENABLE
Vdd vdd 0 {vdd}
Varray vdd vdd_array 0
Vref vrefs 0 0.45
Rref vrefs vref 1k
Ven ens 0 pwl(0 0 1.05u 0 1.051u {vdd})
Ren ens en 1k
Cen en 0 10f

* SEQUENCER
* The clock reaches only the sequencer's digital model, so it is a digital oscillator whose
* edges fall where a 10 MHz source's would cross half the supply. On an analog clock node the
* array took three times the timepoints.
Vclock_rate clock_rate 0 1
aclock clock_rate clk_d kr_clock
.model kr_clock d_osc cntl_array=[0 2] freq_array=[10meg 10meg] duty_cycle=0.5 init_phase=142.2
+ rise_delay=1e-12 fall_delay=1e-12
abridge_seq_in [en] [en_d] kr_seq_bridge_in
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

* ARRAY
.include $ROOT/cells/kr_array.spice
.include $ROOT/benches/fb_line.inc
.include $ROOT/benches/array_loads.inc
* the rg row wire beyond the pixels, for the schematic level only; the flat extraction holds it
.param rowwire=90f
Xarr vref pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ rg vbp vbn wake sel pre clear loop clamp vdd_array 0 kr_array
Xloads col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15 rg vdd 0 kr_array_loads rowwire={rowwire}

* PHOTODIODES
* the light is on only during the first integration, 11.3 fC for 0.25 V on each node
Cpd0 pd0 0 20f
Iph0 pd0 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd1 pd1 0 20f
Iph1 pd1 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd2 pd2 0 20f
Iph2 pd2 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd3 pd3 0 20f
Iph3 pd3 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd4 pd4 0 20f
Iph4 pd4 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd5 pd5 0 20f
Iph5 pd5 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd6 pd6 0 20f
Iph6 pd6 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd7 pd7 0 20f
Iph7 pd7 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd8 pd8 0 20f
Iph8 pd8 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd9 pd9 0 20f
Iph9 pd9 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd10 pd10 0 20f
Iph10 pd10 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd11 pd11 0 20f
Iph11 pd11 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd12 pd12 0 20f
Iph12 pd12 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd13 pd13 0 20f
Iph13 pd13 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd14 pd14 0 20f
Iph14 pd14 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)
Cpd15 pd15 0 20f
Iph15 pd15 0 pwl(0 0 26u 0 26.01u 1.26n 35u 1.26n 35.01u 0)

.control
set num_threads=1
save v(shr) v(shs)
+ v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7)
+ v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15)
+ v(pd0) v(pd15)
tran 5n 57.8u 0 20n
let failed = 0
let worst_err = 0
let worst_change = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let first_$i = 1e30
  let second_$i = 1e30
  meas tran first_$i find v(col$i) when v(shr)=0.9 fall=1
  meas tran second_$i find v(col$i) when v(shr)=0.9 fall=2
  if first_$i > 1e29 | second_$i > 1e29
    echo "measure of column $i failed"
    let failed = failed + 1
  end
  let err = abs(second_$i - 0.45)
  if err > worst_err
    let worst_err = err
  end
  let change = abs(second_$i - first_$i)
  if change > worst_change
    let worst_change = change
  end
end
let pd_shr1 = 1e30
let pd_shs2 = 1e30
meas tran pd_shr1 find v(pd0) when v(shr)=0.9 fall=1
meas tran pd_shs2 find v(pd0) when v(shs)=0.9 fall=2
if failed = 0
  let reset_err_mv = worst_err*1000
  let reset_change_mv = worst_change*1000
  let pd_swing_mv = (pd_shr1 - pd_shs2)*1000
  echo "array_frame_reset_err_mv = $&reset_err_mv"
  echo "array_frame_reset_change_mv = $&reset_change_mv"
  echo "array_frame_pd_swing_mv = $&pd_swing_mv"
else
  echo "array_frame: $&failed measures failed, no figures printed"
end
.endc
.end
