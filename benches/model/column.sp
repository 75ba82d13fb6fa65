* column.sp  write, split and read of the drawn column
* ============================================================================
* column.sp  write, split and read of the drawn column
* ============================================================================

.include ../include/host.spice
.include ../../spice/cb_decoder.spice

* ============================================================================
* Supplies, rail and control lines
* ============================================================================

* Columns, output latches, the rail generator and the periphery have supplies
* of their own, so each block's charge per read is taken apart; the
* periphery's charge is the control run's. A write opens word 3 at 10 ns and
* a read at 20 ns. PRE_b, PEN_b, WLE and WEN or SAE_EN switch together, as
* the sequencer drives them.
.param edge = 0.05n
vcolumn vcolumn  0  {vdd}
vlatch  vlatch   0  {vdd}
vrail   vrail    0  {vdd}
vperiph vperiph  0  {vdd}
vbench  vbench   0  {vdd}
vlow    low_src  0  0
xblow   low      low_src  vbench 0 sg13g2_buf_4
xhost   ibias    low      vbench 0 host_ibias
xrail   rail     ibias    low    low vrail vrail 0 cb_railgen

vpreb   preb_src 0 pwl(0 0 10.3n 0 {10.3n+edge} {vdd} 16.2n {vdd} {16.2n+edge} 0
+                      20.3n 0 {20.3n+edge} {vdd} 26.2n {vdd} {26.2n+edge} 0)
vwle    wle_src  0 pwl(0 0 10.3n 0 {10.3n+edge} {vdd} 15.3n {vdd} {15.3n+edge} 0
+                      20.3n 0 {20.3n+edge} {vdd} 25.3n {vdd} {25.3n+edge} 0)
vsaeen  saeen_src 0 pwl(0 0 20.3n 0 {20.3n+edge} {vdd} 25.3n {vdd} {25.3n+edge} 0)
vwen    wen_src  0 pwl(0 0 10.3n 0 {10.3n+edge} {vdd} 15.3n {vdd} {15.3n+edge} 0)
vone    one_src  0 {vdd}
xbpreb  pre_b    preb_src vbench 0 sg13g2_buf_4
xbpre   pre      pre_b    vbench 0 sg13g2_inv_4
xbpenb  pen_b    wle      vbench 0 sg13g2_inv_4
xbwle   wle      wle_src  vbench 0 sg13g2_buf_4
xbsaeen sae_en   saeen_src vbench 0 sg13g2_buf_1
xbwen   wen      wen_src  vbench 0 sg13g2_buf_4
xbzero  din_a    low      vbench 0 sg13g2_buf_1
xbone   din_b    one_src  vbench 0 sg13g2_buf_1
xbhigh  high     one_src  vbench 0 sg13g2_buf_1

* ============================================================================
* Wordline and sense chain as in the macro
* ============================================================================

* The decoder opens word 3 from WLE, and the chain fires SAE from the same
* WLE, so the split at SAE is the one the corner's own wordline and chain
* leave. Word 3 carries the access gates of the fourteen other columns, and
* SAE their amplifiers, with lines 100 mV apart.
xdec    high high low low wle low
+       wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+       dwl vperiph vperiph 0 cb_decoder
xgates  wl3 0 0 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=28
xchain  wle sae_en sae vperiph 0 cb_sachain
xwsae   sae 0 cparasitic c=8f

