* leak.sp  idle bit-line leakage against the conventional column
* ============================================================================

.include include/host.spice
.include ../spice/cb_column.spice
.include ../spice/cb_column_conv.spice

* ----------------------------------------------------------------------------
* Supplies, each column on its own sources
* ----------------------------------------------------------------------------
Vddcb   vdd_cb  0       {vdd}
Vddconv vdd_cv  0       {vdd}
Vddref  vdd_ref 0       {vdd}
Vdd     vdd     0       {vdd}
Vlow    low_src 0       0
Xblow   low     low_src vdd 0 sg13g2_buf_4
Xhdr    vdd     vddp    low cb_header
Xhost   ibias   low     vdd 0 host_ibias
Xrail   rail ibias low low vddp vdd 0 cb_railgen
Vrail   rail    rail_cb 0

* ----------------------------------------------------------------------------
* Precharge held on through standard cells
* ----------------------------------------------------------------------------
Vhigh   high    0       {vdd}
Xbpreb  preb    low     vdd 0 sg13g2_buf_1
Xbpre   pre     high    vdd 0 sg13g2_buf_1
Xbpenb  penb    high    vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Columns, every cell storing 0 so BL leaks into all sixteen
* ----------------------------------------------------------------------------
Xcb     low low low low low low low low low low low low low low low low
+       rail_cb pre preb penb low low low q_cb qb_cb vdd_cb vddp 0 cb_column
Xconv   low low low low low low low low low low low low low low low low
+       preb low low low q_cv qb_cv vdd_cv vddp 0 cb_column_conv

* Cells alone, lines on their own source: VDD current of the cells themselves
Vrefbl  refbl   0       {vdd}
Vrefblb refblb  0       {vdd}
Xref0   refbl refblb low vdd_ref 0 cb_bitcell
Xref1   refbl refblb low vdd_ref 0 cb_bitcell
Xref2   refbl refblb low vdd_ref 0 cb_bitcell
Xref3   refbl refblb low vdd_ref 0 cb_bitcell
Xref4   refbl refblb low vdd_ref 0 cb_bitcell
Xref5   refbl refblb low vdd_ref 0 cb_bitcell
Xref6   refbl refblb low vdd_ref 0 cb_bitcell
Xref7   refbl refblb low vdd_ref 0 cb_bitcell
Xref8   refbl refblb low vdd_ref 0 cb_bitcell
Xref9   refbl refblb low vdd_ref 0 cb_bitcell
Xref10  refbl refblb low vdd_ref 0 cb_bitcell
Xref11  refbl refblb low vdd_ref 0 cb_bitcell
Xref12  refbl refblb low vdd_ref 0 cb_bitcell
Xref13  refbl refblb low vdd_ref 0 cb_bitcell
Xref14  refbl refblb low vdd_ref 0 cb_bitcell
Xref15  refbl refblb low vdd_ref 0 cb_bitcell

