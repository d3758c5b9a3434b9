* UNDRAWN ROWS OF THE ARRAY
* Each column keeps the 1 pF column line and the 500-row fb line of the undrawn rows. The rg
* row wire is the drawn array's, so only the schematic level above the extracted blocks needs
* its estimate, 90 fF as the drawn array extracts it beyond the pixels' own wiring.
.subckt kr_array_loads col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15 rg vdd vss rowwire=90f
Ccol0 col0 vss 1p
Xline0 fb0 vdd vss kr_fb_line
Ccol1 col1 vss 1p
Xline1 fb1 vdd vss kr_fb_line
Ccol2 col2 vss 1p
Xline2 fb2 vdd vss kr_fb_line
Ccol3 col3 vss 1p
Xline3 fb3 vdd vss kr_fb_line
Ccol4 col4 vss 1p
Xline4 fb4 vdd vss kr_fb_line
Ccol5 col5 vss 1p
Xline5 fb5 vdd vss kr_fb_line
Ccol6 col6 vss 1p
Xline6 fb6 vdd vss kr_fb_line
Ccol7 col7 vss 1p
Xline7 fb7 vdd vss kr_fb_line
Ccol8 col8 vss 1p
Xline8 fb8 vdd vss kr_fb_line
Ccol9 col9 vss 1p
Xline9 fb9 vdd vss kr_fb_line
Ccol10 col10 vss 1p
Xline10 fb10 vdd vss kr_fb_line
Ccol11 col11 vss 1p
Xline11 fb11 vdd vss kr_fb_line
Ccol12 col12 vss 1p
Xline12 fb12 vdd vss kr_fb_line
Ccol13 col13 vss 1p
Xline13 fb13 vdd vss kr_fb_line
Ccol14 col14 vss 1p
Xline14 fb14 vdd vss kr_fb_line
Ccol15 col15 vss 1p
Xline15 fb15 vdd vss kr_fb_line
Crow rg vss {rowwire}
.ends