vbl     bl_other  0  {vdd}
vblb    blb_other 0  {vdd-0.1}
xamp1   bl_other blb_other sae qo1  qbo1  vperiph 0 cb_sense
xamp2   bl_other blb_other sae qo2  qbo2  vperiph 0 cb_sense
xamp3   bl_other blb_other sae qo3  qbo3  vperiph 0 cb_sense
xamp4   bl_other blb_other sae qo4  qbo4  vperiph 0 cb_sense
xamp5   bl_other blb_other sae qo5  qbo5  vperiph 0 cb_sense
xamp6   bl_other blb_other sae qo6  qbo6  vperiph 0 cb_sense
xamp7   bl_other blb_other sae qo7  qbo7  vperiph 0 cb_sense
xamp8   bl_other blb_other sae qo8  qbo8  vperiph 0 cb_sense
xamp9   bl_other blb_other sae qo9  qbo9  vperiph 0 cb_sense
xamp10  bl_other blb_other sae qo10 qbo10 vperiph 0 cb_sense
xamp11  bl_other blb_other sae qo11 qbo11 vperiph 0 cb_sense
xamp12  bl_other blb_other sae qo12 qbo12 vperiph 0 cb_sense
xamp13  bl_other blb_other sae qo13 qbo13 vperiph 0 cb_sense
xamp14  bl_other blb_other sae qo14 qbo14 vperiph 0 cb_sense

* ============================================================================
* Two columns and their output latches
* ============================================================================

* Column a holds ones and gets a 0 in word 3, column b the opposite; each
* then reads word 3 against fifteen cells of the other data. Each DOUT starts
* at the value its read turns over.
xcola   low low low wl3 low low low low low low low low low low low low
+       rail pre pre_b pen_b din_a wen sae q_a qb_a vcolumn vcolumn 0 cb_column
xcolb   low low low wl3 low low low low low low low low low low low low
+       rail pre pre_b pen_b din_b wen sae q_b qb_b vcolumn vcolumn 0 cb_column
xouta   q_a qb_a low dout_a vlatch 0 cb_dout
xoutb   q_b qb_b low dout_b vlatch 0 cb_dout
xwa     dout_a 0 cparasitic c=20f
xwb     dout_b 0 cparasitic c=20f
xla     load_a dout_a vbench 0 sg13g2_buf_1
xlb     load_b dout_b vbench 0 sg13g2_buf_1

.ic v(xcola.xc0_q)={vdd}  v(xcola.xc1_q)={vdd}  v(xcola.xc2_q)={vdd}  v(xcola.xc3_q)={vdd}
.ic v(xcola.xc4_q)={vdd}  v(xcola.xc5_q)={vdd}  v(xcola.xc6_q)={vdd}  v(xcola.xc7_q)={vdd}
.ic v(xcola.xc8_q)={vdd}  v(xcola.xc9_q)={vdd}  v(xcola.xc10_q)={vdd} v(xcola.xc11_q)={vdd}
.ic v(xcola.xc12_q)={vdd} v(xcola.xc13_q)={vdd} v(xcola.xc14_q)={vdd} v(xcola.xc15_q)={vdd}
.ic v(xcola.xc0_qb)=0  v(xcola.xc1_qb)=0  v(xcola.xc2_qb)=0  v(xcola.xc3_qb)=0  v(xcola.xc4_qb)=0
.ic v(xcola.xc5_qb)=0  v(xcola.xc6_qb)=0  v(xcola.xc7_qb)=0  v(xcola.xc8_qb)=0  v(xcola.xc9_qb)=0
.ic v(xcola.xc10_qb)=0 v(xcola.xc11_qb)=0 v(xcola.xc12_qb)=0 v(xcola.xc13_qb)=0 v(xcola.xc14_qb)=0
.ic v(xcola.xc15_qb)=0
.ic v(xcolb.xc0_qb)={vdd}  v(xcolb.xc1_qb)={vdd}  v(xcolb.xc2_qb)={vdd}  v(xcolb.xc3_qb)={vdd}
.ic v(xcolb.xc4_qb)={vdd}  v(xcolb.xc5_qb)={vdd}  v(xcolb.xc6_qb)={vdd}  v(xcolb.xc7_qb)={vdd}
.ic v(xcolb.xc8_qb)={vdd}  v(xcolb.xc9_qb)={vdd}  v(xcolb.xc10_qb)={vdd} v(xcolb.xc11_qb)={vdd}
.ic v(xcolb.xc12_qb)={vdd} v(xcolb.xc13_qb)={vdd} v(xcolb.xc14_qb)={vdd} v(xcolb.xc15_qb)={vdd}
.ic v(xcolb.xc0_q)=0  v(xcolb.xc1_q)=0  v(xcolb.xc2_q)=0  v(xcolb.xc3_q)=0  v(xcolb.xc4_q)=0
.ic v(xcolb.xc5_q)=0  v(xcolb.xc6_q)=0  v(xcolb.xc7_q)=0  v(xcolb.xc8_q)=0  v(xcolb.xc9_q)=0
.ic v(xcolb.xc10_q)=0 v(xcolb.xc11_q)=0 v(xcolb.xc12_q)=0 v(xcolb.xc13_q)=0 v(xcolb.xc14_q)=0
.ic v(xcolb.xc15_q)=0
.ic v(dout_a)={vdd} v(xouta.keepb)=0 v(xouta.keep)={vdd}
.ic v(dout_b)=0 v(xoutb.keepb)={vdd} v(xoutb.keep)=0
.ic v(rail)={0.62*vdd}

