kavel-reset sixteen-column array, one row cycle with its sequencer, bright and dark neighbours
.option sparse

* SUPPLY, REFERENCE, ENABLE
Vdd vdd 0 {vdd}
Varray vdd vdd_array 0
Vref vrefs 0 0.45
Rref vrefs vref 1k
Ven ens 0 pwl(0 0 1.05u 0 1.051u {vdd} 27.2u {vdd} 27.201u 0)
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

* BIAS PROBES
* unit replicas of the vbp and vbn users, bench probes only. No resistance is extracted, so every
* column's amplifier and load see these same vbp and vbn.
XMunit_p unit_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Vunit_p unit_p 0 {vdd/2}
XMunit_n unit_n vbn unit_degen 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XRunit_n unit_degen 0 0 sky130_fd_pr__res_high_po w=0.35 l=45
Vunit_n vdd unit_n {vdd/2}

* CURRENT READOUT
* through a 20 ns filter, so each replica's own gate-charge current while vbp or vbn moves is
* not counted as bias error
Bfilt_p filt_p 0 I=-i(Vunit_p)
Rfilt_p filt_p 0 1
Cfilt_p filt_p 0 20n
Bfilt_n filt_n 0 I=-i(Vunit_n)
Rfilt_n filt_n 0 1
Cfilt_n filt_n 0 20n

* PHOTODIODES
* Column 8 stays dark. Its fifteen neighbours are bright in the first run, where a light pulse
* during the wake takes them a full-scale 0.25 V below the dark level before their reset, and
* dark in the second.
Vshape shape 0 pwl(0 0 0.1u 0 0.11u 5.6 2.1u 5.6 2.11u 0)
Vlevel level 0 1
Blight light 0 V=v(shape)*v(level)
Cpd0 pd0 0 20f
Cpd1 pd1 0 20f
Cpd2 pd2 0 20f
Cpd3 pd3 0 20f
Cpd4 pd4 0 20f
Cpd5 pd5 0 20f
Cpd6 pd6 0 20f
Cpd7 pd7 0 20f
Cpd8 pd8 0 20f
Cpd9 pd9 0 20f
Cpd10 pd10 0 20f
Cpd11 pd11 0 20f
Cpd12 pd12 0 20f
Cpd13 pd13 0 20f
Cpd14 pd14 0 20f
Cpd15 pd15 0 20f
Gph0 pd0 0 light 0 1n
Gph1 pd1 0 light 0 1n
Gph2 pd2 0 light 0 1n
Gph3 pd3 0 light 0 1n
Gph4 pd4 0 light 0 1n
Gph5 pd5 0 light 0 1n
Gph6 pd6 0 light 0 1n
Gph7 pd7 0 light 0 1n
Gph9 pd9 0 light 0 1n
Gph10 pd10 0 light 0 1n
Gph11 pd11 0 light 0 1n
Gph12 pd12 0 light 0 1n
Gph13 pd13 0 light 0 1n
Gph14 pd14 0 light 0 1n
Gph15 pd15 0 light 0 1n
.ic v(pd0)=0.95 v(pd1)=0.95 v(pd2)=0.95 v(pd3)=0.95 v(pd4)=0.95 v(pd5)=0.95 v(pd6)=0.95 v(pd7)=0.95 v(pd8)=0.95 v(pd9)=0.95 v(pd10)=0.95 v(pd11)=0.95 v(pd12)=0.95 v(pd13)=0.95 v(pd14)=0.95 v(pd15)=0.95

* RUN SET
* bright_run=0 leaves out the bright neighbours and the sleep, for the mismatch runs that judge
* only the spread and the other row
.param bright_run=1
Vbright_run bright_run_flag 0 {bright_run}

