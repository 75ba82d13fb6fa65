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

* Conditioning released at 2 ns; everything else held low
vrel    rel_src 0 pwl(0 0 1.975n 0 2.025n {vdd})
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
.param offset_v=0.012 line_cap=22f kick_cap='offset_v*line_cap/({vdd}-offset_v)'
vkick   kick_src 0 pwl(0 0 1.975n 0 2.025n {vdd})
xbkick  kick     kick_src vbench 0 sg13g2_buf_1
xkick   kick     xcol3.blb cparasitic c={kick_cap}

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

* The trip is a split of 100 mV against the data, the amplifier's budget.
* Where the split stays below it, the window itself is the bound printed.
.save v(clk) v(xmem.pre_b) v(xmem.wl15) v(xcol2.bl) v(xcol2.blb) v(xcol3.bl) v(xcol3.blb)
+     v(pre_b2) v(dout0) v(vdd)
.control
tran 50p 300n
let half = v(vdd)[0]/2
meas tran t_release when v(xmem.pre_b)=$&half rise=1 td=24n
meas tran t_wordline when v(xmem.wl15)=$&half rise=1 td=24n
let delay_ns = 1e9*(t_wordline - t_release)
let split = v(xcol2.blb) - v(xcol2.bl)
let split3 = v(xcol3.blb) - v(xcol3.bl)
meas tran split_max max split from=2n to=300n
meas tran split3_max max split3 from=2n to=300n
let trip_ns = 298
if split_max > 0.1
  meas tran t_trip when split=0.1 rise=1 td=2n
  let trip_ns = 1e9*t_trip - 2
end
let trip3_ns = 298
if split3_max > 0.1
  meas tran t_trip3 when split3=0.1 rise=1 td=2n
  let trip3_ns = 1e9*t_trip3 - 2
end
let trip_ratio = trip_ns/delay_ns
let trip_ratio_offset = trip3_ns/delay_ns
let split_end_mv = 1000*split[length(split)-1]
echo "release_to_wordline_ns = $&delay_ns"
echo "trip_ns = $&trip_ns"
echo "trip_ratio = $&trip_ratio"
echo "trip_ratio_offset = $&trip_ratio_offset"
echo "split_end_mv = $&split_end_mv"
.endc
.end
