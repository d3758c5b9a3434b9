kavel-reset two rows on one fb line, an integrating pixel across a row cycle of the other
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
* The column's own pixel is the row being reset. A second pixel on the same col and fb lines is
* another row, with its reset gate held at vdd as the row driver holds it. It is read for 1 us in
* the first row's integrations before and after one row cycle, so both reads see the same col and
* follower state and differ only by the charge that it gained or lost. With mismatch, the two
* pixels draw their devices apart.
.include $ROOT/cells/kr_column.spice
Xcol vref col fb rg pd wake sel pre clear loop clamp vdd 0 kr_column
Xother fb pdo rgo selo col vdd 0 kr_pixel
Vrgo rgo_drive 0 {vdd}
Rrgo rgo_drive rgo 2k
Vselo selo_drive 0 pwl(0 0 33u 0 33.001u {vdd} 34u {vdd} 34.001u 0 65u 0 65.001u {vdd} 66u {vdd} 66.001u 0)
Rselo selo_drive selo 2k

* TWIN COLUMN
* The same column with its amplifier held on the clamp, so its fb never leaves the clamp level,
* and the same other row read at the same times. The other row's own dark current and the
* settling of its follower source show alike in both, and the difference is what the first
* column's row cycle leaves on the other row.
Xtwin vref colt fbt rgt pdt wake sel pret cleart loopt clampt vdd 0 kr_column
Vloopt loopt 0 0
Vpret pret 0 0
Vcleart cleart 0 0
Vclampt clampt_drive 0 pwl(0 0 1.2u 0 1.201u {vdd})
Rclampt clampt_drive clampt 2k
Xothert fbt pdot rgo selo colt vdd 0 kr_pixel
Ccolt colt 0 1p
Xlinet fbt vdd 0 kr_fb_line
Crgt rgt 0 50f
Cpdt pdt 0 20f
Cpdot pdot 0 20f
.ic v(pdot)=0.85

* ARRAY LOADS
* lines of the undrawn array, which no extraction holds: column line, the 500-row fb line
* and rg row line
.include $ROOT/benches/fb_line.inc
Ccol col 0 1p
Xline fb vdd 0 kr_fb_line
Crg rg 0 50f
Crgo rgo 0 50f

* PHOTODIODES, DARK
* the other row starts near its reset level once the wake has brought fb to the clamp
Cpd pd 0 20f
Cpdo pdo 0 20f
.ic v(pdo)=0.85

.control
set num_threads=1
save v(pdo) v(pdot) v(fb) v(fbt) v(shs) v(shr)
tran 5n 66.2u 0 5n

* OTHER ROW ACROSS ONE ROW CYCLE
meas tran pdo_read1 find v(pdo) at=33.99u
meas tran pdo_read2 find v(pdo) at=65.99u
meas tran pdo_min min v(pdo) from=34.1u to=64.9u
meas tran pdo_max max v(pdo) from=34.1u to=64.9u
meas tran pdo_idle find v(pdo) at=34.5u
meas tran fb_read1 find v(fb) at=33.99u
meas tran fb_read2 find v(fb) at=65.99u
meas tran t_shr2 when v(shr)=0.9 fall=2
meas tran pdot_read1 find v(pdot) at=33.99u
meas tran pdot_read2 find v(pdot) at=65.99u

* FIGURES
let net_change = abs((pdo_read2 - pdo_read1) - (pdot_read2 - pdot_read1))*1000
let twin_change = (pdot_read2 - pdot_read1)*1000
let dip = (pdo_idle - pdo_min)*1000
let rise = (pdo_max - pdo_idle)*1000
let fb_change = (fb_read2 - fb_read1)*1000
if t_shr2 > 65u
  echo "rows: the second reset sample fell after the second read, no figures printed"
  quit
end
echo "other_row_change_mv = $&net_change"
echo "other_row_dip_mv = $&dip"
echo "other_row_rise_mv = $&rise"
echo "other_row_min_v = $&pdo_min"
echo "fb_change_mv = $&fb_change"
echo "twin_change_mv = $&twin_change"
wrdata rows.txt v(pdo) v(pdot) v(fb) v(fbt)
.endc
.end
