kavel-reset column load current against its bias
.option sparse

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vwake wake 0 {vdd}
Vsel sel 0 {vdd}
Vrg rg 0 {vdd}
Vfb fb 0 0.45
Vpd pd_drive 0 0.95
Rpd pd_drive pd 1k

* LOAD UNDER TEST
* The pixel drives the column as in a read, and Vsense reads the sink current.
Xbias wake vbp vbn vdd 0 kr_bias
Xpix fb pd rg sel col vdd 0 kr_pixel
Vsense col sink 0
Xload sink vbn 0 kr_load

* ARRAY LOAD
* column line of the undrawn array
Ccol col 0 1p

.control
set num_threads=1
op
let sink_ua = i(Vsense) * 1e6
echo "col_v = $&v(col)"
echo "sink_ua = $&sink_ua"
alter Vpd dc = 0.7
op
let sink_low_ua = i(Vsense) * 1e6
echo "col_low_v = $&v(col)"
echo "sink_low_ua = $&sink_low_ua"
.endc
.end
