.subckt kr_load col vbn vss
XMsink col vbn degen vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 2.5 vbn units, 5 uA, under 0.15 V of saturation voltage. L 2 keeps its gate small, because degen carries every step of col into vbn through it

* DEGENERATION
* The sink's noise current and the noise on vbn reach the photodiode through the loop, so the
* sink's gm is halved for its current. The vbn diode carries the same degeneration at 2.5 times
* the resistance, so the ratio holds.
XRs degen vss vss sky130_fd_pr__res_high_po w=0.35 l=18 $ 51 squares, about 21 kohm and 0.11 V at 5 uA as drawn, so the sink keeps its current at the bottom of the swing at ss -20 C
.ends
