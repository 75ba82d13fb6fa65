* words.sp  four words written and read back on cbsram16x16

* ============================================================================
* Circuit and stimulus
* ============================================================================

.include include/macro.spice
.include ../build/stimulus/words.spice

* As in the march, the run starts from the initial conditions, with RAIL near
* its level and every cell at 0 until it is written.
.ic v(xmem.rail)={0.62*vdd}

* ============================================================================
* Analysis
* ============================================================================

.tran 0.2n 105n 0 0.1n uic
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+     v(xmem.rail) i(vdd)

.meas tran rail_min_v min v(xmem.rail) from=20n to=105n
.meas tran rail_max_v max v(xmem.rail) from=20n to=105n
.meas tran i_vdd_ua   avg par('-1e6*i(vdd)') from=55n to=95n
.end
