* colwrite.sp  write and read of one column through the macro's periphery

* ============================================================================
* Supplies, header and rail
* ============================================================================

.include include/host.spice
.include ../spice/cb_column.spice

.param edge = 0.05n
vdd     vdd      0        {vdd}
vbench  vbench   0        {vdd}
vlow    low_src  0        0
xblow   low      low_src  vbench 0 sg13g2_buf_4
xhdr    vdd      vddp     low    cb_header
xhost   ibias    low      vbench 0 host_ibias
xrail   rail     ibias    low    low vddp vdd 0 cb_railgen

* ============================================================================
* Sequencer outputs through standard cells
* ============================================================================

* Clock edges at 10, 20 and 30 ns: a write at 10 ns and a read at 20 ns. The
* edges follow the sequencer: release and WLE 0.3 and 0.6 ns after the rising
* edge, everything off 0.3 ns after the falling edge, and precharge back once
* the wordline is low.
vpreb   preb_src 0 pwl(0 0 10.3n 0 {10.3n+edge} {vdd} 16.2n {vdd} {16.2n+edge} 0
+                      20.3n 0 {20.3n+edge} {vdd} 26.2n {vdd} {26.2n+edge} 0)
vpenb   penb_src 0 pwl(0 {vdd} 10.3n {vdd} {10.3n+edge} 0 15.3n 0 {15.3n+edge} {vdd}
+                      20.3n {vdd} {20.3n+edge} 0 25.3n 0 {25.3n+edge} {vdd})
vwle    wle_src  0 pwl(0 0 10.6n 0 {10.6n+edge} {vdd} 15.3n {vdd} {15.3n+edge} 0
+                      20.6n 0 {20.6n+edge} {vdd} 25.3n {vdd} {25.3n+edge} 0)
vsaen   saen_src 0 pwl(0 0 20.6n 0 {20.6n+edge} {vdd} 25.3n {vdd} {25.3n+edge} 0)
vwen    wen_src  0 pwl(0 0 10.6n 0 {10.6n+edge} {vdd} 15.3n {vdd} {15.3n+edge} 0)
vone    one_src  0 {vdd}
xbpreb  pre_b    preb_src vbench 0 sg13g2_buf_4
xbpre   pre      pre_b    vbench 0 sg13g2_inv_4
xbpenb  pen_b    penb_src vbench 0 sg13g2_buf_4
xbwle   wle      wle_src  vbench 0 sg13g2_buf_2
xbsaen  sae_en   saen_src vbench 0 sg13g2_buf_1
xbwen   wen      wen_src  vbench 0 sg13g2_buf_4
xbzero  din_a    low      vbench 0 sg13g2_buf_1
xbone   din_b    one_src  vbench 0 sg13g2_buf_1

* Wordline 3 through the decoder's own WLE replica and driver
xdly    wle wle  dly0 dly1 dly2 wled vddp 0 cb_predec
xwl3    vddp vddp wled low wl3 vddp vdd 0 cb_wldrv
xchain  wle sae_en sae vddp 0 cb_sachain

* ============================================================================
* Two columns and their output latches
* ============================================================================

* Column a holds ones and has a 0 written into word 3; column b holds zeros
* and has a 1 written. Each then reads its word 3 against fifteen cells of
* the opposite data, the worst bit-line leakage.
xcola   low low low wl3 low low low low low low low low low low low low
+       rail pre pre_b pen_b din_a wen sae q_a qb_a vdd vddp 0 cb_column
xcolb   low low low wl3 low low low low low low low low low low low low
+       rail pre pre_b pen_b din_b wen sae q_b qb_b vdd vddp 0 cb_column
xouta   q_a qb_a low dout_a vdd 0 cb_dout
xoutb   q_b qb_b low dout_b vdd 0 cb_dout
xloada  dout_a_load dout_a vbench 0 sg13g2_buf_1
xloadb  dout_b_load dout_b vbench 0 sg13g2_buf_1

