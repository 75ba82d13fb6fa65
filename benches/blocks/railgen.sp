* railgen.sp  rail generator level, load, boost and sleep hold
* ============================================================================

.include ../include/host.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
.param slow = 0.04n
Vdd     vdd     0       {vdd}
Vddp    vddp    0       pwl(0 {vdd} 600n {vdd} 700n 0 1600n 0 1602n {vdd})

* ----------------------------------------------------------------------------
* Controls through standard cells
* ----------------------------------------------------------------------------
Vslp    slp_in  0       pwl(0 0 600n 0 {600n+slow} {vdd} 1600n {vdd} {1600n+slow} 0)
Vboost  bst_in  0       pwl(0 0 400n 0 {400n+slow} {vdd} 420n {vdd} {420n+slow} 0
+                           1600n 0 {1600n+slow} {vdd} 1605n {vdd} {1605n+slow} 0)
Xbslp   slp     slp_in  vdd 0 sg13g2_buf_1
Xbbst   boost   bst_in  vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Rail generator, host reference and returned line charge
* ----------------------------------------------------------------------------
Xhost   ibias   slp     vdd 0 host_ibias
Xrail   rail ibias slp boost vddp vdd 0 cb_railgen
* 16 columns at 100 MHz return at most about 10 uA on average
Iret    0       rail    pwl(0 0 200n 0 201n 10u 380n 10u 381n 0)

.ic v(rail)=0
.save v(rail) v(ibias) v(vddp) i(vddp) v(vdd)
.tran 50p 1700n

.control
run
meas tran rail_level   find v(rail) at=190n
meas tran ivddp        avg i(vddp) from=150n to=190n
meas tran rail_load    find v(rail) at=375n
meas tran rail_boost   min v(rail) from=400n to=425n
meas tran rail_sleep0  find v(rail) at=700n
meas tran rail_sleep1  find v(rail) at=1600n
meas tran ibias_sleep  find v(ibias) at=1590n
meas tran rail_wake    find v(rail) at=1610n
meas tran rail_settle  find v(rail) at=1690n
let ratio     = rail_level / v(vdd)[0]
let diode_ua  = -1e6 * ivddp
let load_mv   = 1000 * (rail_load - rail_level)
let boost_mv  = 1000 * (rail_boost - rail_level)
let droop_mv  = 1000 * (rail_sleep1 - rail_sleep0)
let wake_mv   = 1000 * (rail_wake - rail_settle)
echo "rail_v = $&rail_level"
echo "rail_ratio = $&ratio"
echo "diode_ua = $&diode_ua"
echo "load_shift_mv = $&load_mv"
echo "boost_shift_mv = $&boost_mv"
echo "sleep_droop_mv = $&droop_mv"
echo "ibias_sleep_v = $&ibias_sleep"
echo "wake_error_mv = $&wake_mv"
.endc

.end
