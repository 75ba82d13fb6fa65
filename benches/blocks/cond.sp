* cond.sp  precharge after a full swing, then pair release
* ============================================================================

.include ../include/host.spice

* ----------------------------------------------------------------------------
* Supplies and rail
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
* Precharge from 1 ns to 5.5 ns, then release with the pair enabled and no
* wordline, so only the residual split and the pair's offset move the lines.
Vpreb   preb_in 0       pwl(0 {vdd} 1n {vdd} {1n+edge} 0 5.5n 0 {5.5n+edge} {vdd})
Vpre    pre_in  0       pwl(0 0 1n 0 {1n+edge} {vdd} 5.5n {vdd} {5.5n+edge} 0)
Vpenb   penb_in 0       pwl(0 {vdd} 5.5n {vdd} {5.5n+edge} 0)
Xbpreb  preb    preb_in vdd 0 sg13g2_buf_1
Xbpre   pre     pre_in  vdd 0 sg13g2_buf_1
Xbpenb  penb    penb_in vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Conditioning on sixteen cells and their wire
* ----------------------------------------------------------------------------
Xcond   bl blb rail pre preb penb vdd 0 cb_cond
Xcell0  bl blb low vdd 0 cb_bitcell
Xcell1  bl blb low vdd 0 cb_bitcell
Xcell2  bl blb low vdd 0 cb_bitcell
Xcell3  bl blb low vdd 0 cb_bitcell
Xcell4  bl blb low vdd 0 cb_bitcell
Xcell5  bl blb low vdd 0 cb_bitcell
Xcell6  bl blb low vdd 0 cb_bitcell
Xcell7  bl blb low vdd 0 cb_bitcell
Xcell8  bl blb low vdd 0 cb_bitcell
Xcell9  bl blb low vdd 0 cb_bitcell
Xcell10 bl blb low vdd 0 cb_bitcell
Xcell11 bl blb low vdd 0 cb_bitcell
Xcell12 bl blb low vdd 0 cb_bitcell
Xcell13 bl blb low vdd 0 cb_bitcell
Xcell14 bl blb low vdd 0 cb_bitcell
Xcell15 bl blb low vdd 0 cb_bitcell
Xwbl    bl  0 cparasitic C=9.6f
Xwblb   blb 0 cparasitic C=9.6f

.ic v(bl)={vdd} v(blb)=0
.save v(bl) v(blb) v(rail)
.tran 50p 8.5n

.control
run
let split = v(bl) - v(blb)
meas tran split_2ns  find split   at=3n
meas tran split_end  find split   at=5.5n
meas tran level      find v(bl)   at=5.5n
meas tran rail_level find v(rail) at=5.5n
meas tran split_pair find split   at=8.5n
let residual_2ns_mv = 1000 * split_2ns
let residual_mv     = 1000 * split_end
let drift_mv        = 1000 * (split_pair - split_end)
echo "residual_2ns_mv = $&residual_2ns_mv"
echo "residual_mv = $&residual_mv"
echo "line_level_v = $&level"
echo "rail_v = $&rail_level"
echo "pair_drift_mv = $&drift_mv"
.endc

.end
