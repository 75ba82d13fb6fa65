* column.sp  reads, a write and precharge of one column
* ============================================================================

.include ../include/host.spice
.include ../../spice/cb_column.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
.param edge = 0.05n
Vdd     vdd     0       {vdd}
Vddp    vddp    0       {vdd}
Vlow    low     0       0
Xhost   ibias   low     vdd 0 host_ibias
Xrail   rail ibias low low vddp vdd 0 cb_railgen

* ----------------------------------------------------------------------------
* Controls through standard cells
* ----------------------------------------------------------------------------
* Cycles start at 20, 30, 40 and 50 ns: read word 3 (1), read word 12 (0),
* write 0 into word 5, read word 5. PRE_b falls 0.5 ns after the wordline.
Vpreb   preb_in 0       pulse(0 {vdd} 20n {edge} {edge} 5.5n 10n)
Vpre    pre_in  0       pulse({vdd} 0 20n {edge} {edge} 5.5n 10n)
Vpenb   penb_in 0       pulse({vdd} 0 20n {edge} {edge} 5n 10n)
Vwl3    wl3_in  0       pulse(0 {vdd} 21n {edge} {edge} 4n 100n)
Vwl12   wl12_in 0       pulse(0 {vdd} 31n {edge} {edge} 4n 100n)
Vwl5    wl5_in  0       pulse(0 {vdd} 41n {edge} {edge} 4n 10n 2)
Vsae    sae_in  0       pwl(0 0 22.5n 0 {22.5n+edge} {vdd} 25n {vdd} {25n+edge} 0
+                           32.5n 0 {32.5n+edge} {vdd} 35n {vdd} {35n+edge} 0
+                           52.5n 0 {52.5n+edge} {vdd} 55n {vdd} {55n+edge} 0)
Vwen    wen_in  0       pulse(0 {vdd} 41n {edge} {edge} 4n 100n)
Xbpreb  preb    preb_in vdd 0 sg13g2_buf_1
Xbpre   pre     pre_in  vdd 0 sg13g2_buf_1
Xbpenb  penb    penb_in vdd 0 sg13g2_buf_1
Xbwl3   wl3     wl3_in  vdd 0 sg13g2_buf_1
Xbwl12  wl12    wl12_in vdd 0 sg13g2_buf_1
Xbwl5   wl5     wl5_in  vdd 0 sg13g2_buf_1
Xbsae   sae     sae_in  vdd 0 sg13g2_buf_1
Xbwen   wen     wen_in  vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Column and amplifier loads
* ----------------------------------------------------------------------------
Xcol    low low low wl3 low wl5 low low low low low low wl12 low low low
+       rail pre preb penb low wen sae q qb vdd vddp 0 cb_column
Xlq     q_load  q       vdd 0 sg13g2_inv_1
Xlqb    qb_load qb      vdd 0 sg13g2_inv_1

.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0 v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd}
+   v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0
.save v(rail) v(xcol.bl) v(xcol.blb) v(q) v(qb) v(vdd) v(xcol.xc5.q)
.tran 50p 58n

.control
run
let vsplit = v(xcol.bl) - v(xcol.blb)
meas tran rail_level  find v(rail) at=19.9n
meas tran split_read1 find vsplit at=22.6n
meas tran q_read1     find v(q) at=24.8n
meas tran qb_read1    find v(qb) at=24.8n
meas tran level_bl    find v(xcol.bl) at=30.0n
meas tran level_blb   find v(xcol.blb) at=30.0n
meas tran split_read0 find vsplit at=32.6n
meas tran q_read0     find v(q) at=34.8n
meas tran qb_read0    find v(qb) at=34.8n
meas tran cell_write  find v(xcol.xc5.q) at=45.5n
meas tran wlevel_bl   find v(xcol.bl) at=50.0n
meas tran wlevel_blb  find v(xcol.blb) at=50.0n
meas tran q_read5     find v(q) at=54.8n
meas tran qb_read5    find v(qb) at=54.8n
meas tran rail_end    find v(rail) at=57.9n
let half = v(vdd)[0] / 2
let errors = 0
if q_read1 < half or qb_read1 > half
  let errors = errors + 1
end
if q_read0 > half or qb_read0 < half
  let errors = errors + 1
end
if cell_write > half
  let errors = errors + 1
end
if q_read5 > half or qb_read5 < half
  let errors = errors + 1
end
let split1_mv   = 1000 * split_read1
let split0_mv   = 1000 * split_read0
let residual_mv = 1000 * (level_bl - level_blb)
let wresidual_mv = 1000 * (wlevel_bl - wlevel_blb)
let rail_move_mv = 1000 * (rail_end - rail_level)
echo "rail_v = $&rail_level"
echo "split_read1_mv = $&split1_mv"
echo "split_read0_mv = $&split0_mv"
echo "line_level_v = $&level_bl"
echo "residual_read_mv = $&residual_mv"
echo "line_level_write_v = $&wlevel_bl"
echo "residual_write_mv = $&wresidual_mv"
echo "rail_move_mv = $&rail_move_mv"
echo "bit_errors = $&errors"
.endc

.end
