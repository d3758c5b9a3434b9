.subckt kr_rowdrv sel sel_row vdd vss
* FIRST STAGE
XMn1 selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for low leakage asleep
XMp1 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for even edges

* ROW LINE STAGE
* sixteen select gates and the row wire are about 0.3 pF, which these drive with 10 to 90 % edges of 2.1 to 3.2 ns
XMn2 sel_row selb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 $ fan-out of about 3.5 from the first stage
XMp2 sel_row selb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ twice the nfet width for even edges
.ends
