.subckt kr_array vref pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15 rg vbp vbn wake sel pre clear loop clamp vdd vss
* SHARED BIAS
* Ten tiles of the drawn bias in parallel. The sixteen sinks' gate charge kicks vbn as their
* column lines rise with sel, by 7.5% of the unit current over four tiles' decoupling at tt,
* 27 C and 4.9% over eight at ss, -20 C, against the 5% that a wake allows.
Xbias0 wake vbp vbn vdd vss kr_bias
Xbias1 wake vbp vbn vdd vss kr_bias
Xbias2 wake vbp vbn vdd vss kr_bias
Xbias3 wake vbp vbn vdd vss kr_bias
Xbias4 wake vbp vbn vdd vss kr_bias
Xbias5 wake vbp vbn vdd vss kr_bias
Xbias6 wake vbp vbn vdd vss kr_bias
Xbias7 wake vbp vbn vdd vss kr_bias
Xbias8 wake vbp vbn vdd vss kr_bias
Xbias9 wake vbp vbn vdd vss kr_bias

* ROW EDGE
Xramp rg clear wake vbp vdd vss kr_rowramp
Xrowdrv sel sel_row vdd vss kr_rowdrv

* COLUMNS
Xpix0 fb0 pd0 rg sel_row col0 vdd vss kr_pixel
Xload0 col0 vbn vss kr_load
Xamp0 vref col0 fb0 wake pre loop clamp vbp vdd vss kr_colamp
Xpix1 fb1 pd1 rg sel_row col1 vdd vss kr_pixel
Xload1 col1 vbn vss kr_load
Xamp1 vref col1 fb1 wake pre loop clamp vbp vdd vss kr_colamp
Xpix2 fb2 pd2 rg sel_row col2 vdd vss kr_pixel
Xload2 col2 vbn vss kr_load
Xamp2 vref col2 fb2 wake pre loop clamp vbp vdd vss kr_colamp
Xpix3 fb3 pd3 rg sel_row col3 vdd vss kr_pixel
Xload3 col3 vbn vss kr_load
Xamp3 vref col3 fb3 wake pre loop clamp vbp vdd vss kr_colamp
Xpix4 fb4 pd4 rg sel_row col4 vdd vss kr_pixel
Xload4 col4 vbn vss kr_load
Xamp4 vref col4 fb4 wake pre loop clamp vbp vdd vss kr_colamp
Xpix5 fb5 pd5 rg sel_row col5 vdd vss kr_pixel
Xload5 col5 vbn vss kr_load
Xamp5 vref col5 fb5 wake pre loop clamp vbp vdd vss kr_colamp
Xpix6 fb6 pd6 rg sel_row col6 vdd vss kr_pixel
Xload6 col6 vbn vss kr_load
Xamp6 vref col6 fb6 wake pre loop clamp vbp vdd vss kr_colamp
Xpix7 fb7 pd7 rg sel_row col7 vdd vss kr_pixel
Xload7 col7 vbn vss kr_load
Xamp7 vref col7 fb7 wake pre loop clamp vbp vdd vss kr_colamp
Xpix8 fb8 pd8 rg sel_row col8 vdd vss kr_pixel
Xload8 col8 vbn vss kr_load
Xamp8 vref col8 fb8 wake pre loop clamp vbp vdd vss kr_colamp
Xpix9 fb9 pd9 rg sel_row col9 vdd vss kr_pixel
Xload9 col9 vbn vss kr_load
Xamp9 vref col9 fb9 wake pre loop clamp vbp vdd vss kr_colamp
Xpix10 fb10 pd10 rg sel_row col10 vdd vss kr_pixel
Xload10 col10 vbn vss kr_load
Xamp10 vref col10 fb10 wake pre loop clamp vbp vdd vss kr_colamp
Xpix11 fb11 pd11 rg sel_row col11 vdd vss kr_pixel
Xload11 col11 vbn vss kr_load
Xamp11 vref col11 fb11 wake pre loop clamp vbp vdd vss kr_colamp
Xpix12 fb12 pd12 rg sel_row col12 vdd vss kr_pixel
Xload12 col12 vbn vss kr_load
Xamp12 vref col12 fb12 wake pre loop clamp vbp vdd vss kr_colamp
Xpix13 fb13 pd13 rg sel_row col13 vdd vss kr_pixel
Xload13 col13 vbn vss kr_load
Xamp13 vref col13 fb13 wake pre loop clamp vbp vdd vss kr_colamp
Xpix14 fb14 pd14 rg sel_row col14 vdd vss kr_pixel
Xload14 col14 vbn vss kr_load
Xamp14 vref col14 fb14 wake pre loop clamp vbp vdd vss kr_colamp
Xpix15 fb15 pd15 rg sel_row col15 vdd vss kr_pixel
Xload15 col15 vbn vss kr_load
Xamp15 vref col15 fb15 wake pre loop clamp vbp vdd vss kr_colamp
.ends
