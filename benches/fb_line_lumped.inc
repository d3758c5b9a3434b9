* FULL-HEIGHT FB LINE, LUMPED
* The whole column's flat extraction holds no separate pixel to copy, so its configuration loads
* this definition ahead of the decks' own, which ngspice then ignores. The 499 other rows are
* the 8.79 fF that run M's loop bench measures from one extracted pixel at tt (fb_pixel_load_ff).
.subckt kr_fb_line fb vdd vss wire=0.5p
Cwire fb vss {wire}
Crows fb vss 4.386p
.ends
