* wake.sp  periphery supply and rail after sleep
* ============================================================================
* wake.sp  periphery supply and rail after sleep
* ============================================================================

.include ../include/host.spice

* ============================================================================
* Supplies and controls
* ============================================================================

* The operating point is taken in sleep, so RAIL starts from its sleep
* equilibrium. VDDP starts at ground: this deck has no periphery leakage to
* pull it down, and a collapsed VDDP is the longest wake. SLP falls and precharge starts at 2 ns, the falling edge
* that samples SLEEP low, and BOOST runs through the 5 ns low phase after it.
.param edge = 0.05n
vdd     vdd      0  {vdd}
vbench  vbench   0  {vdd}
vslp    slp_src  0  pwl(0 {vdd} 2n {vdd} {2n+edge} 0)
vboost  bst_src  0  pwl(0 0 2n 0 {2n+edge} {vdd} 7n {vdd} {7n+edge} 0)
xbslp   slp      slp_src  vbench 0 sg13g2_buf_4
xbpreb  pre_b    slp      vbench 0 sg13g2_buf_4
xbpre   pre      pre_b    vbench 0 sg13g2_inv_4
xbpenb  pen_b    slp_src  vbench 0 sg13g2_inv_1
xbpenb2 pen_bb   pen_b    vbench 0 sg13g2_inv_4
xbboost boost    bst_src  vbench 0 sg13g2_buf_1
xhost   ibias    slp      vbench 0 host_ibias

* ============================================================================
* Header, rail generator and the lines they recharge
* ============================================================================

* The periphery on VDDP is an estimated 1 pF. Sixteen conditioning blocks,
* in four groups of four, return the 32 lines to RAIL; each line is the
* drawn column's 9 fF and starts discharged, the state after a long sleep.
xheader vdd vddp slp cb_header
xperi   vddp 0 cparasitic c=1p
xrail   rail ibias slp boost vddp vdd 0 cb_railgen

.subckt conditioning4 RAIL PRE PRE_b PEN_b VDD VSS
xc1  bl1 blb1 RAIL PRE PRE_b PEN_b VDD VSS cb_cond
xc2  bl2 blb2 RAIL PRE PRE_b PEN_b VDD VSS cb_cond
xc3  bl3 blb3 RAIL PRE PRE_b PEN_b VDD VSS cb_cond
xc4  bl4 blb4 RAIL PRE PRE_b PEN_b VDD VSS cb_cond
xw1  bl1  VSS cparasitic c=9f
xw2  blb1 VSS cparasitic c=9f
xw3  bl2  VSS cparasitic c=9f
xw4  blb2 VSS cparasitic c=9f
xw5  bl3  VSS cparasitic c=9f
xw6  blb3 VSS cparasitic c=9f
xw7  bl4  VSS cparasitic c=9f
xw8  blb4 VSS cparasitic c=9f
.ends conditioning4

xcond1  rail pre pre_b pen_bb vdd 0 conditioning4
xcond2  rail pre pre_b pen_bb vdd 0 conditioning4
xcond3  rail pre pre_b pen_bb vdd 0 conditioning4
xcond4  rail pre pre_b pen_bb vdd 0 conditioning4
.ic v(vddp)=0
.ic v(xcond1.bl1)=0 v(xcond1.blb1)=0 v(xcond1.bl2)=0 v(xcond1.blb2)=0
.ic v(xcond1.bl3)=0 v(xcond1.blb3)=0 v(xcond1.bl4)=0 v(xcond1.blb4)=0
.ic v(xcond2.bl1)=0 v(xcond2.blb1)=0 v(xcond2.bl2)=0 v(xcond2.blb2)=0
.ic v(xcond2.bl3)=0 v(xcond2.blb3)=0 v(xcond2.bl4)=0 v(xcond2.blb4)=0
.ic v(xcond3.bl1)=0 v(xcond3.blb1)=0 v(xcond3.bl2)=0 v(xcond3.blb2)=0
.ic v(xcond3.bl3)=0 v(xcond3.blb3)=0 v(xcond3.bl4)=0 v(xcond3.blb4)=0
.ic v(xcond4.bl1)=0 v(xcond4.blb1)=0 v(xcond4.bl2)=0 v(xcond4.blb2)=0
.ic v(xcond4.bl3)=0 v(xcond4.blb3)=0 v(xcond4.bl4)=0 v(xcond4.blb4)=0

* ============================================================================
* Analysis
* ============================================================================

.tran 0.1n 60n 0 0.1n
.save v(slp) v(boost) v(vddp) v(rail) v(vdd)

* VDDP to 95 % of VDD, and RAIL back within 20 mV of its level at the end,
* from below or above. A failed measure keeps its old value, so each starts
* at -1 and is tested.
.control
run
let half = 0.5 * v(vdd)[0]
let ready = 0.95 * v(vdd)[0]
let slp_fall = -1
let vddp_ready = -1
let boost_rise = -1
let rail_v = -1
meas tran slp_fall when v(slp)=$&half fall=1
meas tran vddp_ready when v(vddp)=$&ready rise=1
meas tran boost_rise when v(boost)=$&half rise=1
meas tran rail_v find v(rail) at=60n
if slp_fall < 0 | vddp_ready < 0 | boost_rise < 0 | rail_v < 0
  echo "wake measures failed"
  quit 1
end
let t_vddp_ns = 1e9 * (vddp_ready - slp_fall)

let below = rail_v - 0.02
let above = rail_v + 0.02
let up = 0
let down = 0
meas tran lowest min v(rail) from=2n to=60n
meas tran highest max v(rail) from=2n to=60n
if lowest < below
  meas tran up when v(rail)=$&below rise=last
end
if highest > above
  meas tran down when v(rail)=$&above fall=last
end
let recovered = up
if down > up
  let recovered = down
end
let t_rail_ns = 1e9 * (recovered - boost_rise)
if t_rail_ns <= 0
  echo "rail recovery failed"
  quit 1
end
print t_vddp_ns t_rail_ns rail_v
.endc
