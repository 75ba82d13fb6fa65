* wake.sp  wake-up time and retention of cbsram16x16

* ============================================================================
* Circuit and stimulus
* ============================================================================

.include include/macro.spice
.include ../build/stimulus/wake.spice

* The clock stops in sleep, and the last wake-up follows 1 us of it. Only
* leakage holds VDDP, RAIL and the floating lines in sleep, so their
* equilibrium is ill-conditioned and the operating point found it only by
* source stepping at ss_cold. The first wake-up starts instead with all of
* them at 0 V, the deepest sleep state, which needs the most charge by E1.
.ic v(xmem.vddp)=0 v(xmem.rail)=0
.ic v(xmem.xcol0.bl)=0 v(xmem.xcol0.blb)=0 v(xmem.xcol1.bl)=0 v(xmem.xcol1.blb)=0
.ic v(xmem.xcol2.bl)=0 v(xmem.xcol2.blb)=0 v(xmem.xcol3.bl)=0 v(xmem.xcol3.blb)=0
.ic v(xmem.xcol4.bl)=0 v(xmem.xcol4.blb)=0 v(xmem.xcol5.bl)=0 v(xmem.xcol5.blb)=0
.ic v(xmem.xcol6.bl)=0 v(xmem.xcol6.blb)=0 v(xmem.xcol7.bl)=0 v(xmem.xcol7.blb)=0
.ic v(xmem.xcol8.bl)=0 v(xmem.xcol8.blb)=0 v(xmem.xcol9.bl)=0 v(xmem.xcol9.blb)=0
.ic v(xmem.xcol10.bl)=0 v(xmem.xcol10.blb)=0 v(xmem.xcol11.bl)=0 v(xmem.xcol11.blb)=0
.ic v(xmem.xcol12.bl)=0 v(xmem.xcol12.blb)=0 v(xmem.xcol13.bl)=0 v(xmem.xcol13.blb)=0
.ic v(xmem.xcol14.bl)=0 v(xmem.xcol14.blb)=0 v(xmem.xcol15.bl)=0 v(xmem.xcol15.blb)=0

* ============================================================================
* Analysis
* ============================================================================

* The step is capped at 0.1 ns, although the sleep needs no such step and a
* run without the cap takes about half the time (fs_hot, 418 s against 900 s
* at the default tolerance). Without the cap, or with it at 0.5 ns, the run
* stopped with a time step too small at tt and fs_hot, 1.7 and 2.3 ns after
* the read at 115 ns, where the sense chain fires. At 0.2 ns it stopped there
* at tt, and without the cap sf_cold stopped likewise at 1267 ns. The node
* that ngspice names is only the first unconverged one in its order, which
* is the host reference's. With 34 macro nodes put ahead of it, the stop at
* tt came at the same time and named the first of them. At the default
* tolerance the run without the cap stopped at sf_cold (22 ns), the capped
* run stopped at tt (1237 ns), and at fs_hot the run without the cap gave a
* keep_droop_mv 21 % higher than the capped one.
* A relative tolerance of 2e-3 took a fifth off the first 200 ns of the
* march. Here it kept every bit at all five corners and moved wake_ns by
* 0.06 ns at most; the march stopped with it, so it is this deck's alone.
.options reltol=2e-3
.tran 2n 1330n 0 0.1n
.save v(clk) v(sleep) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+     v(ready) v(xmem.rail) v(xmem.vddp) v(ibias) i(vibias) i(vdd)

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
* The pin in sleep is read 0.8 ns before each release, while CLK is still high.
.meas tran ibias_sleep_eq_v   find v(ibias)   at={wake_eq_release+4.5n}
.meas tran ibias_sleep_long_v find v(ibias)   at={wake_long_release+4.5n}
.meas tran ibias_peak_ua   max par('1e6*i(vibias)') from={wake_long_sample+5n} to={wake_long_accept}
.meas tran ibias_awake_ua  avg par('1e6*i(vibias)') from={wake_long_accept} to={stimulus_end}

* ============================================================================
* Sampling edge of each release
* ============================================================================

* Each release comes at the hold limit after the falling edge before E0, so
* READY must rise after E0, not after that edge. The figures are READY's rise
* less E0, and a READY that never rises leaves them failed.
.meas tran ready_eq_rise      when v(ready)='vdd/2' rise=1 td={wake_eq_release}
.meas tran ready_short_rise   when v(ready)='vdd/2' rise=1 td={wake_short_release}
.meas tran ready_long_rise    when v(ready)='vdd/2' rise=1 td={wake_long_release}
.meas tran ready_eq_ns        param='1e9*(ready_eq_rise-wake_eq_sample-5n)'
.meas tran ready_short_ns     param='1e9*(ready_short_rise-wake_short_sample-5n)'
.meas tran ready_long_ns      param='1e9*(ready_long_rise-wake_long_sample-5n)'
.meas tran ready_after_e0_ns  param='min(min(ready_eq_ns,ready_short_ns),ready_long_ns)'
.end