* Every latch starts defined: the cells, and DOUT opposite to what the read
* must give, so a read that never lands is counted.
.ic v(xcola.xc0.q)={vdd}  v(xcola.xc0.qb)=0   v(xcolb.xc0.q)=0   v(xcolb.xc0.qb)={vdd}
.ic v(xcola.xc1.q)={vdd}  v(xcola.xc1.qb)=0   v(xcolb.xc1.q)=0   v(xcolb.xc1.qb)={vdd}
.ic v(xcola.xc2.q)={vdd}  v(xcola.xc2.qb)=0   v(xcolb.xc2.q)=0   v(xcolb.xc2.qb)={vdd}
.ic v(xcola.xc3.q)={vdd}  v(xcola.xc3.qb)=0   v(xcolb.xc3.q)=0   v(xcolb.xc3.qb)={vdd}
.ic v(xcola.xc4.q)={vdd}  v(xcola.xc4.qb)=0   v(xcolb.xc4.q)=0   v(xcolb.xc4.qb)={vdd}
.ic v(xcola.xc5.q)={vdd}  v(xcola.xc5.qb)=0   v(xcolb.xc5.q)=0   v(xcolb.xc5.qb)={vdd}
.ic v(xcola.xc6.q)={vdd}  v(xcola.xc6.qb)=0   v(xcolb.xc6.q)=0   v(xcolb.xc6.qb)={vdd}
.ic v(xcola.xc7.q)={vdd}  v(xcola.xc7.qb)=0   v(xcolb.xc7.q)=0   v(xcolb.xc7.qb)={vdd}
.ic v(xcola.xc8.q)={vdd}  v(xcola.xc8.qb)=0   v(xcolb.xc8.q)=0   v(xcolb.xc8.qb)={vdd}
.ic v(xcola.xc9.q)={vdd}  v(xcola.xc9.qb)=0   v(xcolb.xc9.q)=0   v(xcolb.xc9.qb)={vdd}
.ic v(xcola.xc10.q)={vdd} v(xcola.xc10.qb)=0  v(xcolb.xc10.q)=0  v(xcolb.xc10.qb)={vdd}
.ic v(xcola.xc11.q)={vdd} v(xcola.xc11.qb)=0  v(xcolb.xc11.q)=0  v(xcolb.xc11.qb)={vdd}
.ic v(xcola.xc12.q)={vdd} v(xcola.xc12.qb)=0  v(xcolb.xc12.q)=0  v(xcolb.xc12.qb)={vdd}
.ic v(xcola.xc13.q)={vdd} v(xcola.xc13.qb)=0  v(xcolb.xc13.q)=0  v(xcolb.xc13.qb)={vdd}
.ic v(xcola.xc14.q)={vdd} v(xcola.xc14.qb)=0  v(xcolb.xc14.q)=0  v(xcolb.xc14.qb)={vdd}
.ic v(xcola.xc15.q)={vdd} v(xcola.xc15.qb)=0  v(xcolb.xc15.q)=0  v(xcolb.xc15.qb)={vdd}
.ic v(dout_a)={vdd} v(xouta.keep)={vdd} v(xouta.keepb)=0
.ic v(dout_b)=0     v(xoutb.keep)=0     v(xoutb.keepb)={vdd}
.ic v(rail)={0.62*vdd}

* ============================================================================
* Analysis
* ============================================================================

.tran 0.1n 30n 0 0.1n
.save v(rail) v(wl3) v(sae) v(q_a) v(qb_a) v(q_b) v(qb_b) v(dout_a) v(dout_b)

* A DOUT on the wrong side of VDD/2 just before the next edge is a bit error.
.meas tran dout_a_v    find v(dout_a) at=29.8n
.meas tran dout_b_v    find v(dout_b) at=29.8n
.meas tran bit_errors  param='(dout_a_v > vdd/2) + (dout_b_v < vdd/2)'
.meas tran rail_v      find v(rail)   at=20.2n
.meas tran t_wordline  when v(wl3)='vdd/2' rise=2
.meas tran t_amplifier when v(sae)='vdd/2' rise=1
.meas tran wordline_to_sae_ns param='1e9*(t_amplifier-t_wordline)'
.end
