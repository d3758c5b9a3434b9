kavel-reset loop gain at g0 and g0/10, broken at the amplifier input
.option sparse

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vrefs 0 0.45
Rref vrefs vref 1k
Vwake wake 0 {vdd}
Vpre pre 0 0
Vloop loop 0 {vdd}
Vclamp clamp 0 0
Vsel sel 0 {vdd}
Vrg rg 0 0

* CLOSED LOOP
* Vinj sits at the amplifier input, so it breaks the loop for .ac and is the
* noise input reference, while the operating point stays closed
Xbias wake vbp vbn vdd 0 kr_bias
Xrowdrv sel sel_row vdd 0 kr_rowdrv
Xpix fb pd rg sel_row colp vdd 0 kr_pixel
Xload colp vbn 0 kr_load
Vinj colo colp dc 0 ac 1
Xamp vref colo fb wake pre loop clamp vbp vdd 0 kr_colamp
Cpd pd 0 20f

* ARRAY LOADS
* lines of the undrawn array, which no extraction holds: column line, the 500-row fb line
* and rg row line
.include $ROOT/benches/fb_line.inc
Ccol colp 0 1p
Xline fb vdd 0 kr_fb_line
Crg rg 0 50f

* CONDUCTANCE PROBE
* a second pixel with its photodiode and drain forced 1 mV apart gives dI/dV of the
* reset device, which survives device renumbering after extraction
Xprobe pfb ppd prg sel pcol vdd 0 kr_pixel
Vpfb pfb 0 1
Vppd ppd 0 dc 1 ac 0
Vprg prg 0 0
Xpload pcol vbn 0 kr_load
Cpcol pcol 0 1p

.control
set num_threads=1

* LOOP GAIN AT G0
* the settle runs with rg at 0 V, where the photodiode pole is highest
op
let vpdm = v(pd) - 1m
set vpd_s = "$&v(pd)"
set vpdm_s = "$&vpdm"
alter Vpfb dc = $vpd_s
alter Vppd dc = $vpdm_s
op
let g0_settle = i(Vppd)/1m*1e9
echo "g0_settle_ns = $&g0_settle"
echo "pd_g0_v = $&v(pd)"
echo "col_g0_v = $&v(colp)"
ac dec 40 1k 1g
let tl = -v(colp)/v(colo)
let mag = db(tl)
let ph = 180/pi*cph(tl)
meas ac l0_g0_db find mag at=1k
meas ac f_cross_g0 when mag=0
meas ac ph_cross_g0 find ph when mag=0
let pm_g0 = 180 + ph_cross_g0
let l0_g0 = 10^(l0_g0_db/20)
echo "pm_g0_deg = $&pm_g0"
echo "l0_g0 = $&l0_g0"
echo "f_cross_g0_hz = $&f_cross_g0"

* FB LINE LOAD
* one other row's pixel as the line sees it, and the line with 0.5 pF of wire and drains
let yrow = i(v.xline.vsense)/v(fb)
let yrow_im = imag(yrow)
meas ac crow_f find yrow_im at=100k
let fb_pixel_load_ff = crow_f/(2*pi*100k)*1e15
let fb_line_pf = 0.5 + 499*fb_pixel_load_ff*1e-3
echo "fb_pixel_load_ff = $&fb_pixel_load_ff"
echo "fb_line_pf = $&fb_line_pf"

* BIAS POINT AT G0/10
op
let vpdm = v(pd) - 1m
set vpd_s = "$&v(pd)"
set vpdm_s = "$&vpdm"
alter Vpfb dc = $vpd_s
alter Vppd dc = $vpdm_s
dc Vprg 0 0.8 1m
let g = i(Vppd)/1m
let g0 = g[0]
let gt = g0/10
meas dc rg10 when g=gt
let g0n = g0*1e9
echo "g0_ns = $&g0n"
echo "rg_bias_v = $&rg10"
set rg_s = "$&rg10"
alter Vrg dc = $rg_s
alter Vprg dc = $rg_s
op
let g10 = i(Vppd)/1m*1e9
echo "g_bias_ns = $&g10"
echo "pd_bias_v = $&v(pd)"

* LOOP GAIN
ac dec 40 1k 1g
let tl = -v(colp)/v(colo)
let mag = db(tl)
let ph = 180/pi*cph(tl)
meas ac l0_db find mag at=1k
meas ac f_cross when mag=0
meas ac ph_cross find ph when mag=0
meas ac f_p1 when ph=-45
meas ac f_p2 when ph=-135
foreach f 1k 10k 100k 1meg 10meg
meas ac m_$f find mag at=$f
meas ac p_$f find ph at=$f
end
let pm = 180 + ph_cross
let l0 = 10^(l0_db/20)
let xl0 = l0*f_p1/f_p2
echo "pm_deg = $&pm"
echo "l0 = $&l0"
echo "x_l0 = $&xl0"

* COLUMN POLE
set fc_s = "$&f_cross"
alter @Vinj[acmag] = 0
alter @Vppd[acmag] = 1
ac dec 40 1k 1g
let follower = db(v(pcol))
meas ac a_db find follower at=1k
let fcut = a_db - 3
meas ac f_col when follower=fcut
let col_ratio = f_col/$fc_s
echo "sf_gain_db = $&a_db"
echo "col_pole_over_cross = $&col_ratio"
.endc
.end
