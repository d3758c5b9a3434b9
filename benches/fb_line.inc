* FULL-HEIGHT FB LINE
* The column serves 500 rows. The line carries 0.5 pF of wire and drains, and the other 499
* pixels, each with its reset device off, sel low and its photodiode floating on its own 20 fF.
* One pixel carries the state of all 499, and Fline draws 499 times its current from fb, so the
* load follows fb in transient as in .ac. The photodiode is held at a dark level for the
* operating point by a 1 pS transconductance, which makes no noise and leaves it floating within
* a row cycle (26 ms time constant).
.subckt kr_fb_line fb vdd vss wire=0.5p
Cwire fb vss {wire}
Ecopy fbcopy vss fb vss 1
Vsense fbcopy fbrow 0
Xrow fbrow pdrow vdd vss colrow vdd vss kr_pixel
Cpdrow pdrow vss 20f
Vdark dark vss 0.95
Gkeep pdrow vss pdrow dark 1p
Vcolrow colrow vss 0
Fline fb vss Vsense 499
.ends
