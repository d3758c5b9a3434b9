.subckt kr_column vref col fb rg pd wake sel pre clear loop clamp vdd vss
Xbias wake vbp vbn vdd vss kr_bias
Xramp rg clear wake vbp vdd vss kr_ramp
Xrowdrv sel sel_row vdd vss kr_rowdrv
Xpix fb pd rg sel_row col vdd vss kr_pixel
Xload col vbn vss kr_load
Xamp vref col fb wake pre loop clamp vbp vdd vss kr_colamp
.ends