* ANOTHER ROW
* A pixel of another row on every column's col and fb lines, integrating with its reset gate at
* vdd as its own row driver and ramp hold it. It is read while the selected row is not, during
* the wake and 0.2 us into the integrate phase, so both reads see the same col and follower
* state. The first read ends 1 us before ready, so that the vbn kick of its col lines has died
* away when the selected row's sel rises. With mismatch its devices are drawn apart from the
* selected row's.
Vrgo rgo_drive 0 {vdd}
Rrgo rgo_drive rgo 2k
Vselo selo_drive 0 pwl(0 0 2.0u 0 2.001u {vdd} 2.8u {vdd} 2.801u 0 25.6u 0 25.601u {vdd} 26.6u {vdd} 26.601u 0)
Rselo selo_drive selo 2k
Xother0 fb0 pdo0 rgo selo col0 vdd 0 kr_pixel
Cpdo0 pdo0 0 20f
Xother1 fb1 pdo1 rgo selo col1 vdd 0 kr_pixel
Cpdo1 pdo1 0 20f
Xother2 fb2 pdo2 rgo selo col2 vdd 0 kr_pixel
Cpdo2 pdo2 0 20f
Xother3 fb3 pdo3 rgo selo col3 vdd 0 kr_pixel
Cpdo3 pdo3 0 20f
Xother4 fb4 pdo4 rgo selo col4 vdd 0 kr_pixel
Cpdo4 pdo4 0 20f
Xother5 fb5 pdo5 rgo selo col5 vdd 0 kr_pixel
Cpdo5 pdo5 0 20f
Xother6 fb6 pdo6 rgo selo col6 vdd 0 kr_pixel
Cpdo6 pdo6 0 20f
Xother7 fb7 pdo7 rgo selo col7 vdd 0 kr_pixel
Cpdo7 pdo7 0 20f
Xother8 fb8 pdo8 rgo selo col8 vdd 0 kr_pixel
Cpdo8 pdo8 0 20f
Xother9 fb9 pdo9 rgo selo col9 vdd 0 kr_pixel
Cpdo9 pdo9 0 20f
Xother10 fb10 pdo10 rgo selo col10 vdd 0 kr_pixel
Cpdo10 pdo10 0 20f
Xother11 fb11 pdo11 rgo selo col11 vdd 0 kr_pixel
Cpdo11 pdo11 0 20f
Xother12 fb12 pdo12 rgo selo col12 vdd 0 kr_pixel
Cpdo12 pdo12 0 20f
Xother13 fb13 pdo13 rgo selo col13 vdd 0 kr_pixel
Cpdo13 pdo13 0 20f
Xother14 fb14 pdo14 rgo selo col14 vdd 0 kr_pixel
Cpdo14 pdo14 0 20f
Xother15 fb15 pdo15 rgo selo col15 vdd 0 kr_pixel
Cpdo15 pdo15 0 20f
.ic v(pdo0)=0.85 v(pdo1)=0.85 v(pdo2)=0.85 v(pdo3)=0.85 v(pdo4)=0.85 v(pdo5)=0.85 v(pdo6)=0.85 v(pdo7)=0.85 v(pdo8)=0.85 v(pdo9)=0.85 v(pdo10)=0.85 v(pdo11)=0.85 v(pdo12)=0.85 v(pdo13)=0.85 v(pdo14)=0.85 v(pdo15)=0.85


