* pair.sp  bit-line leakage and pair trip of the drawn column
* ============================================================================
* pair.sp  bit-line leakage and pair trip of the drawn column
* ============================================================================

.include ../include/host.spice

* ============================================================================
* Supplies and rail
* ============================================================================

* Each column and the cells alone have a supply of their own; the rail
* generator feeds the columns through a meter.
vcola   vcola    0  {vdd}
vcolb   vcolb    0  {vdd}
vref    vref     0  {vdd}
vrail   vrail    0  {vdd}
vbench  vbench   0  {vdd}
vlow    low_src  0  0
xblow   low      low_src  vbench 0 sg13g2_buf_4
xhost   ibias    low      vbench 0 host_ibias
xrail   rail     ibias    low    low vrail vrail 0 cb_railgen
vmeter  rail     rail_a   0

* ============================================================================
* Precharge, then release with the wordlines low
* ============================================================================

* The lines precharge until 200 ns, where the leakage is taken, and are
* released at 200 ns with the pair enabled, as at the start of an access
* whose wordline never rises.
.param release = 200n
vrel    rel_src  0 pwl(0 0 {release-25p} 0 {release+25p} {vdd})
xbpreb  pre_b    rel_src  vbench 0 sg13g2_buf_4
xbpre   pre      pre_b    vbench 0 sg13g2_inv_4
xbpenb  pen_b    pre_b    vbench 0 sg13g2_inv_4

* ============================================================================
* Two columns of worst leakage
* ============================================================================

* Every cell stores 0, so all sixteen access devices pull BL down and BLB up,
* the split that the pair amplifies against a 1 read later. Column b adds a
* kick at release that lifts BLB by three sigma of the pair's Vt difference
* (4.0 mV for MC1 and MC2 at 0.6 um^2 each, at 2.2 mV um), on an estimated
* 22 fF of line.
xcola   low low low low low low low low low low low low low low low low
+       rail_a pre pre_b pen_b low low low q_a qb_a vcola vcola 0 cb_column
xcolb   low low low low low low low low low low low low low low low low
+       rail pre pre_b pen_b low low low q_b qb_b vcolb vcolb 0 cb_column

.param offset_v=0.012 line_cap=22f kick_cap='offset_v*line_cap/(vdd-offset_v)'
xbkick  kick     rel_src  vbench 0 sg13g2_buf_1
xkick   kick     xcolb.blb cparasitic c={kick_cap}

* Cells alone, lines on their own source: the VDD current of the cells
vrefbl  refbl    0  {vdd}
vrefblb refblb   0  {vdd}
xref0   refbl refblb low vref 0 cb_bitcell
xref1   refbl refblb low vref 0 cb_bitcell
xref2   refbl refblb low vref 0 cb_bitcell
xref3   refbl refblb low vref 0 cb_bitcell
xref4   refbl refblb low vref 0 cb_bitcell
xref5   refbl refblb low vref 0 cb_bitcell
xref6   refbl refblb low vref 0 cb_bitcell
xref7   refbl refblb low vref 0 cb_bitcell
xref8   refbl refblb low vref 0 cb_bitcell
xref9   refbl refblb low vref 0 cb_bitcell
xref10  refbl refblb low vref 0 cb_bitcell
xref11  refbl refblb low vref 0 cb_bitcell
xref12  refbl refblb low vref 0 cb_bitcell
xref13  refbl refblb low vref 0 cb_bitcell
xref14  refbl refblb low vref 0 cb_bitcell
xref15  refbl refblb low vref 0 cb_bitcell

