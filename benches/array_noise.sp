kavel-reset array reset noise, common to the sixteen columns and each column's own, in charge
* In ngspice's hsa compatibility mode, which sky130 runs in, every operating point is solved from
* scratch, and direct iteration fails on the whole array before gmin stepping finds the point.
* noopiter goes straight to gmin stepping.
.option sparse noopiter

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vwake wake 0 {vdd}
Vpre pre 0 0
Vloop loop 0 {vdd}
Vclamp clamp 0 0
Vsel sel 0 {vdd}

* ARRAY
* Every column's loop is closed and its row is selected through the array's own row driver. Rref
* stands for the reference's output, which feeds every column, and Vref's ac 1 makes it the noise
* runs' input. rg is held at the freeze point by an ideal source, so the ramp generator's own
* noise is left out. That part, its current noise integrated on the ramp capacitor and coupled
* through the reset device's gate overlap, is estimated by hand.
.include $ROOT/cells/kr_array.spice
.include $ROOT/benches/fb_line.inc
.include $ROOT/benches/array_loads.inc
Vref vrefs 0 dc 0.45 ac 1
Rref vrefs vref 1k
Vrg rg 0 0
Vclear clear 0 0
Xarr vref pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15 rg vbp vbn wake sel pre clear loop clamp vdd 0 kr_array
Xloads col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15 rg vdd 0 kr_array_loads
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

* CHARGE PROBES
* q carries k V(fb) at both ends of the row, so v(pd,q) is the charge that the photodiode keeps
* over the node's capacitance
Eq0 q0 0 fb0 0 0.137
Eq15 q15 0 fb15 0 0.137

* SINGLE-COLUMN REPLICA
* The freeze point is found as the noise bench finds it, on one column with its own bias and
* reference, so nothing of the replica reaches the array's columns. Vinj breaks its loop for
* .ac while the operating point stays closed. tools/array_noise.py counts the replica apart by
* name, so its instances begin with Xrep and its resistors with Rrep.
Vrepref reprefs 0 0.45
Rrepref reprefs repref 1k
Vreprg reprg 0 0
Xrepbias wake repvbp repvbn vdd 0 kr_bias
Xreprowdrv sel repsel vdd 0 kr_rowdrv
Xreppix repfb reppd reprg repsel repcolp vdd 0 kr_pixel
Xrepload repcolp repvbn 0 kr_load
Vinj repcolo repcolp dc 0 ac 1
Xrepamp repref repcolo repfb wake pre loop clamp repvbp vdd 0 kr_colamp
Creppd reppd 0 20f
Vpdhold pdhold 0 1
Gkeep reppd 0 reppd pdhold 1p
Crepcol repcolp 0 1p
Xrepline repfb vdd 0 kr_fb_line

* CONDUCTANCE PROBE
* photodiode and drain forced 1 mV apart give dI/dV of the reset device. Its gate is swept in a
* transient at 10 V/s, where the whole array is not solved from scratch at every point as in a
* dc sweep; the gate's overlap current is then about 0.5 % of the probe's at g0/10.
Xrepprobe pfb ppd prg sel pcol vdd 0 kr_pixel
Vpfb pfb 0 1
Vppd ppd 0 1
Vprg prg 0 dc 0 pwl(0 -0.05 45m 0.4)
Vpcol pcol 0 0.45
Cpcol pcol 0 1p

* NODE CAPACITANCE PROBE
* reset device off and photodiode held at the loop's level; the sink gate is driven from a
* source, so vbn sees no added load
Xrepcap cfb cpd vdd sel ccol vdd 0 kr_pixel
Vcfb cfb 0 1
Vcpd cpd 0 dc 1 ac 0
Ccpd cpd 0 20f
Xrepcload ccol cbn 0 kr_load
Vcbn cbn 0 0.5
Cccol ccol 0 1p

