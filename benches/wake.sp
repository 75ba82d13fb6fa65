* wake.sp  wake-up time and retention of cbsram16x16

* ============================================================================
* Circuit and stimulus
* ============================================================================

.include include/macro.spice
.include ../build/stimulus/wake.spice

* The clock stops in sleep. The first wake-up starts from the sleep
* equilibrium of the operating point, the last one follows 1 us of sleep.

* ============================================================================
* Analysis
* ============================================================================

* The step is capped at 0.1 ns. A longer step could leap over the firing
* of the sense chain and leave a state that no shorter step continued.
.tran 2n 1330n 0 0.1n
.save v(clk) v(sleep) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+     v(xmem.rail) v(xmem.vddp) v(ibias) i(vibias) i(vdd)

* ============================================================================
* Rail and reference at each wake-up
* ============================================================================

* E0 is the falling edge that samples the release, E1 the rising edge that
* accepts the first access.
.meas tran rail_eq_e0_v    find v(xmem.rail) at={wake_eq_sample+5n}
.meas tran rail_eq_e1_v    find v(xmem.rail) at={wake_eq_accept}
.meas tran rail_long_e0_v  find v(xmem.rail) at={wake_long_sample+5n}
.meas tran rail_long_e1_v  find v(xmem.rail) at={wake_long_accept}
.meas tran vddp_long_e1_v  find v(xmem.vddp) at={wake_long_accept}
.meas tran ibias_sleep_v   find v(ibias)     at={wake_long_sample}
.meas tran ibias_peak_ua   max par('1e6*i(vibias)') from={wake_long_sample+5n} to={wake_long_accept}
.end
