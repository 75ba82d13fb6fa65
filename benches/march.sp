* march.sp  checkerboard, inverse and march elements on cbsram16x16

* ============================================================================
* Circuit and stimulus
* ============================================================================

.include include/macro.spice
.include ../build/stimulus/march.spice

* Every word is written before it is read; the cells start at 0 by .ic only
* to have a defined state. The run starts from the initial conditions rather
* than an operating point, which costs the 3000 devices minutes to find; RAIL
* starts near its level.
.ic v(xmem.rail)={0.62*vdd}

* ============================================================================
* Analysis
* ============================================================================

* The step is capped at 0.1 ns. A longer step could leap over the firing
* of the sense chain and leave a state that no shorter step continued.
.tran 0.2n 1630n 0 0.1n uic
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+     v(xmem.rail)

.meas tran rail_min_v min v(xmem.rail) from=20n to=1630n
.meas tran rail_max_v max v(xmem.rail) from=20n to=1630n
.end
