* pairleak.sp  leakage and pair offset against the release-to-wordline delay
* ============================================================================
* pairleak.sp  leakage and pair offset against the release-to-wordline delay
* ============================================================================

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

* The step is capped at 0.1 ns. A longer step could leap over the firing
* of the sense chain and leave a state that no shorter step continued.
.tran 1n 320n 0 0.1n uic
.save v(vbench) v(clk) v(xmem.pre_b) v(xmem.pen_b) v(xmem.wl15) v(pre_b2) v(pen_b2)
+     v(xcol2.bl) v(xcol2.blb) v(xcol3.bl) v(xcol3.blb)
+     v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

.control
run

* Edges of the timed read and of the column's release
let supply = v(vbench)[0]
let half   = supply / 2
let window_end = 320e-9
meas tran t_release  when v(xmem.pre_b)=$&half rise=1 td=24n
meas tran t_enable   when v(xmem.pen_b)=$&half fall=1 td=24n
meas tran t_wordline when v(xmem.wl15)=$&half  rise=1 td=24n
meas tran released   when v(pre_b2)=$&half rise=1 td=25n
meas tran enabled    when v(pen_b2)=$&half fall=1 td=25n

* A failed measure leaves its vector undefined, and an undefined vector
* makes the condition false, so a run without these edges prints nothing.
if length(t_release) = 1 & length(t_enable) = 1 & length(t_wordline) = 1 & length(released) = 1 & length(enabled) = 1 & t_wordline > t_release
  let delay_ns  = 1e9 * (t_wordline - t_release)
  let window_ns = 1e9 * (window_end - released)
  echo "release_to_wordline_ns = $&delay_ns"
else
  echo "pairleak: the release, the pair's enable or the wordline was not seen"
  quit 1
end

* Split of each column after the release, either way
let split_leak   = v(xcol2.blb) - v(xcol2.bl)
let split_offset = v(xcol3.blb) - v(xcol3.bl)
let size_leak    = abs(split_leak)
let size_offset  = abs(split_offset)
meas tran start_leak   find size_leak   at=$&released
meas tran start_offset find size_offset at=$&released
meas tran peak_leak    max  size_leak   from=$&released to=$&window_end
meas tran peak_offset  max  size_offset from=$&released to=$&window_end
meas tran end_leak     find split_leak   at=$&window_end
meas tran end_offset   find split_offset at=$&window_end
if length(start_leak) = 1 & length(start_offset) = 1 & length(peak_leak) = 1 & length(peak_offset) = 1 & length(end_leak) = 1 & length(end_offset) = 1 & start_leak < 0.05 & start_offset < 0.05
  let split_release = 1000 * start_leak
  let split_end     = 1000 * end_leak
  let split_end_offset = 1000 * end_offset
  echo "split_release_mv = $&split_release"
  echo "split_end_mv = $&split_end"
  echo "split_end_offset_mv = $&split_end_offset"
else
  echo "pairleak: a split was not measured, or the lines were apart at the release"
  quit 1
end

* The trip is a split of 100 mV either way, the amplifier's budget. It is
* timed only where the split reached it inside the window. Otherwise the
* window is a lower bound of the trip, and trip_bound = 1 says that the
* row's trip_ratio is that bound.
if peak_leak >= 0.1
  meas tran trip_leak when size_leak=0.1 rise=1 td=$&released
  if length(trip_leak) = 1
    let trip_ns = 1e9 * (trip_leak - released)
    let ratio   = trip_ns / delay_ns
    echo "trip_ns = $&trip_ns"
    echo "trip_ratio = $&ratio"
    echo "trip_bound = 0"
  else
    echo "pairleak: the leakage trip was not timed"
    quit 1
  end
else
  let ratio = window_ns / delay_ns
  echo "trip_bound_ns = $&window_ns"
  echo "trip_ratio = $&ratio"
  echo "trip_bound = 1"
end

* Pair offset of three sigma against the data, the same rule
if peak_offset >= 0.1
  meas tran trip_offset when size_offset=0.1 rise=1 td=$&released
  if length(trip_offset) = 1
    let trip_ns = 1e9 * (trip_offset - released)
    let ratio   = trip_ns / delay_ns
    echo "trip_offset_ns = $&trip_ns"
    echo "trip_ratio_offset = $&ratio"
  else
    echo "pairleak: the offset trip was not timed"
    quit 1
  end
else
  let ratio = window_ns / delay_ns
  echo "trip_offset_bound_ns = $&window_ns"
  echo "trip_ratio_offset_bound = $&ratio"
end
quit 0
.endc
.end
