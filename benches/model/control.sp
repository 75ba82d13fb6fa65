* control.sp  clock to wordline and sense enable of the periphery
* ============================================================================
* control.sp  clock to wordline and sense enable of the periphery
* ============================================================================

.include ../../build/logic/cb_logic.spice
.include ../../build/logic/cb_inreg.spice
.include ../../spice/cb_decoder.spice

* ============================================================================
* Supplies and inputs
* ============================================================================

* The macro's own blocks draw from vdd alone, so its charge per read is the
* periphery's share of the read current. SLEEP falls at 4 ns, word 0 is read
* at the 15 ns edge and word 15 at the 25 ns edge, as in the access bench.
vdd     vdd      0  {vdd}
vbench  vbench   0  {vdd}
vclk_s  clk_s    0  pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
vslp_s  sleep_s  0  pwl(0 {vdd} 3.975n {vdd} 4.025n 0)
vce_s   ce_s     0  pwl(0 0 5.275n 0 5.325n {vdd} 25.275n {vdd} 25.325n 0)
vadr_s  adr_s    0  pwl(0 0 15.275n 0 15.325n {vdd})
vlow_s  low_s    0  0
xbclk   clk      clk_s    vbench 0 sg13g2_buf_4
xbslp   sleep    sleep_s  vbench 0 sg13g2_buf_1
xbce    ce       ce_s     vbench 0 sg13g2_buf_1
xbwe    we       low_s    vbench 0 sg13g2_buf_1
xbadr   adr      adr_s    vbench 0 sg13g2_buf_1
xbdin   din      low_s    vbench 0 sg13g2_buf_1

* ============================================================================
* Periphery as in the macro
* ============================================================================

* Clock buffers as in the top level: buf_1 for the sequencer alone, buf_4
* on VDDP for the input register's flops
xdclk   clock      clk  vdd  0 sg13g2_buf_1
xdclkr  clock_reg  clk  vddp 0 sg13g2_buf_4
xlogic  clock ce we sleep dwl pre_l pre_b_l pen_b_l wle sae_en wen_l boost slp_l ready clear load
+       vdd 0 cb_logic
xinreg  clock_reg clear load adr adr adr adr
+       din din din din din din din din din din din din din din din din
+       aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+       vddp 0 cb_inreg
xdpre   pre    pre_l    vddp 0 sg13g2_buf_4
xdpreb  pre_b  pre_b_l  vdd  0 sg13g2_buf_2
xdpenb  pen_b  pen_b_l  vdd  0 sg13g2_buf_2
xdslp   slp    slp_l    vdd  0 sg13g2_buf_4
xdwen   wen    wen_l    vddp 0 sg13g2_buf_4
xheader vdd vddp slp cb_header
xchain  wle sae_en sae vddp 0 cb_sachain
xdec    aq0 aq1 aq2 aq3 wle slp
+       wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+       dwl vddp vdd 0 cb_decoder

* ============================================================================
* Loads of the sixteen columns
* ============================================================================

* The two wordlines read carry 32 access gates each, and SAE sixteen
* amplifiers in four groups of four, with lines 100 mV apart. The other
* control lines carry the gate width of sixteen columns (PRE 2.4, PRE_b 1.8,
* PEN_b 1.0 and WEN 1.2 um a column) at about 1.5 fF a micron, and 8 fF of
* wire each.
.subckt amplifiers4 SAE BL BLB VDDP VSS
xa1  BL BLB SAE q1 qb1 VDDP VSS cb_sense
xa2  BL BLB SAE q2 qb2 VDDP VSS cb_sense
xa3  BL BLB SAE q3 qb3 VDDP VSS cb_sense
xa4  BL BLB SAE q4 qb4 VDDP VSS cb_sense
.ends amplifiers4

vbl     bl   0  {vdd}
vblb    blb  0  {vdd-0.1}
xamp1   sae bl blb vddp 0 amplifiers4
xamp2   sae bl blb vddp 0 amplifiers4
xamp3   sae bl blb vddp 0 amplifiers4
xamp4   sae bl blb vddp 0 amplifiers4
xgate0  wl0  0 0 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=32
xgate15 wl15 0 0 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=32
xwsae   sae    0 cparasitic c=8f
xwpre   pre    0 cparasitic c=66f
xwpreb  pre_b  0 cparasitic c=51f
xwpenb  pen_b  0 cparasitic c=32f
xwwen   wen    0 cparasitic c=37f
xwslp   slp    0 cparasitic c=16f

* The two clock nets carry the top level's 10 fF each. Without them the
* split clock stopped this run at sf_cold with a time step too small at
* the bench's clock buffer.
xwclock clock     0 cparasitic c=10f
xwclkr  clock_reg 0 cparasitic c=10f

* ============================================================================
* Analysis
* ============================================================================

.ic v(vddp)=0
.tran 0.1n 36n 0 0.1n
.save v(clk) v(wle) v(wl15) v(sae) v(dwl) v(pre_b) i(vdd)

* Edges of the read of word 15
.meas tran clk_rise    when v(clk)='vdd/2'  rise=1 td=24n
.meas tran clk_fall    when v(clk)='vdd/2'  fall=1 td=29n
.meas tran wle_rise    when v(wle)='vdd/2'  rise=1 td=24n
.meas tran wle_fall    when v(wle)='vdd/2'  fall=1 td=24n
.meas tran wl_rise     when v(wl15)='vdd/2' rise=1 td=24n
.meas tran wl_fall     when v(wl15)='vdd/2' fall=1 td=24n
.meas tran sae_rise    when v(sae)='vdd/2'  rise=1 td=24n
.meas tran t_clk_wle_ns      param='1e9*(wle_rise-clk_rise)'
.meas tran t_clk_wle_fall_ns param='1e9*(wle_fall-clk_fall)'
.meas tran t_wle_wl_ns       param='1e9*(wl_rise-wle_rise)'
.meas tran t_wle_wl_fall_ns  param='1e9*(wl_fall-wle_fall)'
.meas tran t_chain_ns        param='1e9*(sae_rise-wle_rise)'

* Charge of the periphery over the read cycle, clock edge to clock edge
.meas tran q_control_pc integ par('-1e12*i(vdd)') from=24.9n to=34.9n
