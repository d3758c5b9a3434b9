kavel-reset photodiode reset noise at g0/10 and where the charge freezes, closed loop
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

* CHARGE PROBE
* q carries k V(fb), so v(pd,q) is the charge that the photodiode keeps over the node's
* capacitance. Gkeep holds pd's charge for the operating point of the clamped run, where the
* reset device is off, and makes no noise.
Eq q 0 fb 0 0.137
Vpdhold pdhold 0 1
Gkeep pd 0 pd pdhold 1p

* ARRAY LOADS
* lines of the undrawn array, which no extraction holds: column line, the 500-row fb line
* and rg row line. The model's Cbl record sets the line's wire with --at cfb_line.
.param cfb_line=0.5p
.include $ROOT/benches/fb_line.inc
Ccol colp 0 1p
Xline fb vdd 0 kr_fb_line wire={cfb_line}
Crg rg 0 50f

* CONDUCTANCE PROBE
* a second pixel with its photodiode and drain forced 1 mV apart gives dI/dV of the
* reset device, which survives device renumbering after extraction
Xprobe pfb ppd prg sel pcol vdd 0 kr_pixel
Vpfb pfb 0 1
Vppd ppd 0 1
Vprg prg 0 0
Vpcol pcol 0 0.45
Cpcol pcol 0 1p

* NODE CAPACITANCE PROBE
* a third pixel as in readout, reset device off and photodiode held at the loop's level;
* its sink gate is driven from a source, so vbn sees no added load or noise
Xcap cfb cpd vdd sel ccol vdd 0 kr_pixel
Vcfb cfb 0 1
Vcpd cpd 0 dc 1 ac 0
Ccpd cpd 0 20f
Xcload ccol cbn 0 kr_load
Vcbn cbn 0 0.5
Cccol ccol 0 1p

* RAMP AT ITS START
* the column's ramp generator, cleared and released, sets how fast g falls where the charge
* freezes; its gate load is one pixel's reset gate and the rg row line
Xramp rgr clr wake vbp vdd 0 kr_ramp
Vclr clrs 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Rclr clrs clr 2k
Xrpix rfb rpd rgr 0 rcol vdd 0 kr_pixel
Vrfb rfb 0 0.9
Crpd rpd 0 20f
Crcol rcol 0 1p
Crgr rgr 0 50f

.control
set num_threads=1

* RAMP SLOPE WHERE THE CHARGE FREEZES
tran 5n 2u
meas tran t_ra when v(rgr)=0.05 rise=1
meas tran t_rb when v(rgr)=0.25 rise=1
let ramp_start = 0.2/(t_rb - t_ra)
let ramp_start_v_per_us = ramp_start*1e-6
echo "ramp_start_v_per_us = $&ramp_start_v_per_us"
set ramp_s = "$&ramp_start"

* BIAS POINT AT G0/10
op
set vdd_s = "$&v(vdd)"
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
set gplot = $curplot
* e-folding time of g along the ramp, t_e = 1/(slope d(ln 1/g)/d rg)
let lng = ln(abs(g) + 1e-18)
let efold = -deriv(lng)
let te = 1/($ramp_s*(abs(efold) + 1e-6))
alter Vrg dc = $rg_s
alter Vprg dc = $rg_s
op
let g10 = i(Vppd)/1m*1e9
echo "g_bias_ns = $&g10"
echo "pd_bias_v = $&v(pd)"

* NODE CAPACITANCE AND FOLLOWER GAIN
set fb_s = "$&v(fb)"
set pd_s = "$&v(pd)"
set vbn_s = "$&v(vbn)"
alter Vcfb dc = $fb_s
alter Vcpd dc = $pd_s
alter Vcbn dc = $vbn_s
alter @Vinj[acmag] = 0
alter @Vcpd[acmag] = 1
ac lin 1 100k 100k
let pd_cap = imag(-i(Vcpd))/(2*pi*frequency)
let pd_cap_ff = real(pd_cap)*1e15
let fb_pd_cap = imag(i(Vcfb))/(2*pi*frequency)
let fb_pd_cap_ff = real(fb_pd_cap)*1e15
let k_fb_pd = fb_pd_cap_ff/pd_cap_ff
let col_gain = real(v(ccol))
echo "pd_cap_ff = $&pd_cap_ff"
echo "fb_pd_cap_ff = $&fb_pd_cap_ff"
echo "k_fb_pd = $&k_fb_pd"
echo "col_gain = $&col_gain"
set k_s = "$&k_fb_pd"
set cpd_s = "$&pd_cap"
alter @Vcpd[acmag] = 0
alter @Vinj[acmag] = 1

