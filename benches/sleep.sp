* sleep.sp  sleep current of cbsram16x16 at the sleep equilibrium

* ============================================================================
* Circuit and stimulus
* ============================================================================

.include include/macro.spice
.include ../build/stimulus/sleep.spice

* The operating point holds SLEEP high, so VDDP, RAIL and the floating lines
* start at their sleep equilibrium. The current is read from the transient,
* once the latches have settled, in two windows that must agree.

* ============================================================================
* Analysis
* ============================================================================

.tran 1n 400n
.save v(dout0) v(dout1) v(dout14) v(dout15) v(xmem.vddp) v(xmem.rail) v(ibias)
+     v(xmem.xcol0.bl) v(xmem.xcol0.blb) i(vdd) i(vibias) i(vload)

* ============================================================================
* Current into VDD and IBIAS
* ============================================================================

.meas tran i_early_na   avg par('1e9*(i(vibias)-i(vdd))') from=100n to=250n
.meas tran i_sleep_na   avg par('1e9*(i(vibias)-i(vdd))') from=250n to=400n
.meas tran drift_pct    param='100*abs(i_sleep_na-i_early_na)/i_sleep_na'
.meas tran i_load_na    avg par('-1e9*i(vload)')          from=250n to=400n
.meas tran i_ibias_na   avg par('1e9*i(vibias)')          from=250n to=400n
.meas tran vddp_v       find v(xmem.vddp)      at=400n
.meas tran rail_v       find v(xmem.rail)      at=400n
.meas tran ibias_v      find v(ibias)          at=400n
.meas tran dout0_v      find v(dout0)          at=400n
.meas tran dout1_v      find v(dout1)          at=400n
.meas tran bl_v         find v(xmem.xcol0.bl)  at=400n
.meas tran blb_v        find v(xmem.xcol0.blb) at=400n
.end
