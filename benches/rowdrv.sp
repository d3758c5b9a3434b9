kavel-reset row driver edges on the row line of sixteen select gates
.option sparse

* SUPPLY AND SELECT
Vdd vdd 0 {vdd}
Vrowdrv_supply vdd vdd_rowdrv 0
Vsel sel_drive 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
Rsel sel_drive sel 2k
Csel sel 0 20f

* ROW DRIVER
Xrowdrv sel sel_row vdd_rowdrv 0 kr_rowdrv

* LOADS
* the row's sixteen pixels, each reading a dark photodiode into a column line sunk by 5 uA, and
* the row wire, which only the drawn array holds
Vfb fb 0 0.9
Vrg rg 0 {vdd}
Xpix0 fb pd0 rg sel_row col0 vdd 0 kr_pixel
Cpd0 pd0 0 20f
Ccol0 col0 0 1p
Isink0 col0 0 5u
Xpix1 fb pd1 rg sel_row col1 vdd 0 kr_pixel
Cpd1 pd1 0 20f
Ccol1 col1 0 1p
Isink1 col1 0 5u
Xpix2 fb pd2 rg sel_row col2 vdd 0 kr_pixel
Cpd2 pd2 0 20f
Ccol2 col2 0 1p
Isink2 col2 0 5u
Xpix3 fb pd3 rg sel_row col3 vdd 0 kr_pixel
Cpd3 pd3 0 20f
Ccol3 col3 0 1p
Isink3 col3 0 5u
Xpix4 fb pd4 rg sel_row col4 vdd 0 kr_pixel
Cpd4 pd4 0 20f
Ccol4 col4 0 1p
Isink4 col4 0 5u
Xpix5 fb pd5 rg sel_row col5 vdd 0 kr_pixel
Cpd5 pd5 0 20f
Ccol5 col5 0 1p
Isink5 col5 0 5u
Xpix6 fb pd6 rg sel_row col6 vdd 0 kr_pixel
Cpd6 pd6 0 20f
Ccol6 col6 0 1p
Isink6 col6 0 5u
Xpix7 fb pd7 rg sel_row col7 vdd 0 kr_pixel
Cpd7 pd7 0 20f
Ccol7 col7 0 1p
Isink7 col7 0 5u
Xpix8 fb pd8 rg sel_row col8 vdd 0 kr_pixel
Cpd8 pd8 0 20f
Ccol8 col8 0 1p
Isink8 col8 0 5u
Xpix9 fb pd9 rg sel_row col9 vdd 0 kr_pixel
Cpd9 pd9 0 20f
Ccol9 col9 0 1p
Isink9 col9 0 5u
Xpix10 fb pd10 rg sel_row col10 vdd 0 kr_pixel
Cpd10 pd10 0 20f
Ccol10 col10 0 1p
Isink10 col10 0 5u
Xpix11 fb pd11 rg sel_row col11 vdd 0 kr_pixel
Cpd11 pd11 0 20f
Ccol11 col11 0 1p
Isink11 col11 0 5u
Xpix12 fb pd12 rg sel_row col12 vdd 0 kr_pixel
Cpd12 pd12 0 20f
Ccol12 col12 0 1p
Isink12 col12 0 5u
Xpix13 fb pd13 rg sel_row col13 vdd 0 kr_pixel
Cpd13 pd13 0 20f
Ccol13 col13 0 1p
Isink13 col13 0 5u
Xpix14 fb pd14 rg sel_row col14 vdd 0 kr_pixel
Cpd14 pd14 0 20f
Ccol14 col14 0 1p
Isink14 col14 0 5u
Xpix15 fb pd15 rg sel_row col15 vdd 0 kr_pixel
Cpd15 pd15 0 20f
Ccol15 col15 0 1p
Isink15 col15 0 5u
.ic v(pd0)=0.95 v(pd1)=0.95 v(pd2)=0.95 v(pd3)=0.95 v(pd4)=0.95 v(pd5)=0.95 v(pd6)=0.95 v(pd7)=0.95 v(pd8)=0.95 v(pd9)=0.95 v(pd10)=0.95 v(pd11)=0.95 v(pd12)=0.95 v(pd13)=0.95 v(pd14)=0.95 v(pd15)=0.95
Crow sel_row 0 35f

.control
set num_threads=1
save v(sel) v(sel_row) i(Vrowdrv_supply)
tran 0.1n 3u 0 0.1n

* EDGES
let t_r10 = 1e30
let t_r90 = 1e30
let t_f90 = 1e30
let t_f10 = 1e30
let t_in_r = 1e30
let t_out_r = 1e30
let ileak = 1e30
meas tran t_in_r when v(sel)=0.9 rise=1
meas tran t_out_r when v(sel_row)=0.9 rise=1
meas tran top max v(sel_row) from=1.5u to=1.9u
let r10 = 0.1*top
let r90 = 0.9*top
meas tran t_r10 when v(sel_row)=$&r10 rise=1
meas tran t_r90 when v(sel_row)=$&r90 rise=1
meas tran t_f90 when v(sel_row)=$&r90 fall=1
meas tran t_f10 when v(sel_row)=$&r10 fall=1
meas tran ileak avg i(Vrowdrv_supply) from=2.5u to=3u

let failed = 0
foreach name t_r10 t_r90 t_f90 t_f10 t_in_r t_out_r ileak
  if $name > 1e29
    echo "measure $name failed"
    let failed = failed + 1
  end
end

* FIGURES
if failed = 0
  let rise_ns = (t_r90 - t_r10)*1e9
  let fall_ns = (t_f10 - t_f90)*1e9
  let edge_ns = (rise_ns + fall_ns + abs(rise_ns - fall_ns))/2
  let delay_ns = (t_out_r - t_in_r)*1e9
  let idle_na = ileak*1e9
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "edge_ns = $&edge_ns"
  echo "delay_ns = $&delay_ns"
  echo "idle_na = $&idle_na"
end
.endc
.end
