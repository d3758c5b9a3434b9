.subckt kr_pixel fb pd rg sel col vdd vss
* RESET DEVICE
XMrst pd rg fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest, and L 4 keeps its channel charge on pd near 1 mV

* NEUTRALISING CAPACITANCE
* The reset device's channel charge splits between pd and fb, so pd falls as fb rises: a
* right-half-plane zero near twenty times the photodiode pole. About 6 fF from fb to pd cancels
* it, and past that lets fb steer pd capacitively as the ramp turns the device off. It is drawn
* as met1 and met2 fingers and has no device line here, because LVS refuses an ideal capacitor
* and signoff's flat extraction does not see the kit's cap_vpp cells as devices.
* Every bench runs on the extraction, which carries the drawn value.

* READOUT
XMsf vdd pd sfs vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide for a low VGS, which sets pd and so g0 of XMrst
XMsel col sel sfs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 20 mV across it at 5 uA

.ends