* TWIN OF THE OTHER ROW
* The same pixel, whose fb follows the column's fb while the clamp holds it and keeps its last
* value from the precharge until the clamp returns near the ramp's end. The simulator's junction
* conductances move a floating photodiode by about 1 mV over the row cycle, and fb's clamp
* level still drifts by a millivolt or two as the bias settles after the wake. The twin sees
* both alike, so the other row's change less its twin's is what the selected row's reset leaves.
.model kr_hold sw vt=0.9 vh=0.1 ron=1 roff=1e15
* closed from the start as well, so the operating point gives the held fb its column's value
Vearly early 0 pwl(0 1.8 1.5u 1.8 1.501u 0)
Bhold hold 0 V=max(v(clamp), v(early))
Efb0 fbcopy0 0 fb0 0 1
Shold0 fbcopy0 fbheld0 hold 0 kr_hold
Chold0 fbheld0 0 1n
Xtwin0 fbheld0 pdt0 rgo selo col0 vdd 0 kr_pixel
Cpdt0 pdt0 0 20f
Efb1 fbcopy1 0 fb1 0 1
Shold1 fbcopy1 fbheld1 hold 0 kr_hold
Chold1 fbheld1 0 1n
Xtwin1 fbheld1 pdt1 rgo selo col1 vdd 0 kr_pixel
Cpdt1 pdt1 0 20f
Efb2 fbcopy2 0 fb2 0 1
Shold2 fbcopy2 fbheld2 hold 0 kr_hold
Chold2 fbheld2 0 1n
Xtwin2 fbheld2 pdt2 rgo selo col2 vdd 0 kr_pixel
Cpdt2 pdt2 0 20f
Efb3 fbcopy3 0 fb3 0 1
Shold3 fbcopy3 fbheld3 hold 0 kr_hold
Chold3 fbheld3 0 1n
Xtwin3 fbheld3 pdt3 rgo selo col3 vdd 0 kr_pixel
Cpdt3 pdt3 0 20f
Efb4 fbcopy4 0 fb4 0 1
Shold4 fbcopy4 fbheld4 hold 0 kr_hold
Chold4 fbheld4 0 1n
Xtwin4 fbheld4 pdt4 rgo selo col4 vdd 0 kr_pixel
Cpdt4 pdt4 0 20f
Efb5 fbcopy5 0 fb5 0 1
Shold5 fbcopy5 fbheld5 hold 0 kr_hold
Chold5 fbheld5 0 1n
Xtwin5 fbheld5 pdt5 rgo selo col5 vdd 0 kr_pixel
Cpdt5 pdt5 0 20f
Efb6 fbcopy6 0 fb6 0 1
Shold6 fbcopy6 fbheld6 hold 0 kr_hold
Chold6 fbheld6 0 1n
Xtwin6 fbheld6 pdt6 rgo selo col6 vdd 0 kr_pixel
Cpdt6 pdt6 0 20f
Efb7 fbcopy7 0 fb7 0 1
Shold7 fbcopy7 fbheld7 hold 0 kr_hold
Chold7 fbheld7 0 1n
Xtwin7 fbheld7 pdt7 rgo selo col7 vdd 0 kr_pixel
Cpdt7 pdt7 0 20f
Efb8 fbcopy8 0 fb8 0 1
Shold8 fbcopy8 fbheld8 hold 0 kr_hold
Chold8 fbheld8 0 1n
Xtwin8 fbheld8 pdt8 rgo selo col8 vdd 0 kr_pixel
Cpdt8 pdt8 0 20f
Efb9 fbcopy9 0 fb9 0 1
Shold9 fbcopy9 fbheld9 hold 0 kr_hold
Chold9 fbheld9 0 1n
Xtwin9 fbheld9 pdt9 rgo selo col9 vdd 0 kr_pixel
Cpdt9 pdt9 0 20f
Efb10 fbcopy10 0 fb10 0 1
Shold10 fbcopy10 fbheld10 hold 0 kr_hold
Chold10 fbheld10 0 1n
Xtwin10 fbheld10 pdt10 rgo selo col10 vdd 0 kr_pixel
Cpdt10 pdt10 0 20f
Efb11 fbcopy11 0 fb11 0 1
Shold11 fbcopy11 fbheld11 hold 0 kr_hold
Chold11 fbheld11 0 1n
Xtwin11 fbheld11 pdt11 rgo selo col11 vdd 0 kr_pixel
Cpdt11 pdt11 0 20f
Efb12 fbcopy12 0 fb12 0 1
Shold12 fbcopy12 fbheld12 hold 0 kr_hold
Chold12 fbheld12 0 1n
Xtwin12 fbheld12 pdt12 rgo selo col12 vdd 0 kr_pixel
Cpdt12 pdt12 0 20f
Efb13 fbcopy13 0 fb13 0 1
Shold13 fbcopy13 fbheld13 hold 0 kr_hold
Chold13 fbheld13 0 1n
Xtwin13 fbheld13 pdt13 rgo selo col13 vdd 0 kr_pixel
Cpdt13 pdt13 0 20f
Efb14 fbcopy14 0 fb14 0 1
Shold14 fbcopy14 fbheld14 hold 0 kr_hold
Chold14 fbheld14 0 1n
Xtwin14 fbheld14 pdt14 rgo selo col14 vdd 0 kr_pixel
Cpdt14 pdt14 0 20f
Efb15 fbcopy15 0 fb15 0 1
Shold15 fbcopy15 fbheld15 hold 0 kr_hold
Chold15 fbheld15 0 1n
Xtwin15 fbheld15 pdt15 rgo selo col15 vdd 0 kr_pixel
Cpdt15 pdt15 0 20f
.ic v(pdt0)=0.85 v(pdt1)=0.85 v(pdt2)=0.85 v(pdt3)=0.85 v(pdt4)=0.85 v(pdt5)=0.85 v(pdt6)=0.85 v(pdt7)=0.85 v(pdt8)=0.85 v(pdt9)=0.85 v(pdt10)=0.85 v(pdt11)=0.85 v(pdt12)=0.85 v(pdt13)=0.85 v(pdt14)=0.85 v(pdt15)=0.85

