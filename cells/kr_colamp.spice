.subckt kr_colamp vref col fb wake pre vbp vdd vss
* CONTROL BUFFERS
XMwn wakeb wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for low leakage asleep
XMwp wakeb wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for even edges
XMpn preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for low leakage asleep
XMpp preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for even edges
XMqn preg preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for low leakage asleep
XMqp preg preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for even edges

* TAIL
XMgate tsrc wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drops about 10 mV at 20 uA, so the tail keeps its headroom at 1.7 V
XMtail tail vbp tsrc vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=6.38 as=6.38 pd=48.58 ps=48.58 $ ten fingers of the W 4 um bias unit, 20 uA

* INPUT PAIR
* The pair's bulk is tied to the tail, which gains about 70 mV of tail headroom at ss, 1.7 V, -20 C.
XMin1 mir vref tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 16 um^2 for a 2 mV offset sigma, W/L 100 for gm/ID near 16
XMin2 fb col tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XMin1

* MIRROR
XMm1 mir mir vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=8 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ strong inversion puts VGS near the pd reset level, W set to centre it from -20 to 85 C
XMm2 fb mir vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=8 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ as XMm1

* GAIN SETTING
* About 120 kohm from the output to the mirror node holds the gain near 6, so the output pole stays
* well above the photodiode pole at g0/10. It carries no current at balance.
XRgain fb mir vss sky130_fd_pr__res_high_po w=0.35 l=130 $ 371 squares of 325 ohm

* BANDLIMIT AND PRECHARGE
XCbl fb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ smallest that sets the output pole, wire is 0.5 pF more
XMpre fb preg vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the 20 uA tail by far, fb under 0.1 V in precharge
.ends
