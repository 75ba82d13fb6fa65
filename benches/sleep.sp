* sleep.sp  sleep current of cbsram16x16 at the sleep equilibrium

* ============================================================================
* Circuit and stimulus
* ============================================================================

.include include/macro.spice
.include ../build/stimulus/sleep.spice

* Second host reference, on after the sleep window
vhost_on  host_on_b  0  pwl(0 {vdd} 449.95n {vdd} 450.05n 0)
xhost_on  ibias_host host_on_b vbench 0 host_ibias

* The operating point holds SLEEP high, so VDDP, RAIL and the floating lines
* start at their sleep equilibrium. The current is read from the transient,
* once the latches have settled, in two windows whose drift is printed. A second
* host reference turns on at 450 ns and is read from 500 ns, to show what a
* host that leaves IBIAS on in sleep costs; it is not the row's figure.

* ============================================================================
* Analysis
* ============================================================================

.tran 1n 600n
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
.meas tran i_ibias_on_na avg par('1e9*(i(vibias)-i(vdd))') from=500n to=600n
.meas tran vddp_v       find v(xmem.vddp)      at=400n
.meas tran rail_v       find v(xmem.rail)      at=400n
.meas tran ibias_v      find v(ibias)          at=400n
.meas tran dout0_v      find v(dout0)          at=400n
.meas tran dout1_v      find v(dout1)          at=400n
.meas tran bl_v         find v(xmem.xcol0.bl)  at=400n
.meas tran blb_v        find v(xmem.xcol0.blb) at=400n
.end