.control
set num_threads=1
* 20 ns steps at most: at tt, 85 C the reset levels came within 4 uV of those at 5 ns, in half
* the time
save v(shr) v(sel) v(pre) v(clear) v(rg) i(Varray) v(en) v(ready) v(filt_p) v(filt_n)
+ v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7)
+ v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15)
+ v(pdo0) v(pdo1) v(pdo2) v(pdo3) v(pdo4) v(pdo5) v(pdo6) v(pdo7)
+ v(pdo8) v(pdo9) v(pdo10) v(pdo11) v(pdo12) v(pdo13) v(pdo14) v(pdo15)
+ v(pdt0) v(pdt1) v(pdt2) v(pdt3) v(pdt4) v(pdt5) v(pdt6) v(pdt7)
+ v(pdt8) v(pdt9) v(pdt10) v(pdt11) v(pdt12) v(pdt13) v(pdt14) v(pdt15)
+ v(fb0) v(fb1) v(fb2) v(fb3) v(fb4) v(fb5) v(fb6) v(fb7)
+ v(fb8) v(fb9) v(fb10) v(fb11) v(fb12) v(fb13) v(fb14) v(fb15) v(clamp)
let failed = 0
let worst_err = 0
let full = @vbright_run[dc]
set bright_victim = "1e30"
set worst_bright = "0"

* FIFTEEN BRIGHT NEIGHBOURS
if full > 0.5
  tran 5n 25.6u 0 20n
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bright_$i = 1e30
    meas tran bright_$i find v(col$i) when v(shr)=0.9 fall=1
    if bright_$i > 1e29
      echo "measure bright_$i failed"
      let failed = failed + 1
    end
    let err = abs(bright_$i - 0.45)
    if err > worst_err
      let worst_err = err
    end
  end
  set bright_victim = "$&bright_8"
  set worst_bright = "$&worst_err"
end

* FIFTEEN DARK NEIGHBOURS
alter Vlevel dc = 0
if full > 0.5
  tran 5n 34.2u 0 20n
else
  tran 5n 27.1u 0 20n
end
let worst_err = $worst_bright
let t_shr = 1e30
let t_pre = 1e30
let t_sel = 1e30
let t_clear = 1e30
let t_low = 1e30
let t_high = 1e30
let t_reach = 1e30
let isupply = 1e30
let t_en = 1e30
let t_ready = 1e30
let t_sleep = 1e30
let ip_final = 1e30
let in_final = 1e30
let err_p_max = 1e30
let err_n_max = 1e30
let isleep = 1e30
meas tran t_shr when v(shr)=0.9 fall=1
meas tran t_pre when v(pre)=0.9 rise=1
meas tran t_sel when v(sel)=0.9 rise=1
meas tran t_clear when v(clear)=0.9 fall=1
meas tran t_low when v(rg)=0.1 rise=1 from=$&t_clear
meas tran t_high when v(rg)=1.0 rise=1 from=$&t_clear
meas tran t_reach when v(rg)=1.6 rise=1 from=$&t_clear
meas tran isupply avg i(Varray) from=$&t_sel to=$&t_shr

* WAKE
* bias error from ready on against its value 22 us later
meas tran t_en when v(en)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1
let ip = v(filt_p)
let in = v(filt_n)
meas tran ip_final avg ip from=26u to=27u
meas tran in_final avg in from=26u to=27u
let err_p = abs(ip/ip_final - 1)
let err_n = abs(in/in_final - 1)
meas tran err_p_max max err_p from=$&t_ready to=27u
meas tran err_n_max max err_n from=$&t_ready to=27u

* SLEEP
* 5 to 7 us after en falls, as in the column's power-down bench
if full > 0.5
  meas tran t_sleep when v(en)=0.9 fall=1
  let t_from = t_sleep + 5u
  let t_to = t_sleep + 7u
  meas tran isleep avg i(Varray) from=$&t_from to=$&t_to
else
  let t_sleep = 0
  let isleep = 0
end

foreach name t_shr t_pre t_sel t_clear t_low t_high t_reach isupply t_en t_ready t_sleep ip_final in_final err_p_max err_n_max isleep
  if $name > 1e29
    echo "measure $name failed"
    let failed = failed + 1
  end
end

* RESET LEVELS
let level_sum = 0
let level_squares = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let dark_$i = 1e30
  meas tran dark_$i find v(col$i) when v(shr)=0.9 fall=1
  if dark_$i > 1e29
    echo "measure dark_$i failed"
    let failed = failed + 1
  end
  let err = abs(dark_$i - 0.45)
  if err > worst_err
    let worst_err = err
  end
  let level_sum = level_sum + dark_$i
  let level_squares = level_squares + dark_$i*dark_$i
end

