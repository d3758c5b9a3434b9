kavel-reset bias start-up after a slow supply ramp and after a wake toggle

* Gear integration: the trapezoidal rule rings on the measuring sources by 5 %.
.option method=gear

* SUPPLY AND CONTROL
Vsupply vdd 0 pwl(0 0 100u {vdd})
Vbias_supply vdd vdd_bias 0
Vramp_supply vdd vdd_ramp 0
Vwake wake_drive 0 pwl(0 0 105u 0 105.001u {vdd} 115u {vdd} 115.001u 0 120u 0 120.001u {vdd})
Rwake wake_drive wake 2k
Vclear clear_drive 0 0
Rclear clear_drive clear 2k

* DEVICE UNDER TEST
Xbias wake vbp vbn vdd_bias 0 kr_bias

* USERS
* The amplifier's tail and the ramp load vbp, and the column load loads vbn.
Xamp vref amp_col amp_fb wake pre loop wake vbp vdd 0 kr_colamp
Vref vref_drive 0 0.45
Rref vref_drive vref 1k
Vamp_col amp_col_drive 0 0.45
Ramp_col amp_col_drive amp_col 1k
Vpre pre_drive 0 0
Rpre pre_drive pre 2k
* sel, pre and clear low while awake is the integrate phase, where the sequencer opens loop and
* holds clamp with wake
Vloop loop_drive 0 0
Rloop loop_drive loop 2k
Cfb amp_fb 0 0.5p
Xramp rg clear wake vbp vdd_ramp 0 kr_ramp
* one pixel's reset gate, and Crg for the rg row line of the undrawn array
Xrowdrv sel sel_row vdd 0 kr_rowdrv
Xpix fb rg_pd rg sel_row col vdd 0 kr_pixel
Vfb fb_drive 0 0.45
Rfb fb_drive fb 1k
Vsel sel_drive 0 0
Rsel sel_drive sel 2k
Cpd rg_pd 0 20f
Crg rg 0 50f
Xload col vbn 0 kr_load
Vcol col_drive 0 0.45
Rcol col_drive col 1k

* UNIT DEVICES
* bench replicas of the bias units that read the reference current, not part of the column
XMunit_p unit_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Vunit_p unit_p 0 {vdd/2}
XMunit_n unit_n vbn unit_degen 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XRunit_n unit_degen 0 0 sky130_fd_pr__res_high_po w=0.35 l=45
Vunit_n vdd unit_n {vdd/2}

.control
set num_threads=1
save i(Vunit_p) i(Vunit_n) i(Vbias_supply) i(Vramp_supply)
tran 5n 129u 0 20n

* CURRENTS
let ip = i(Vunit_p)
let in = i(Vunit_n)
meas tran ip_ramp avg ip from=113u to=114u
meas tran in_ramp avg in from=113u to=114u
meas tran ip_toggle avg ip from=128u to=129u
meas tran in_toggle avg in from=128u to=129u

* SETTLING
let err_p_ramp = abs(ip/ip_ramp - 1)
let err_n_ramp = abs(in/in_ramp - 1)
let err_p_toggle = abs(ip/ip_toggle - 1)
let err_n_toggle = abs(in/in_toggle - 1)
meas tran tp_ramp when err_p_ramp=0.05 cross=last from=105u to=115u
meas tran tn_ramp when err_n_ramp=0.05 cross=last from=105u to=115u
meas tran tp_toggle when err_p_toggle=0.05 cross=last from=120u to=129u
meas tran tn_toggle when err_n_toggle=0.05 cross=last from=120u to=129u

* SLEEP
meas tran ibias_sleep_ramp avg i(Vbias_supply) from=103u to=105u
meas tran ibias_sleep_toggle avg i(Vbias_supply) from=118u to=120u
meas tran iramp_sleep avg i(Vramp_supply) from=118u to=120u

* FIGURES
let iref_supply_ramp_ua = ip_ramp*1e6
let iref_toggle_ua = ip_toggle*1e6
let iref_ua = (ip_ramp + ip_toggle - abs(ip_ramp - ip_toggle))/2*1e6
let iref_n_ua = (in_ramp + in_toggle - abs(in_ramp - in_toggle))/2*1e6
let settle_ramp = ((tp_ramp + tn_ramp + abs(tp_ramp - tn_ramp))/2 - 105u)*1e6
let settle_toggle = ((tp_toggle + tn_toggle + abs(tp_toggle - tn_toggle))/2 - 120u)*1e6
let t_settle_us = (settle_ramp + settle_toggle + abs(settle_ramp - settle_toggle))/2
let i_sleep_na = (ibias_sleep_ramp + ibias_sleep_toggle + abs(ibias_sleep_ramp - ibias_sleep_toggle))/2*1e9
let i_sleep_ramp_na = iramp_sleep*1e9
echo "iref_ua = $&iref_ua"
echo "iref_n_ua = $&iref_n_ua"
echo "iref_supply_ramp_ua = $&iref_supply_ramp_ua"
echo "iref_toggle_ua = $&iref_toggle_ua"
echo "t_settle_us = $&t_settle_us"
echo "i_sleep_na = $&i_sleep_na"
echo "i_sleep_ramp_na = $&i_sleep_ramp_na"
.endc
.end
