kavel-reset pixel read through the column load
.option sparse

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vwake wake_drive 0 {vdd}
Rwake wake_drive wake 2k
Vsel sel_drive 0 {vdd}
Rsel sel_drive sel 2k
Vrg rg_drive 0 {vdd}
Rrg rg_drive rg 2k
Vfb fb_drive 0 0.45
Rfb fb_drive fb 1k
Vpd pd_drive 0 0.95
Rpd pd_drive pd 1k

* PIXEL AND ITS LOAD
* The reset device is held off, and pd is driven over the signal range from the
* reset level near 0.95 V down by 0.25 V. Vsense reads the sink current.
Xbias wake vbp vbn vdd 0 kr_bias
Xrowdrv sel sel_row vdd 0 kr_rowdrv
Xpix fb pd rg sel_row col vdd 0 kr_pixel
Vsense col sink 0
Xload sink vbn 0 kr_load

* ARRAY LOAD
* column line of the undrawn array
Ccol col 0 1p

.control
set num_threads=1
op
set col_reset_s = "$&v(col)"
let sink_ua = i(Vsense) * 1e6
set sink_s = "$&sink_ua"
alter Vpd dc = 0.7
op
set col_signal_s = "$&v(col)"
let sink_low_ua = i(Vsense) * 1e6
let sf_gain = ($col_reset_s - $col_signal_s) / 0.25
echo "col_reset_v = $col_reset_s"
echo "col_signal_v = $col_signal_s"
echo "sf_gain = $&sf_gain"
echo "sink_ua = $sink_s"
echo "sink_low_ua = $&sink_low_ua"
.endc
.end
