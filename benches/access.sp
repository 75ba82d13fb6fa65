* access.sp  read access of cbsram16x16, word 0 then word 15

* ============================================================================
* Circuit and stimulus
* ============================================================================

.include include/macro.spice
.include ../build/stimulus/access.spice

* Word 15 holds 0x5555 and every other word 0xAAAA, so the second read turns
* every line over against fifteen cells of opposite data. The run starts from
* the initial conditions rather than an operating point, which costs the 3000
* devices minutes to find; RAIL starts near its level.
.ic v(xmem.rail)={0.62*vdd}

* ============================================================================
* Analysis
* ============================================================================

* The step is capped at 0.1 ns. A longer step could leap over the firing
* of the sense chain and leave a state that no shorter step continued.
.tran 0.2n 36n 0 0.1n uic
.save v(clk) v(sleep) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+     v(xmem.wl15) v(xmem.sae) v(xmem.pre_b) v(xmem.rail) v(xmem.xcol0.bl) v(xmem.xcol0.blb)

* ============================================================================
* Diagnostics of the second read, column 0
* ============================================================================

* Line levels at precharge release, and the split when the wordline and the
* amplifier enable rise (positive when it favours the data, a 1 on BL).
.meas tran release_bl_v  find v(xmem.xcol0.bl)  when v(xmem.pre_b)='vdd/2' rise=1 td=24n
.meas tran release_blb_v find v(xmem.xcol0.blb) when v(xmem.pre_b)='vdd/2' rise=1 td=24n
.meas tran split_wl_mv   find par('1000*(v(xmem.xcol0.bl)-v(xmem.xcol0.blb))') when v(xmem.wl15)='vdd/2' rise=1 td=24n
.meas tran split_sae_mv  find par('1000*(v(xmem.xcol0.bl)-v(xmem.xcol0.blb))') when v(xmem.sae)='vdd/2' rise=1 td=24n
.meas tran rail_v        find v(xmem.rail) at=24.9n

* Hold of precharge after the second read: the wordline must be low before
* PRE_b falls, and the dummy wordline sets the margin.
.meas tran t_wordline_off  when v(xmem.wl15)='vdd/2'  fall=1 td=24n
.meas tran t_precharge_on  when v(xmem.pre_b)='vdd/2' fall=1 td=24n
.meas tran precharge_margin_ns param='1e9*(t_precharge_on-t_wordline_off)'
.end