* ============================================================================
* Analysis
* ============================================================================

.tran 0.1n 31n 0 0.1n
.save v(wle) v(wl3) v(sae) v(dout_a) v(dout_b) v(xcola.xc3_q) v(xcolb.xc3_q)
+     v(xcola.bl) v(xcola.blb) v(xcolb.bl) v(xcolb.blb)
+     i(vcolumn) i(vlatch) i(vrail)

* Write: wordline to the cell's turn-over, the slower column
.meas tran wl_write  when v(wl3)='vdd/2' rise=1
.meas tran flip_a    when v(xcola.xc3_q)='vdd/2' fall=1
.meas tran flip_b    when v(xcolb.xc3_q)='vdd/2' rise=1
.meas tran t_write_ns param='1e9*(max(flip_a,flip_b)-wl_write)'

* Read: wordline to a 100 mV split, the smallest that the amplifier's offset
* budget (15 mV sigma) leaves room for
.meas tran wle_read  when v(wle)='vdd/2' rise=2
.meas tran wl_read   when v(wl3)='vdd/2' rise=2
.meas tran split_a   when par('v(xcola.blb)-v(xcola.bl)')=0.1 rise=1 td=20.5n
.meas tran split_b   when par('v(xcolb.bl)-v(xcolb.blb)')=0.1 rise=1 td=20.5n
.meas tran t_split_ns param='1e9*(max(split_a,split_b)-wl_read)'

* SAE where the chain fires it, the split it leaves, then SAE to each DOUT;
* a DOUT that a misread leaves in place gives no time
.meas tran sae_read  when v(sae)='vdd/2' rise=1
.meas tran split_sae_a find par('v(xcola.blb)-v(xcola.bl)') when v(sae)='vdd/2' rise=1
.meas tran split_sae_b find par('v(xcolb.bl)-v(xcolb.blb)') when v(sae)='vdd/2' rise=1
.meas tran split_sae_mv  param='1000*min(split_sae_a,split_sae_b)'
.meas tran t_wl_sae_ns   param='1e9*(sae_read-wl_read)'
.meas tran t_wle_sae_ns  param='1e9*(sae_read-wle_read)'
.meas tran dout_a_at when v(dout_a)='vdd/2' fall=1 td=20n
.meas tran dout_b_at when v(dout_b)='vdd/2' rise=1 td=20n
.meas tran t_dout_a_ns param='1e9*(dout_a_at-sae_read)'
.meas tran t_dout_b_ns param='1e9*(dout_b_at-sae_read)'

* Charge over the read cycle, clock edge to clock edge, for one column, one
* output latch and the shared rail generator
.meas tran q_col   integ par('-1e12*i(vcolumn)') from=20n to=30n
.meas tran q_latch integ par('-1e12*i(vlatch)')  from=20n to=30n
.meas tran q_rail_pc   integ par('-1e12*i(vrail)') from=20n to=30n
.meas tran q_column_pc param='q_col/2'
.meas tran q_dout_pc   param='q_latch/2'
