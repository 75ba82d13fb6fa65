* power.sp  supply current of cbsram16x16 under continuous reads

* ============================================================================
* Circuit and stimulus
* ============================================================================

.include include/macro.spice
.include ../build/stimulus/power.spice

* The run starts from the initial conditions rather than an operating point,
* which costs the 3000 devices minutes to find; RAIL starts near its level.
.ic v(xmem.rail)={0.62*vdd}

* ============================================================================
* Analysis
* ============================================================================

* The step is capped at 0.1 ns. A longer step could leap over the firing
* of the sense chain and leave a state that no shorter step continued.
.tran 0.2n 190n 0 0.1n uic
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+     v(xmem.boost) v(xmem.rail) i(vdd) i(vibias)

* ============================================================================
* Current over sixteen read cycles, sequencer and reference included
* ============================================================================

.meas tran i_vdd_ua       avg par('1e6*(i(vibias)-i(vdd))') from={reads_start} to={reads_end}
.meas tran boost_active_v max v(xmem.boost) from={reads_start} to={reads_end}
.meas tran rail_min_v     min v(xmem.rail)  from={reads_start} to={reads_end}
.meas tran rail_max_v     max v(xmem.rail)  from={reads_start} to={reads_end}
.end
