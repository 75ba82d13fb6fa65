* sleep.sp  sleep leakage of the macro's parts
* ============================================================================
* sleep.sp  sleep leakage of the macro's parts
* ============================================================================

.include ../../build/logic/cb_logic.spice
.include ../../spice/cb_decoder.spice

* ============================================================================
* Supplies, one for each part
* ============================================================================

* Every part sits in its sleep state with VDDP at ground. The header is read
* at its full drain voltage, so its share is the most the periphery can draw
* through it. Inputs are high, the costliest state of the sleep bench.
vcolumn vcolumn  0  {vdd}
vlatch1 vlatch1  0  {vdd}
vlatch0 vlatch0  0  {vdd}
vlogic  vlogic   0  {vdd}
vheader vheader  0  {vdd}
vrail   vrail    0  {vdd}
vdecode vdecode  0  {vdd}
vbench  vbench   0  {vdd}
vperi   vddp     0  0
vlow    low_src  0  0
vhigh   high_src 0  {vdd}
xblow   low      low_src  vbench 0 sg13g2_buf_4
xbhigh  high     high_src vbench 0 sg13g2_buf_4

* ============================================================================
* Parts
* ============================================================================

* Logic with its clock buffer and the line drivers on VDD, clock low
xdclk   clock  low   vlogic 0 sg13g2_buf_1
xlogic  clock high high high dwl pre_l pre_b_l pen_b_l wle sae_en wen_l boost slp_l ready clear load
+       vlogic 0 cb_logic
xdpreb  pre_b  pre_b_l  vlogic 0 sg13g2_buf_2
xdpenb  pen_b  pen_b_l  vlogic 0 sg13g2_buf_2
xdslp   slp    slp_l    vlogic 0 sg13g2_buf_4

* Header, rail generator and decoder, driven by the logic's SLP
xheader vheader vddp slp cb_header
xrail   rail low slp low vddp vrail 0 cb_railgen
xdec    low low low low low slp
+       wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+       dwl vddp vdecode 0 cb_decoder

* One column with alternate words, and two output latches holding 1 and 0
xcol    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+       rail low pre_b pen_b low low low q qb vcolumn vddp 0 cb_column
xout1   low low slp dout1 vlatch1 0 cb_dout
xout0   low low slp dout0 vlatch0 0 cb_dout

.ic v(xcol.xc0_q)={vdd}  v(xcol.xc1_q)=0  v(xcol.xc2_q)={vdd}  v(xcol.xc3_q)=0
.ic v(xcol.xc4_q)={vdd}  v(xcol.xc5_q)=0  v(xcol.xc6_q)={vdd}  v(xcol.xc7_q)=0
.ic v(xcol.xc8_q)={vdd}  v(xcol.xc9_q)=0  v(xcol.xc10_q)={vdd} v(xcol.xc11_q)=0
.ic v(xcol.xc12_q)={vdd} v(xcol.xc13_q)=0 v(xcol.xc14_q)={vdd} v(xcol.xc15_q)=0
.ic v(xcol.xc0_qb)=0  v(xcol.xc1_qb)={vdd}  v(xcol.xc2_qb)=0  v(xcol.xc3_qb)={vdd}
.ic v(xcol.xc4_qb)=0  v(xcol.xc5_qb)={vdd}  v(xcol.xc6_qb)=0  v(xcol.xc7_qb)={vdd}
.ic v(xcol.xc8_qb)=0  v(xcol.xc9_qb)={vdd}  v(xcol.xc10_qb)=0 v(xcol.xc11_qb)={vdd}
.ic v(xcol.xc12_qb)=0 v(xcol.xc13_qb)={vdd} v(xcol.xc14_qb)=0 v(xcol.xc15_qb)={vdd}
.ic v(dout1)={vdd} v(xout1.keepb)=0 v(xout1.keep)={vdd}
.ic v(dout0)=0 v(xout0.keepb)={vdd} v(xout0.keep)=0

* ============================================================================
* Analysis
* ============================================================================

.tran 1n 300n
.save i(vcolumn) i(vlatch1) i(vlatch0) i(vlogic) i(vheader) i(vrail) i(vdecode) v(slp)

.meas tran i_column_na  avg par('-1e9*i(vcolumn)') from=200n to=300n
.meas tran i_latch1_na  avg par('-1e9*i(vlatch1)') from=200n to=300n
.meas tran i_latch0_na  avg par('-1e9*i(vlatch0)') from=200n to=300n
.meas tran i_logic_na   avg par('-1e9*i(vlogic)')  from=200n to=300n
.meas tran i_header_na  avg par('-1e9*i(vheader)') from=200n to=300n
.meas tran i_rail_na    avg par('-1e9*i(vrail)')   from=200n to=300n
.meas tran i_decoder_na avg par('-1e9*i(vdecode)') from=200n to=300n
.meas tran slp_v        find v(slp) at=300n
