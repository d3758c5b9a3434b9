.subckt kr_colamp vref col fb wake pre loop clamp vbp vdd vss
* CONTROL BUFFERS
XMwn wakeb wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for low leakage asleep
XMwp wakeb wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for even edges
XMpn preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for low leakage asleep
XMpp preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for even edges
XMqn preg preb pregs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for low leakage asleep
XMqp preg preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for even edges

* SOFT RELEASE OF THE PRECHARGE
* With the neutralising capacitance, fb snapping from 0 V to the top of its swing kicks every
* photodiode up while the reset device charges it hard, and a bright pixel overshoots its level.
* The loop then holds that pd through the capacitance, and the charge drains only through the
* subthreshold reset device, which takes longer than the settle at ff, -20 C. The precharge gate
* therefore falls at a current-starved slope, so Mpre lets go of fb over about a microsecond.
XMqr qbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=11.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few tens of nA from vbp, off asleep with vbp at vdd. L 11.5 left 0.01 mV of lag at ff -20 C with res and cap high, L 8 6.0 mV
XMqd qbias qbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror diode
XMqs pregs qbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starves the fall of preg only, its rise stays fast
XCpg vss preg vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 25 um2 of gate, with XMqr, sets the slope
XMln loopb loop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for low leakage asleep
XMlp loopb loop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for even edges
XMkn loopg loopb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for low leakage asleep
XMkp loopg loopb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for even edges
XMcn clampb clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for low leakage asleep
XMcp clampb clamp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for even edges
XMhn clampg clampb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for low leakage asleep
XMhp clampg clampb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for even edges

* TAIL
XMgate tsrc wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drops about 10 mV at 20 uA, so the tail keeps its headroom at 1.7 V
XMtail tail vbp tsrc vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=6.38 as=6.38 pd=48.58 ps=48.58 $ ten fingers of the W 4 um bias unit, 20 uA

* INPUT PAIR
* The pair's bulk is tied to the tail, which gains about 70 mV of tail headroom at ss, 1.7 V, -20 C.
XMin1 mir vref tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 16 um^2 for a 2 mV offset sigma, W/L 100 for gm/ID near 16
XMin2 fb inp tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XMin1

* MIRROR
XMm1 mir mir vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=8 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ strong inversion puts VGS near the pd reset level, W set to centre the reset error from -20 to 85 C
XMm2 fb mir vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=8 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as XMm1

* GAIN SETTING
* The resistor from the output to the mirror node sets L0 near 6. It carries no current at
* balance. The 500-row fb line puts the amplifier's pole near the photodiode's at g0, so the
* gain stops where the margin at g0 on that line keeps a few degrees of room at ss, 85 C.
XRgain fb mir vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 314 squares of 325 ohm

* INPUT SELECT
* loop gives the amplifier the column line for the reset. clamp gives it the replica follower
* instead, which holds fb where the replica's source sits on vref, near the fb level that the
* reset leaves, from the last microsecond of the ramp until the next precharge.
XMsc inp loopg col vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.5 kohm, little noise beside the pair's
XMsr inp clampg rep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMsc

* REPLICA FOLLOWER
* The replica runs at a sixth of the pixel follower's current density, so its VGS sits about
* 60 mV under the follower's and select's drop, which is about the fall of fb over the ramp.
XMrep vdd fb rep vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=3.045 as=3.045 pd=28.58 ps=28.58 $ density ratio sets the clamp level, area for a 2 mV sigma
XMrp rbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the W 4 um bias unit, 0.5 uA, off asleep with vbp at vdd
XMrd rbias rbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
XMrs rep rbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica sink, as XMrd

* BANDLIMIT AND PRECHARGE
XCbl fb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ smallest MIM, the 500-row line holds about 4.9 pF more
XMpre fb preg vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the 20 uA tail by far, fb under 0.1 V in precharge
.ends