* RAMP AT ITS START
* the row's ramp generator with the array's load on rg: sixteen reset gates and the row wire
* that kr_array_loads puts on it
Xrepramp rgr clr wake repvbp vdd 0 kr_rowramp
Vclr clrs 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Rrepclr clrs clr 2k
Xreprpix0 rfb rpd0 rgr 0 rcol vdd 0 kr_pixel
Xreprpix1 rfb rpd1 rgr 0 rcol vdd 0 kr_pixel
Xreprpix2 rfb rpd2 rgr 0 rcol vdd 0 kr_pixel
Xreprpix3 rfb rpd3 rgr 0 rcol vdd 0 kr_pixel
Xreprpix4 rfb rpd4 rgr 0 rcol vdd 0 kr_pixel
Xreprpix5 rfb rpd5 rgr 0 rcol vdd 0 kr_pixel
Xreprpix6 rfb rpd6 rgr 0 rcol vdd 0 kr_pixel
Xreprpix7 rfb rpd7 rgr 0 rcol vdd 0 kr_pixel
Xreprpix8 rfb rpd8 rgr 0 rcol vdd 0 kr_pixel
Xreprpix9 rfb rpd9 rgr 0 rcol vdd 0 kr_pixel
Xreprpix10 rfb rpd10 rgr 0 rcol vdd 0 kr_pixel
Xreprpix11 rfb rpd11 rgr 0 rcol vdd 0 kr_pixel
Xreprpix12 rfb rpd12 rgr 0 rcol vdd 0 kr_pixel
Xreprpix13 rfb rpd13 rgr 0 rcol vdd 0 kr_pixel
Xreprpix14 rfb rpd14 rgr 0 rcol vdd 0 kr_pixel
Xreprpix15 rfb rpd15 rgr 0 rcol vdd 0 kr_pixel
Vrfb rfb 0 0.9
Crpd0 rpd0 0 20f
Crpd1 rpd1 0 20f
Crpd2 rpd2 0 20f
Crpd3 rpd3 0 20f
Crpd4 rpd4 0 20f
Crpd5 rpd5 0 20f
Crpd6 rpd6 0 20f
Crpd7 rpd7 0 20f
Crpd8 rpd8 0 20f
Crpd9 rpd9 0 20f
Crpd10 rpd10 0 20f
Crpd11 rpd11 0 20f
Crpd12 rpd12 0 20f
Crpd13 rpd13 0 20f
Crpd14 rpd14 0 20f
Crpd15 rpd15 0 20f
Crcol rcol 0 1p
Crgr rgr 0 90f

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
let vpdm = v(reppd) - 1m
set vpd_s = "$&v(reppd)"
set vpdm_s = "$&vpdm"
alter Vpfb dc = $vpd_s
alter Vppd dc = $vpdm_s
* The column's freeze and g0/10 points lie under 0.2 V at every point, so the sweep stops at
* 0.4 V. rg is 10 V/s times time, from -50 mV so that the transient's first steps lie below g0's
* point at 5 ms.
tran 100u 45m 0 100u
let g = i(Vppd)/1m
meas tran g0 find g at=5m
let gt = g0/10
meas tran t10 when g=gt from=5m
let rg10 = t10*10 - 0.05
let g0n = g0*1e9
echo "g0_ns = $&g0n"
echo "rg_bias_v = $&rg10"
set rg_s = "$&rg10"
set t10_s = "$&t10"
set gplot = $curplot
* e-folding time of g along the ramp, t_e = 1/(slope d(ln 1/g)/d rg)
let lng = ln(abs(g) + 1e-18)
let efold = -deriv(lng)/10
let te = 1/($ramp_s*(abs(efold) + 1e-6))
alter Vreprg dc = $rg_s
alter Vprg dc = $rg_s
op
let g10 = i(Vppd)/1m*1e9
echo "g_bias_ns = $&g10"
echo "pd_bias_v = $&v(reppd)"

* NODE CAPACITANCE AND FOLLOWER GAIN
set fb_s = "$&v(repfb)"
set pd_s = "$&v(reppd)"
set vbn_s = "$&v(repvbn)"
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
* tau = Ctot (1 + k L)/(g (1 + L)) against the ramp's e-folding time, as in the noise bench
ac lin 1 10 10
let lloop = real(-v(repcolp)/v(repcolo))
echo "loop_gain = $&lloop"
set l_s = "$&lloop"
setplot $gplot
let tau = $cpd_s*(1 + $k_s*$l_s)/(g*(1 + $l_s))
let frz = tau/te
meas tran tau_b find tau at=$t10_s
meas tran te_b find te at=$t10_s
let tau_bias_ns = tau_b*1e9
let te_bias_ns = te_b*1e9
meas tran tau_g0 find tau at=5m
meas tran te_g0 find te at=5m
meas tran frz_g0 find frz at=5m
let tau_g0_ns = tau_g0*1e9
let te_g0_ns = te_g0*1e9
echo "tau_bias_ns = $&tau_bias_ns"
echo "te_bias_ns = $&te_bias_ns"
echo "tau_g0_ns = $&tau_g0_ns"
echo "te_g0_ns = $&te_g0_ns"
* rgf stays negative if the search fails, and then no figure is printed
let rgf = -1
if frz_g0 >= 1
  let rgf = 0
else
  meas tran tf_m when frz=1 rise=1 from=5m
  let rgf = tf_m*10 - 0.05
end
set rgf_s = "$&rgf"

* ARRAY NOISE WHERE THE CHARGE FREEZES
* Each run's parts follow its mark, for tools/array_noise.py to split by instance path.
if $rgf_s >= 0
  let tf = (rgf + 0.05)/10
  meas tran g_f find g at=$&tf
  let g_freeze_ns = g_f*1e9
  let g_freeze_over_g0 = g_f/g0
  echo "rg_freeze_v = $&rgf"
  echo "g_freeze_ns = $&g_freeze_ns"
  echo "g_freeze_over_g0 = $&g_freeze_over_g0"
  alter Vreprg dc = $rgf_s
  alter Vrg dc = $rgf_s
  alter @Eq0[gain] = $k_s
  alter @Eq15[gain] = $k_s
  op
  echo "pd_freeze_v = $&v(reppd)"
  echo "pd0_freeze_v = $&v(pd0)"
  echo "pd15_freeze_v = $&v(pd15)"
  noise v(pd0,q0) Vref dec 20 10 100meg 1
  let vq0 = onoise_total*1e6
  echo "vn_charge0_uv = $&vq0"
  echo "column 0 parts follow"
  print all
  noise v(pd15,q15) Vref dec 20 10 100meg 1
  let vq15 = onoise_total*1e6
  echo "vn_charge15_uv = $&vq15"
  echo "column 15 parts follow"
  print all
else
  echo "array_noise: the charge's freeze point was not found, no figure"
end
.endc
.end
