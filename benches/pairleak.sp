* pairleak.sp  leakage and pair offset against the release-to-wordline delay

* ============================================================================
* Macro: delay from precharge release to wordline rise
* ============================================================================

.include include/macro.spice
.include ../build/stimulus/pairleak.spice

* ============================================================================
* Column released with the wordlines held low
* ============================================================================

* Every cell stores 0, so all sixteen access devices leak BL down and BLB up,
* the split that the pair then amplifies against a 1 on the accessed row.
.include ../spice/cb_column.spice

vleak   vleak   0  {vdd}
xhost2  ibias2_host 0 vbench 0 host_ibias
xhdr2   vleak vddp2 low2 cb_header
xrail2  rail2 ibias2_host low2 low2 vddp2 vleak 0 cb_railgen

* Conditioning released at 30 ns, once RAIL has settled; everything else
* held low
vrel    rel_src 0 pwl(0 0 29.975n 0 30.025n {vdd})
xbpreb  pre_b2  rel_src   vbench 0 sg13g2_buf_4
xbpre   pre2    pre_b2    vbench 0 sg13g2_inv_4
xbpen   pen_b2  pre_b2    vbench 0 sg13g2_inv_4
vlow    low_src 0 0
xblow   low2    low_src   vbench 0 sg13g2_buf_4

xcol2   low2 low2 low2 low2 low2 low2 low2 low2 low2 low2 low2 low2 low2 low2 low2 low2
+       rail2 pre2 pre_b2 pen_b2 low2 low2 low2 q2 qb2 vleak vddp2 0 cb_column
xcol3   low2 low2 low2 low2 low2 low2 low2 low2 low2 low2 low2 low2 low2 low2 low2 low2
+       rail2 pre2 pre_b2 pen_b2 low2 low2 low2 q3 qb3 vleak vddp2 0 cb_column

* Pair offset case: a kick at release lifts BLB of column 3 by about three
* sigma of the pair's Vt difference. The kit's Vt mismatch of the PMOS is
* 2.2 mV um over root area; with MC1 and MC2 at 0.6 um^2 each, sigma of the
* difference is 4.0 mV, so 12 mV is aimed at on an estimated 22 fF of line.
.param offset_v=0.012 line_cap=22f kick_cap='offset_v*line_cap/(vdd-offset_v)'
vkick   kick_src 0 pwl(0 0 29.975n 0 30.025n {vdd})
xbkick  kick     kick_src vbench 0 sg13g2_buf_1
xkick   kick     xcol3.blb cparasitic c={kick_cap}

* The run starts from the initial conditions rather than an operating point,
* which costs the 3000 devices of the macro minutes to find.
.ic v(xmem.rail)={0.62*vdd} v(rail2)={0.62*vdd}
.ic v(xcol2.xc0.q)=0  v(xcol2.xc0.qb)={vdd}  v(xcol3.xc0.q)=0  v(xcol3.xc0.qb)={vdd}
.ic v(xcol2.xc1.q)=0  v(xcol2.xc1.qb)={vdd}  v(xcol3.xc1.q)=0  v(xcol3.xc1.qb)={vdd}
.ic v(xcol2.xc2.q)=0  v(xcol2.xc2.qb)={vdd}  v(xcol3.xc2.q)=0  v(xcol3.xc2.qb)={vdd}
.ic v(xcol2.xc3.q)=0  v(xcol2.xc3.qb)={vdd}  v(xcol3.xc3.q)=0  v(xcol3.xc3.qb)={vdd}
.ic v(xcol2.xc4.q)=0  v(xcol2.xc4.qb)={vdd}  v(xcol3.xc4.q)=0  v(xcol3.xc4.qb)={vdd}
.ic v(xcol2.xc5.q)=0  v(xcol2.xc5.qb)={vdd}  v(xcol3.xc5.q)=0  v(xcol3.xc5.qb)={vdd}
.ic v(xcol2.xc6.q)=0  v(xcol2.xc6.qb)={vdd}  v(xcol3.xc6.q)=0  v(xcol3.xc6.qb)={vdd}
.ic v(xcol2.xc7.q)=0  v(xcol2.xc7.qb)={vdd}  v(xcol3.xc7.q)=0  v(xcol3.xc7.qb)={vdd}
.ic v(xcol2.xc8.q)=0  v(xcol2.xc8.qb)={vdd}  v(xcol3.xc8.q)=0  v(xcol3.xc8.qb)={vdd}
.ic v(xcol2.xc9.q)=0  v(xcol2.xc9.qb)={vdd}  v(xcol3.xc9.q)=0  v(xcol3.xc9.qb)={vdd}
.ic v(xcol2.xc10.q)=0 v(xcol2.xc10.qb)={vdd} v(xcol3.xc10.q)=0 v(xcol3.xc10.qb)={vdd}
.ic v(xcol2.xc11.q)=0 v(xcol2.xc11.qb)={vdd} v(xcol3.xc11.q)=0 v(xcol3.xc11.qb)={vdd}
.ic v(xcol2.xc12.q)=0 v(xcol2.xc12.qb)={vdd} v(xcol3.xc12.q)=0 v(xcol3.xc12.qb)={vdd}
.ic v(xcol2.xc13.q)=0 v(xcol2.xc13.qb)={vdd} v(xcol3.xc13.q)=0 v(xcol3.xc13.qb)={vdd}
.ic v(xcol2.xc14.q)=0 v(xcol2.xc14.qb)={vdd} v(xcol3.xc14.q)=0 v(xcol3.xc14.qb)={vdd}
.ic v(xcol2.xc15.q)=0 v(xcol2.xc15.qb)={vdd} v(xcol3.xc15.q)=0 v(xcol3.xc15.qb)={vdd}

* ============================================================================
* Analysis
* ============================================================================

* The trip is a split of 100 mV either way, the amplifier's budget. A ramp
* that reaches 100 mV at 320 ns stands in where the split never gets there,
* so the figure is then a lower bound.
vwin    win 0 pwl(0 0 30n 0 320n 0.1 330n 0.11)
* The step is capped at 0.1 ns. A longer step could leap over the firing
* of the sense chain and leave a state that no shorter step continued.
.tran 1n 330n 0 0.1n uic
.save v(clk) v(xmem.pre_b) v(xmem.wl15) v(xcol2.bl) v(xcol2.blb) v(xcol3.bl) v(xcol3.blb) v(win)
+     v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

.meas tran t_release  when v(xmem.pre_b)='vdd/2' rise=1 td=24n
.meas tran t_wordline when v(xmem.wl15)='vdd/2'  rise=1 td=24n
.meas tran release_to_wordline_ns param='1e9*(t_wordline-t_release)'
.meas tran t_trip  when par('max(abs(v(xcol2.blb)-v(xcol2.bl)),v(win))')=0.1 rise=1 td=30n
.meas tran t_trip3 when par('max(abs(v(xcol3.blb)-v(xcol3.bl)),v(win))')=0.1 rise=1 td=30n
.meas tran trip_ns param='1e9*t_trip-30'
.meas tran trip_ratio param='trip_ns/release_to_wordline_ns'
.meas tran trip_ratio_offset param='(1e9*t_trip3-30)/release_to_wordline_ns'
.meas tran split_end_mv find par('1000*(v(xcol2.blb)-v(xcol2.bl))') at=329n
.end
