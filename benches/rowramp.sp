kavel-reset array ramp generator on the row line of sixteen reset gates
* Gear integration: the trapezoidal rule rings on the supply ammeters.
.option method=gear reltol=1e-4

* SUPPLY AND CONTROL
Vsupply vdd 0 {vdd}
Vbias_supply vdd vdd_bias 0
Vramp_supply vdd vdd_ramp 0
Vwake wake_drive 0 pwl(0 0 2u 0 2.001u {vdd})
Rwake wake_drive wake 2k
Vclear clear_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd} 4.5u {vdd} 4.501u 0)
Rclear clear_drive clear 2k

* DEVICES UNDER TEST
Xbias wake vbp vbn vdd_bias 0 kr_bias
Xramp rg clear wake vbp vdd_ramp 0 kr_rowramp

* LOADS
* The next stage is the row's sixteen reset gates. Crow is the row wire, which only the drawn
* array holds.
Xpix0 fb rg_pd0 rg 0 pixel_col vdd 0 kr_pixel
Cpd0 rg_pd0 0 20f
Xpix1 fb rg_pd1 rg 0 pixel_col vdd 0 kr_pixel
Cpd1 rg_pd1 0 20f
Xpix2 fb rg_pd2 rg 0 pixel_col vdd 0 kr_pixel
Cpd2 rg_pd2 0 20f
Xpix3 fb rg_pd3 rg 0 pixel_col vdd 0 kr_pixel
Cpd3 rg_pd3 0 20f
Xpix4 fb rg_pd4 rg 0 pixel_col vdd 0 kr_pixel
Cpd4 rg_pd4 0 20f
Xpix5 fb rg_pd5 rg 0 pixel_col vdd 0 kr_pixel
Cpd5 rg_pd5 0 20f
Xpix6 fb rg_pd6 rg 0 pixel_col vdd 0 kr_pixel
Cpd6 rg_pd6 0 20f
Xpix7 fb rg_pd7 rg 0 pixel_col vdd 0 kr_pixel
Cpd7 rg_pd7 0 20f
Xpix8 fb rg_pd8 rg 0 pixel_col vdd 0 kr_pixel
Cpd8 rg_pd8 0 20f
Xpix9 fb rg_pd9 rg 0 pixel_col vdd 0 kr_pixel
Cpd9 rg_pd9 0 20f
Xpix10 fb rg_pd10 rg 0 pixel_col vdd 0 kr_pixel
Cpd10 rg_pd10 0 20f
Xpix11 fb rg_pd11 rg 0 pixel_col vdd 0 kr_pixel
Cpd11 rg_pd11 0 20f
Xpix12 fb rg_pd12 rg 0 pixel_col vdd 0 kr_pixel
Cpd12 rg_pd12 0 20f
Xpix13 fb rg_pd13 rg 0 pixel_col vdd 0 kr_pixel
Cpd13 rg_pd13 0 20f
Xpix14 fb rg_pd14 rg 0 pixel_col vdd 0 kr_pixel
Cpd14 rg_pd14 0 20f
Xpix15 fb rg_pd15 rg 0 pixel_col vdd 0 kr_pixel
Cpd15 rg_pd15 0 20f
Vfb fb_drive 0 0.9
Rfb fb_drive fb 1k
Vcol pixel_col 0 0.45
Crow rg 0 90f

* BIAS USERS
* One amplifier's tail is a load on vbp.
Xamp vref amp_col amp_fb wake pre loop clamp vbp vdd 0 kr_colamp
Vref vref_drive 0 0.45
Rref vref_drive vref 1k
Vamp_col amp_col_drive 0 0.45
Ramp_col amp_col_drive amp_col 1k
Vpre pre_drive 0 0
Rpre pre_drive pre 2k
* loop as the sequencer drives it: open asleep and waking, closed from the clear pulse, which
* stands for the precharge, through the ramp
Vloop loop_drive 0 pwl(0 0 4u 0 4.001u {vdd})
Rloop loop_drive loop 2k
* clamp as its complement while awake
Vclamp clamp_drive 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
Rclamp clamp_drive clamp 2k
Cfb amp_fb 0 0.5p

.control
set num_threads=1
save v(rg) i(Vbias_supply) i(Vramp_supply)
tran 2n 14u 0 10n

* SLEEP
meas tran ibias_sleep avg i(Vbias_supply) from=1.5u to=2u
meas tran iramp_sleep avg i(Vramp_supply) from=1.5u to=2u
meas tran rg_sleep min v(rg) from=1.5u to=2u
meas tran iramp_sleep_clear avg i(Vramp_supply) from=0.5u to=1u

* CLEAR
meas tran t_cleared when v(rg)=0.1 fall=1 from=4u
meas tran rg_clear max v(rg) from=4.4u to=4.5u

* RAMP
meas tran t_low when v(rg)=0.1 rise=1 from=4.5u
meas tran t_high when v(rg)=1.0 rise=1 from=4.5u
meas tran t_reach when v(rg)=1.6 rise=1 from=4.5u
meas tran rg_end find v(rg) at=14u

* FIGURES
let slope_v_per_us = 0.9/(t_high - t_low)*1e-6
let slope_err_pct = (slope_v_per_us/0.5 - 1)*100
let t_reach_us = (t_reach - 4.5u)*1e6
let t_discharge_ns = (t_cleared - 4u)*1e9
let rg_clear_mv = rg_clear*1e3
let rg_sleep_v = rg_sleep
let rg_end_v = rg_end
let i_sleep_na = (ibias_sleep + iramp_sleep)*1e9
let i_sleep_ramp_na = iramp_sleep*1e9
let i_sleep_clear_na = iramp_sleep_clear*1e9
echo "slope_v_per_us = $&slope_v_per_us"
echo "slope_err_pct = $&slope_err_pct"
echo "t_reach_us = $&t_reach_us"
echo "rg_end_v = $&rg_end_v"
echo "rg_clear_mv = $&rg_clear_mv"
echo "t_discharge_ns = $&t_discharge_ns"
echo "rg_sleep_v = $&rg_sleep_v"
echo "i_sleep_na = $&i_sleep_na"
echo "i_sleep_ramp_na = $&i_sleep_ramp_na"
echo "i_sleep_clear_na = $&i_sleep_clear_na"
.endc
.end