* WHERE THE CHARGE FREEZES
* The charge follows g with the time constant tau = Ctot (1 + k L)/(g (1 + L)), while the ramp
* takes g down by e every t_e. The charge stops following where tau reaches t_e, and the
* variance that it holds there is what the photodiode keeps; at the settle's own g0 if tau
* is already longer there. L is the loop gain at the bias point, taken at 10 Hz.
ac lin 1 10 10
let lloop = real(-v(colp)/v(colo))
echo "loop_gain = $&lloop"
set l_s = "$&lloop"
setplot $gplot
let tau = $cpd_s*(1 + $k_s*$l_s)/(g*(1 + $l_s))
let frz = tau/te
meas dc tau_b find tau at=$rg_s
meas dc te_b find te at=$rg_s
let tau_bias_ns = tau_b*1e9
let te_bias_ns = te_b*1e9
let tau_g0_ns = tau[0]*1e9
let te_g0_ns = te[0]*1e9
echo "tau_bias_ns = $&tau_bias_ns"
echo "te_bias_ns = $&te_bias_ns"
echo "tau_g0_ns = $&tau_g0_ns"
echo "te_g0_ns = $&te_g0_ns"
* rgf stays negative if the search fails, and then no freeze figure is printed
let rgf = -1
if frz[0] >= 1
  let rgf = 0
else
  meas dc rgf_m when frz=1 rise=1
  let rgf = rgf_m
end
set rgf_s = "$&rgf"
if rgf >= 0
  meas dc g_f find g at=$rgf_s
  let g_freeze_ns = g_f*1e9
  let g_freeze_over_g0 = g_f/g0
  echo "rg_freeze_v = $&rgf"
  echo "g_freeze_ns = $&g_freeze_ns"
  echo "g_freeze_over_g0 = $&g_freeze_over_g0"
end

* NOISE AT PD
* ngspice devices are silent in transient, so these small-signal figures are estimates
noise v(pd) Vinj dec 20 10 100meg 1
let vn = onoise_total*1e6
echo "vn_pd_uv = $&vn"
print all

* NOISE IN CHARGE
alter @Eq[gain] = $k_s
noise v(pd,q) Vinj dec 20 10 100meg 1
let vq = onoise_total*1e6
echo "vn_charge_uv = $&vq"
echo "charge parts follow"
print all

* CLAMP NOISE
* fb held by the clamp with the reset device off, reaching pd as k times itself
alter Vloop dc = 0
alter Vclamp dc = $vdd_s
alter Vrg dc = $vdd_s
alter Vpdhold dc = $pd_s
op
echo "fb_clamp_v = $&v(fb)"
noise v(fb) Vinj dec 20 10 100meg
let vfb = onoise_total*1e6
let vclamp = vfb*$k_s
echo "vn_fb_clamp_uv = $&vfb"
echo "vn_clamp_pd_uv = $&vclamp"

* NOISE IN CHARGE WHERE IT FREEZES
* the loop closed again, at the g where the charge stops following the ramp
if $rgf_s >= 0
  alter Vloop dc = $vdd_s
  alter Vclamp dc = 0
  alter Vrg dc = $rgf_s
  alter Vprg dc = $rgf_s
  op
  echo "pd_freeze_v = $&v(pd)"
  noise v(pd,q) Vinj dec 20 10 100meg 1
  let vqf = onoise_total*1e6
  echo "vn_charge_freeze_uv = $&vqf"
  echo "freeze parts follow"
  print all
else
  echo "noise: the charge's freeze point was not found, no freeze figure"
end
.endc
.end
