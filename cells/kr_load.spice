.subckt kr_load col vbn vss
XMsink col vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 bias units at L 4, 5 uA, under 0.15 V of saturation voltage
.ends