.ic v(xcola.xc0_q)=0 v(xcola.xc0_qb)={vdd} v(xcola.xc1_q)=0 v(xcola.xc1_qb)={vdd} v(xcola.xc2_q)=0 v(xcola.xc2_qb)={vdd} v(xcola.xc3_q)=0 v(xcola.xc3_qb)={vdd}
.ic v(xcola.xc4_q)=0 v(xcola.xc4_qb)={vdd} v(xcola.xc5_q)=0 v(xcola.xc5_qb)={vdd} v(xcola.xc6_q)=0 v(xcola.xc6_qb)={vdd} v(xcola.xc7_q)=0 v(xcola.xc7_qb)={vdd}
.ic v(xcola.xc8_q)=0 v(xcola.xc8_qb)={vdd} v(xcola.xc9_q)=0 v(xcola.xc9_qb)={vdd} v(xcola.xc10_q)=0 v(xcola.xc10_qb)={vdd} v(xcola.xc11_q)=0 v(xcola.xc11_qb)={vdd}
.ic v(xcola.xc12_q)=0 v(xcola.xc12_qb)={vdd} v(xcola.xc13_q)=0 v(xcola.xc13_qb)={vdd} v(xcola.xc14_q)=0 v(xcola.xc14_qb)={vdd} v(xcola.xc15_q)=0 v(xcola.xc15_qb)={vdd}
.ic v(xcolb.xc0_q)=0 v(xcolb.xc0_qb)={vdd} v(xcolb.xc1_q)=0 v(xcolb.xc1_qb)={vdd} v(xcolb.xc2_q)=0 v(xcolb.xc2_qb)={vdd} v(xcolb.xc3_q)=0 v(xcolb.xc3_qb)={vdd}
.ic v(xcolb.xc4_q)=0 v(xcolb.xc4_qb)={vdd} v(xcolb.xc5_q)=0 v(xcolb.xc5_qb)={vdd} v(xcolb.xc6_q)=0 v(xcolb.xc6_qb)={vdd} v(xcolb.xc7_q)=0 v(xcolb.xc7_qb)={vdd}
.ic v(xcolb.xc8_q)=0 v(xcolb.xc8_qb)={vdd} v(xcolb.xc9_q)=0 v(xcolb.xc9_qb)={vdd} v(xcolb.xc10_q)=0 v(xcolb.xc10_qb)={vdd} v(xcolb.xc11_q)=0 v(xcolb.xc11_qb)={vdd}
.ic v(xcolb.xc12_q)=0 v(xcolb.xc12_qb)={vdd} v(xcolb.xc13_q)=0 v(xcolb.xc13_qb)={vdd} v(xcolb.xc14_q)=0 v(xcolb.xc14_qb)={vdd} v(xcolb.xc15_q)=0 v(xcolb.xc15_qb)={vdd}
.ic v(xref0.q)=0 v(xref0.qb)={vdd} v(xref1.q)=0 v(xref1.qb)={vdd} v(xref2.q)=0 v(xref2.qb)={vdd} v(xref3.q)=0 v(xref3.qb)={vdd}
.ic v(xref4.q)=0 v(xref4.qb)={vdd} v(xref5.q)=0 v(xref5.qb)={vdd} v(xref6.q)=0 v(xref6.qb)={vdd} v(xref7.q)=0 v(xref7.qb)={vdd}
.ic v(xref8.q)=0 v(xref8.qb)={vdd} v(xref9.q)=0 v(xref9.qb)={vdd} v(xref10.q)=0 v(xref10.qb)={vdd} v(xref11.q)=0 v(xref11.qb)={vdd}
.ic v(xref12.q)=0 v(xref12.qb)={vdd} v(xref13.q)=0 v(xref13.qb)={vdd} v(xref14.q)=0 v(xref14.qb)={vdd} v(xref15.q)=0 v(xref15.qb)={vdd}
.ic v(rail)={0.62*vdd} v(q_a)={vdd} v(qb_a)={vdd} v(q_b)={vdd} v(qb_b)={vdd}

* ============================================================================
* Analysis
* ============================================================================

* The window ends 2 us after the release. A column whose split never reaches
* 100 mV in it gives the window as a lower bound of its trip, and says so.
.tran 1n 2200n 0 2n
.save v(vbench) v(pre_b) v(pen_b) v(xcola.bl) v(xcola.blb) v(xcolb.bl) v(xcolb.blb)
+     i(vcola) i(vref) i(vmeter)

.control
run

* Leakage over the last 50 ns of precharge. The column costs its VDD current
* and what it draws from RAIL; where the cells at VDD push more into BLB than
* BL draws, RAIL's sink takes it, at no cost to the supply. The lines' share
* is the column's current less that of its cells alone with the lines at VDD.
* The release itself follows.
meas tran col_vdd   avg i(vcola)  from=150n to=200n
meas tran col_rail  avg i(vmeter) from=150n to=200n
meas tran cells_vdd avg i(vref)   from=150n to=200n
meas tran level     find v(xcola.bl) at=199n
let supply = v(vbench)[0]
let half   = supply / 2
meas tran released  when v(pre_b)=$&half rise=1
meas tran enabled   when v(pen_b)=$&half fall=1

* Split of each column after the release, and its first 100 mV
let split_a = v(xcola.blb) - v(xcola.bl)
let split_b = v(xcolb.blb) - v(xcolb.bl)
meas tran peak_a    max split_a from=200n to=2200n
meas tran peak_b    max split_b from=200n to=2200n
meas tran end_b     find split_b at=2199n

* A failed measure leaves its vector undefined, and an undefined vector
* makes the condition false, so every such case prints nothing.
if length(col_vdd) = 1 & length(col_rail) = 1 & length(cells_vdd) = 1 & length(level) = 1 & length(released) = 1 & length(enabled) = 1 & length(peak_a) = 1 & length(peak_b) = 1 & length(end_b) = 1 & level > 0.2 & level < supply
  let i_line   = 1e9 * (cells_vdd - col_vdd + col_rail)
  let i_precharged = -1e9 * col_vdd
  if col_rail > 0
    let i_precharged = i_precharged + 1e9 * col_rail
  end
  let window   = 2000
  echo "i_line_na = $&i_line"
  echo "i_precharged_na = $&i_precharged"
  let release_ns = 1e9 * released
  echo "release_ns = $&release_ns"

* A trip is timed only where the split reached 100 mV, so that its
* measure cannot fail; otherwise the window is printed as its bound.
  if peak_a >= 0.1
    meas tran trip_a when split_a=0.1 rise=1 from=200n
    let trip = 1e9 * trip_a - 1e9 * released
    echo "trip_leak_ns = $&trip"
  else
    echo "trip_leak_bound_ns = $&window"
  end
  if peak_b >= 0.1
    meas tran trip_b when split_b=0.1 rise=1 from=200n
    let trip = 1e9 * trip_b - 1e9 * released
    echo "trip_offset_ns = $&trip"
  else
    echo "trip_offset_bound_ns = $&window"
  end
  let split_end = 1000 * end_b
  echo "split_end_mv = $&split_end"
else
  echo "pair: a measure failed or the line level is off"
  quit 1
end
quit 0
.endc