.ic v(xcb.xc0.q)=0 v(xcb.xc0.qb)={vdd} v(xcb.xc1.q)=0 v(xcb.xc1.qb)={vdd} v(xcb.xc2.q)=0 v(xcb.xc2.qb)={vdd} v(xcb.xc3.q)=0 v(xcb.xc3.qb)={vdd}
+   v(xcb.xc4.q)=0 v(xcb.xc4.qb)={vdd} v(xcb.xc5.q)=0 v(xcb.xc5.qb)={vdd} v(xcb.xc6.q)=0 v(xcb.xc6.qb)={vdd} v(xcb.xc7.q)=0 v(xcb.xc7.qb)={vdd}
+   v(xcb.xc8.q)=0 v(xcb.xc8.qb)={vdd} v(xcb.xc9.q)=0 v(xcb.xc9.qb)={vdd} v(xcb.xc10.q)=0 v(xcb.xc10.qb)={vdd} v(xcb.xc11.q)=0 v(xcb.xc11.qb)={vdd}
+   v(xcb.xc12.q)=0 v(xcb.xc12.qb)={vdd} v(xcb.xc13.q)=0 v(xcb.xc13.qb)={vdd} v(xcb.xc14.q)=0 v(xcb.xc14.qb)={vdd} v(xcb.xc15.q)=0 v(xcb.xc15.qb)={vdd}
.ic v(xconv.xc0.q)=0 v(xconv.xc0.qb)={vdd} v(xconv.xc1.q)=0 v(xconv.xc1.qb)={vdd} v(xconv.xc2.q)=0 v(xconv.xc2.qb)={vdd} v(xconv.xc3.q)=0 v(xconv.xc3.qb)={vdd}
+   v(xconv.xc4.q)=0 v(xconv.xc4.qb)={vdd} v(xconv.xc5.q)=0 v(xconv.xc5.qb)={vdd} v(xconv.xc6.q)=0 v(xconv.xc6.qb)={vdd} v(xconv.xc7.q)=0 v(xconv.xc7.qb)={vdd}
+   v(xconv.xc8.q)=0 v(xconv.xc8.qb)={vdd} v(xconv.xc9.q)=0 v(xconv.xc9.qb)={vdd} v(xconv.xc10.q)=0 v(xconv.xc10.qb)={vdd} v(xconv.xc11.q)=0 v(xconv.xc11.qb)={vdd}
+   v(xconv.xc12.q)=0 v(xconv.xc12.qb)={vdd} v(xconv.xc13.q)=0 v(xconv.xc13.qb)={vdd} v(xconv.xc14.q)=0 v(xconv.xc14.qb)={vdd} v(xconv.xc15.q)=0 v(xconv.xc15.qb)={vdd}
.ic v(xref0.q)=0 v(xref0.qb)={vdd} v(xref1.q)=0 v(xref1.qb)={vdd} v(xref2.q)=0 v(xref2.qb)={vdd} v(xref3.q)=0 v(xref3.qb)={vdd}
+   v(xref4.q)=0 v(xref4.qb)={vdd} v(xref5.q)=0 v(xref5.qb)={vdd} v(xref6.q)=0 v(xref6.qb)={vdd} v(xref7.q)=0 v(xref7.qb)={vdd}
+   v(xref8.q)=0 v(xref8.qb)={vdd} v(xref9.q)=0 v(xref9.qb)={vdd} v(xref10.q)=0 v(xref10.qb)={vdd} v(xref11.q)=0 v(xref11.qb)={vdd}
+   v(xref12.q)=0 v(xref12.qb)={vdd} v(xref13.q)=0 v(xref13.qb)={vdd} v(xref14.q)=0 v(xref14.qb)={vdd} v(xref15.q)=0 v(xref15.qb)={vdd}
* Sense amplifiers in reset
.ic v(q_cb)={vdd} v(qb_cb)={vdd} v(xcb.xsense.xl)={vdd} v(xcb.xsense.xr)={vdd}
+   v(q_cv)={vdd} v(qb_cv)={vdd} v(xconv.xsense.xl)={vdd} v(xconv.xsense.xr)={vdd}
.save i(vddcb) i(vddconv) i(vddref) i(vrail) v(rail) v(xcb.bl) v(xconv.bl) v(vdd)
.tran 50p 200n

.control
run

* Line leakage is the column's supply current less that of its cells alone.
* A stopped transient or a failed measure leaves its vector undefined, and
* an undefined vector makes the condition false, so every such case exits.
meas tran cb_vdd    avg i(vddcb)   from=150n to=200n
meas tran cb_rail   avg i(vrail)   from=150n to=200n
meas tran conv_vdd  avg i(vddconv) from=150n to=200n
meas tran cells_vdd avg i(vddref)  from=150n to=200n
meas tran level_cb  find v(xcb.bl) at=200n
let supply = v(vdd)[0]
if length(cb_vdd) = 1 & length(cb_rail) = 1 & length(conv_vdd) = 1 & length(cells_vdd) = 1 & length(level_cb) = 1 & level_cb > 0.2 & level_cb < supply
  let i_cb   = 1e9 * (cells_vdd - cb_vdd + cb_rail)
  let i_conv = 1e9 * (cells_vdd - conv_vdd)
  let ratio  = i_cb / i_conv
  echo "i_cb_na = $&i_cb"
  echo "i_conv_na = $&i_conv"
  echo "ratio = $&ratio"
  echo "line_level_v = $&level_cb"
else
  echo "leak: no currents or no line level at 200 ns, no figures"
  quit 1
end
.endc

.end
