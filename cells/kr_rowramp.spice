.subckt kr_rowramp rg clear wake vbp vdd vss
* CONTROL BUFFERS
XMci1 clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum inverter
XMci2 clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ L=0.5, an L=0.15 pfet leaks 30 nA at ff 85 C
XMci3 clear_on clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum inverter
XMci4 clear_on clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long for leakage, as XMci2
XMwi1 wake_b wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum inverter
XMwi2 wake_b wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long for leakage, as XMci2
XMwi3 wake_on wake_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum inverter
XMwi4 wake_on wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long for leakage, as XMci2

* RAMP
XMsrc rg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 0.56 uA at tt 27 C, a narrow pfet sits near its zero-TC bias and cancels most of the PTAT bias
XCramp rg vss sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6 $ 0.94 pF, so with sixteen reset gates and the row wire the slope sits where kr_ramp's does with one gate

* SWITCHES
XMdis rg clear_on discharge vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ clears the ramp in about 15 ns and holds it within 2 mV
XMden discharge wake_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeps clear from fighting XMhold while asleep
XMhold rg wake_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds rg at vdd asleep, long so its leakage stays below 1 nA
.ends