* OTHER ROW ACROSS THE ROW CYCLE
* read at the end of each of its reads, both with fb on the clamp
let t_before = 2.75u
let t_after = 26.55u
let t_idle = t_pre - 50n
if t_sel < 3.65u | t_shr > 25.55u
  echo "the selected row's cycle overlaps the other row's reads"
  let failed = failed + 1
end
let worst_change = 0
let worst_dip = 0
let worst_drift = 0
let lowest = 10
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let before_$i = 1e30
  let after_$i = 1e30
  let low_$i = 1e30
  let idle_$i = 1e30
  let twin_before_$i = 1e30
  let twin_after_$i = 1e30
  let fb_before_$i = 1e30
  let fb_after_$i = 1e30
  meas tran before_$i find v(pdo$i) at=$&t_before
  meas tran after_$i find v(pdo$i) at=$&t_after
  meas tran idle_$i find v(pdo$i) at=$&t_idle
  meas tran low_$i min v(pdo$i) from=$&t_pre to=$&t_shr
  meas tran twin_before_$i find v(pdt$i) at=$&t_before
  meas tran twin_after_$i find v(pdt$i) at=$&t_after
  meas tran fb_before_$i find v(fb$i) at=$&t_before
  meas tran fb_after_$i find v(fb$i) at=$&t_after
  if after_$i > 1e29 | before_$i > 1e29 | low_$i > 1e29 | idle_$i > 1e29 | twin_before_$i > 1e29 | twin_after_$i > 1e29 | fb_before_$i > 1e29 | fb_after_$i > 1e29
    echo "measure of the other row on column $i failed"
    let failed = failed + 1
  end
  let change = abs((after_$i - before_$i) - (twin_after_$i - twin_before_$i))
  if change > worst_change
    let worst_change = change
  end
  let drift = abs(fb_after_$i - fb_before_$i)
  if drift > worst_drift
    let worst_drift = drift
  end
  let dip = idle_$i - low_$i
  if dip > worst_dip
    let worst_dip = dip
  end
  if low_$i < lowest
    let lowest = low_$i
  end
end

* FIGURES
if failed = 0
  let array_reset_err_mv = worst_err*1000
  let level_mean = level_sum/16
  let array_spread_mv = sqrt((level_squares - 16*level_mean*level_mean)/15)*1000
  let array_row_change_mv = worst_change*1000
  let array_row_dip_mv = worst_dip*1000
  let array_fb_drift_mv = worst_drift*1000
  let array_row_min_v = lowest
  let array_ramp_v_per_us = 0.9/(t_high - t_low)*1e-6
  let array_ramp_reach_us = (t_reach - t_clear)*1e6
  let array_current_ua = isupply/16*1e6
  echo "array_reset_err_mv = $&array_reset_err_mv"
  echo "array_reset_level_v = $&level_mean"
  echo "array_spread_mv = $&array_spread_mv"
  if full > 0.5
    let array_crosstalk_mv = abs($bright_victim - dark_8)*1000
    echo "array_crosstalk_mv = $&array_crosstalk_mv"
  end
  echo "array_row_change_mv = $&array_row_change_mv"
  echo "array_row_dip_mv = $&array_row_dip_mv"
  echo "array_fb_drift_mv = $&array_fb_drift_mv"
  echo "array_row_min_v = $&array_row_min_v"
  echo "array_ramp_v_per_us = $&array_ramp_v_per_us"
  echo "array_ramp_reach_us = $&array_ramp_reach_us"
  let array_wake_us = (t_ready - t_en)*1e6
  let bias_err_p_pct = err_p_max*100
  let bias_err_n_pct = err_n_max*100
  let array_bias_err_pct = (bias_err_p_pct + bias_err_n_pct + abs(bias_err_p_pct - bias_err_n_pct))/2
  let array_sleep_ua = isleep*1e6
  let unit_p_ua = ip_final*1e6
  let unit_n_ua = in_final*1e6
  echo "array_current_ua = $&array_current_ua"
  echo "array_wake_us = $&array_wake_us"
  echo "array_bias_err_pct = $&array_bias_err_pct"
  echo "array_bias_err_p_pct = $&bias_err_p_pct"
  echo "array_bias_err_n_pct = $&bias_err_n_pct"
  echo "array_unit_p_ua = $&unit_p_ua"
  echo "array_unit_n_ua = $&unit_n_ua"
  if full > 0.5
    echo "array_sleep_ua = $&array_sleep_ua"
  end
else
  echo "array: $&failed measures failed, no figures printed"
end
.endc
.end
