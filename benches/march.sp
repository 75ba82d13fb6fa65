* march.sp  checkerboard, inverse and march elements on cbsram16x16

* ============================================================================
* Circuit and stimulus
* ============================================================================

.include include/macro.spice
.include ../build/stimulus/march.spice

* Every word is written before it is read, so no data is set by .ic.

* ============================================================================
* Analysis
* ============================================================================

.tran 50p 1950n
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+     v(xmem.rail)

.meas tran rail_min_v min v(xmem.rail) from=20n to=1950n
.meas tran rail_max_v max v(xmem.rail) from=20n to=1950n
.end
