.subckt kr_bias wake vbp vbn vdd vss
* WAKE LOGIC
XMwi1 wake_b wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum inverter
XMwi2 wake_b wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ L=0.5, an L=0.15 pfet leaks 30 nA at ff 85 C
XMwi3 wake_on wake_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum inverter
XMwi4 wake_on wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long for leakage, as XMwi2

* CORE
XMpa vn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ vbp unit, so every user mirrors this geometry
XMpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ vbp unit, diode
XMn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ W/L=10 keeps 2 uA near weak inversion
XMn2a vbp vn degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ one of eight copies of XMn1, ratio 8 gives 73 mV across XRs
XMn2b vbp vn degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ copy of XMn1
XMn2c vbp vn degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ copy of XMn1
XMn2d vbp vn degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ copy of XMn1
XMn2e vbp vn degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ copy of XMn1
XMn2f vbp vn degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ copy of XMn1
XMn2g vbp vn degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ copy of XMn1
XMn2h vbp vn degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ copy of XMn1
XRs degen vss vss sky130_fd_pr__res_high_po w=0.69 l=75.2 $ about 37 kohm, tuned for 2.0 uA in the vbp unit at tt 27 C

* VBN BRANCH
XMpc vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ vbp unit feeding the vbn diode
XMnc vbn vbn vdegen vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ vbn unit, diode
XRnc vdegen vss vss sky130_fd_pr__res_high_po w=0.35 l=45 $ 2.5 times the sink's degeneration, so the sink copies 2.5 units
XMcapa vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ vbn decoupling, 400 um2 in all: vbn settles after a wake within the first row's signal sample at -20 C, for 0.5 e- more charge noise at 85 C than 800 um2
XMcapb vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ vbn decoupling
XMcapc vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ vbn decoupling
XMcapd vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ vbn decoupling
XMcape vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ spare, gate at vss; on vbn it made the row after a sleep read 0.21 mV off at -20 C, kept drawn so the block's placement stays
XMcapf vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ spare, as XMcape
XMcapg vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ spare, as XMcape
XMcaph vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ spare, as XMcape

* VBP DECOUPLING
XMcpa vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 300 um2 holds vbp against the kick of the amplifier tail
XMcpb vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ vbp decoupling
XMcpc vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ vbp decoupling

* POWER-DOWN CLAMPS
XMclp vbp wake_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ only fights leakage, long to keep its own leakage off vbp
XMcln vn wake_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ only fights leakage
XMclb vbn wake_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ only fights leakage

* START-UP
XMse sense_supply wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ sense branch enable
XMspa sense_upper vbn sense_supply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak pull-up, nearly off once vbn is up
XMspb sense_lower vbn sense_upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ stacked, one L=20 device falls out of the ss model bin
XMspc sense vbn sense_lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ stacked, 0.1 uA left at ff 85 C
XMsn sense vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ outruns the pull-up once vbn nears its running level
XMsh sense wake_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds sense in its running state asleep
XMinj vbp sense inject vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ injector, L=4 limits the kick to about 10 uA
XMie inject wake_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ injector enable
.ends
