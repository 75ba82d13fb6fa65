* dout.sp  cb_dout set, reset, sleep hold and leakage
* ============================================================================
* dout.sp  output latch through a read, a sleep and a wake-up
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The latches have their own VDD sources so that their current is measured
* alone. VDDP sits behind a header on SLP and a 10k bleed with 200 fF to a
* 0.2 V floor, so Q and QB pass slowly through mid-rail and rest at the level
* that a sagging VDDP leaves, the worst for the NMOS devices they gate.
Vdd     vdd     0       {vdd}
Vdd1    vdd1    0       {vdd}
Vdd2    vdd2    0       {vdd}
XHDR    vddp    slp     vdd  vdd    sg13_lv_pmos w=4.00u l=0.13u ng=1 m=1
Vfloor  floor   0       0.2
Rbleed  vddp    floor   10k
Cvddp   vddp    0       200f

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* QB low at 5 ns sets, Q low at 15 ns resets, QB low at 25 ns sets again.
* SLP is high from 35 ns to 75 ns, and QB low at 85 ns reads after wake-up.
Vq      q_in    0       pwl(0 {vdd} 15n {vdd} 15.05n 0 17n 0 17.05n {vdd})
Vqb     qb_in   0       pwl(0 {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 25n {vdd} 25.05n 0 27n 0
+                           27.05n {vdd} 85n {vdd} 85.05n 0 87n 0 87.05n {vdd})
Vslp    slp_in  0       pwl(0 0 35n 0 35.05n {vdd} 75n {vdd} 75.05n 0)
Xbq     q       q_in    vddp 0  sg13g2_buf_1
Xbqb    qb      qb_in   vddp 0  sg13g2_buf_1
Xbslp   slp     slp_in  vdd  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Latches and loads
* ----------------------------------------------------------------------------
* The second latch sees Q and QB swapped, so it sleeps holding the other value.
Xd1     q  qb slp dout1 vdd1 0  cb_dout
Xd2     qb q  slp dout2 vdd2 0  cb_dout
Xw1     dout1   0               cparasitic C=20f
Xw2     dout2   0               cparasitic C=20f
Xl1     load1   dout1   vdd 0   sg13g2_buf_1
Xl2     load2   dout2   vdd 0   sg13g2_buf_1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.save v(q) v(qb) v(slp) v(vddp) v(dout1) v(dout2) i(vdd1) i(vdd2)
.tran 50p 95n

.meas tran t_qb1    when v(qb)='vdd/2'    fall=2
.meas tran t_set1   when v(dout1)='vdd/2' rise=1 td=25n
.meas tran t_q1     when v(q)='vdd/2'     fall=1
.meas tran t_rst1   when v(dout1)='vdd/2' fall=1 td=15n
.meas tran t_set_ns   param='(t_set1 - t_qb1)*1e9'
.meas tran t_reset_ns param='(t_rst1 - t_q1)*1e9'

.meas tran dout1_set   find v(dout1) at=12n
.meas tran dout1_rst   find v(dout1) at=22n
.meas tran dout1_min   min  v(dout1) from=28n to=84n
.meas tran dout2_max   max  v(dout2) from=28n to=84n
.meas tran dout1_read  find v(dout1) at=90n
.meas tran vddp_sleep  find v(vddp)  at=70n
.meas tran q_sleep     find v(q)     at=70n
.meas tran hold_errors param='(dout1_set < 0.9*vdd) + (dout1_rst > 0.1*vdd) + (dout1_min < 0.9*vdd) + (dout2_max > 0.1*vdd) + (dout1_read < 0.9*vdd)'

.meas tran i1_collapse avg i(vdd1) from=36n to=50n
.meas tran i2_collapse avg i(vdd2) from=36n to=50n
.meas tran i1_sleep    avg i(vdd1) from=60n to=74n
.meas tran i2_sleep    avg i(vdd2) from=60n to=74n
.meas tran i_collapse_na param='-(i1_collapse + i2_collapse)/2*1e9'
.meas tran i_leak_na     param='-(i1_sleep + i2_sleep)/2*1e9'
.meas tran i_leak16_na   param='-(i1_sleep + i2_sleep)*8*1e9'
.end
