* wdrv.sp  cb_wdrv cell flip time
* ============================================================================
* wdrv.sp  write driver against a column of 16 cells and the pair
* ============================================================================

.param rail = {vdd - 0.5}

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
* Three 10 ns cycles write 0, 1 and 0 into cell 0. The first sets a known
* state, the second and third are the measured flips. WL rises with WEN, so
* the flip time includes the discharge of the line.
Vdd     vdd     0       {vdd}
Vrail   rail    0       {rail}
Vpre    pre_in  0       pulse(0 {vdd} 1n 50p 50p 5.4n 10n)
Vwl     wl_in   0       pulse(0 {vdd} 1n 50p 50p 5n 10n)
Vwen    wen_in  0       pulse(0 {vdd} 1n 50p 50p 5n 10n)
Vdin    din_in  0       pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
Xbpre   pre_b   pre_in  vdd 0   sg13g2_buf_1
Xipre   pre     pre_b   vdd 0   sg13g2_inv_1
Xbwl    wl0     wl_in   vdd 0   sg13g2_buf_1
Xbwen   wen     wen_in  vdd 0   sg13g2_buf_1
Xbdin   din     din_in  vdd 0   sg13g2_buf_1
Vwlx    wlx     0       0

* ----------------------------------------------------------------------------
* Column top
* ----------------------------------------------------------------------------
* PEN_b follows PRE, so the pair pulls the other line up for the whole write.
Xcond   bl blb rail pre pre_b pre vdd 0     cb_cond

* ----------------------------------------------------------------------------
* Line pair with 16 cells and wire
* ----------------------------------------------------------------------------
Xc0     bl blb wl0  vdd 0       cb_bitcell
Xc1     bl blb wlx  vdd 0       cb_bitcell
Xc2     bl blb wlx  vdd 0       cb_bitcell
Xc3     bl blb wlx  vdd 0       cb_bitcell
Xc4     bl blb wlx  vdd 0       cb_bitcell
Xc5     bl blb wlx  vdd 0       cb_bitcell
Xc6     bl blb wlx  vdd 0       cb_bitcell
Xc7     bl blb wlx  vdd 0       cb_bitcell
Xc8     bl blb wlx  vdd 0       cb_bitcell
Xc9     bl blb wlx  vdd 0       cb_bitcell
Xc10    bl blb wlx  vdd 0       cb_bitcell
Xc11    bl blb wlx  vdd 0       cb_bitcell
Xc12    bl blb wlx  vdd 0       cb_bitcell
Xc13    bl blb wlx  vdd 0       cb_bitcell
Xc14    bl blb wlx  vdd 0       cb_bitcell
Xc15    bl blb wlx  vdd 0       cb_bitcell
Xwbl    bl   0                  cparasitic C=9.6f
Xwblb   blb  0                  cparasitic C=9.6f

* ----------------------------------------------------------------------------
* Write driver
* ----------------------------------------------------------------------------
Xdrv    bl blb din wen vdd 0    cb_wdrv

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.save v(bl) v(blb) v(wl0) v(wen) v(din) v(xc0.q) v(xc0.qb)
.tran 20p 30n

.meas tran t_wl1     when v(wl0)='vdd/2'  rise=2
.meas tran t_wl0     when v(wl0)='vdd/2'  rise=3
.meas tran t_up      when v(xc0.q)=v(xc0.qb) td=11n cross=1
.meas tran t_down    when v(xc0.q)=v(xc0.qb) td=21n cross=1
.meas tran q_after1  find v(xc0.q)  at=19n
.meas tran q_after0  find v(xc0.q)  at=29n
.meas tran blb_low   min v(blb)     from=12n to=16n
.meas tran bl_high   max v(bl)      from=12n to=16n

.meas tran t_flip1_ns  param='(t_up - t_wl1)*1e9'
.meas tran t_flip0_ns  param='(t_down - t_wl0)*1e9'
.meas tran t_flip_ns   param='max(t_up - t_wl1, t_down - t_wl0)*1e9'
.meas tran write_errors param='(q_after1 < vdd/2) + (q_after0 > vdd/2)'
.end
