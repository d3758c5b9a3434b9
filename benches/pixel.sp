kavel-reset pixel follower into the column load
.option sparse

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vwake wake 0 {vdd}
Vsel sel_drive 0 {vdd}
Rsel sel_drive sel 2k
Vrg rg_drive 0 {vdd}
Rrg rg_drive rg 2k
Vfb fb_drive 0 0.45
Rfb fb_drive fb 1k
Vpd pd_drive 0 0.95
Rpd pd_drive pd 1k

* PIXEL WITH ITS NEXT STAGE
* The reset device is held off, and pd is driven over the signal range from the
* reset level near 0.95 V down by 0.25 V.
Xbias wake vbp vbn vdd 0 kr_bias
Xpix fb pd rg sel col vdd 0 kr_pixel
Xload col vbn 0 kr_load

* ARRAY LOAD
* column line of the undrawn array
Ccol col 0 1p

.control
set num_threads=1
op
let col_reset = v(col)
set col_reset_s = "$&col_reset"
alter Vpd dc = 0.7
op
let col_signal = v(col)
set col_signal_s = "$&col_signal"
let sf_gain = ($col_reset_s - $col_signal_s) / 0.25
echo "col_reset_v = $col_reset_s"
echo "col_signal_v = $col_signal_s"
echo "sf_gain = $&sf_gain"
.endc
.end
