* header.sp  wake, access droop and sleep leakage of cb_header
* ============================================================================
* header.sp  wake, access droop and sleep leakage of cb_header
* ============================================================================

* ----------------------------------------------------------------------------
* Macro and its periphery on VDDP
* ----------------------------------------------------------------------------
* The header is loaded by everything that the top level puts on VDDP: the
* rail generator, sense chain, decoder, input register, PRE and WEN drivers
* and the sixteen columns' amplifiers and write drivers, driven by the
* sequencer through a wake-up, a write and two reads.
.include ../include/macro.spice

* The schematic column has no line wiring, so each line gets that of the
* drawn column, 8.5 fF on BL and 9.0 fF on BLB.
Xwbl0   xmem.xcol0.bl   0  cparasitic  c=8.5f
Xwblb0  xmem.xcol0.blb  0  cparasitic  c=9.0f
Xwbl1   xmem.xcol1.bl   0  cparasitic  c=8.5f
Xwblb1  xmem.xcol1.blb  0  cparasitic  c=9.0f
Xwbl2   xmem.xcol2.bl   0  cparasitic  c=8.5f
Xwblb2  xmem.xcol2.blb  0  cparasitic  c=9.0f
Xwbl3   xmem.xcol3.bl   0  cparasitic  c=8.5f
Xwblb3  xmem.xcol3.blb  0  cparasitic  c=9.0f
Xwbl4   xmem.xcol4.bl   0  cparasitic  c=8.5f
Xwblb4  xmem.xcol4.blb  0  cparasitic  c=9.0f
Xwbl5   xmem.xcol5.bl   0  cparasitic  c=8.5f
Xwblb5  xmem.xcol5.blb  0  cparasitic  c=9.0f
Xwbl6   xmem.xcol6.bl   0  cparasitic  c=8.5f
Xwblb6  xmem.xcol6.blb  0  cparasitic  c=9.0f
Xwbl7   xmem.xcol7.bl   0  cparasitic  c=8.5f
Xwblb7  xmem.xcol7.blb  0  cparasitic  c=9.0f
Xwbl8   xmem.xcol8.bl   0  cparasitic  c=8.5f
Xwblb8  xmem.xcol8.blb  0  cparasitic  c=9.0f
Xwbl9   xmem.xcol9.bl   0  cparasitic  c=8.5f
Xwblb9  xmem.xcol9.blb  0  cparasitic  c=9.0f
Xwbl10  xmem.xcol10.bl  0  cparasitic  c=8.5f
Xwblb10 xmem.xcol10.blb 0  cparasitic  c=9.0f
Xwbl11  xmem.xcol11.bl  0  cparasitic  c=8.5f
Xwblb11 xmem.xcol11.blb 0  cparasitic  c=9.0f
Xwbl12  xmem.xcol12.bl  0  cparasitic  c=8.5f
Xwblb12 xmem.xcol12.blb 0  cparasitic  c=9.0f
Xwbl13  xmem.xcol13.bl  0  cparasitic  c=8.5f
Xwblb13 xmem.xcol13.blb 0  cparasitic  c=9.0f
Xwbl14  xmem.xcol14.bl  0  cparasitic  c=8.5f
Xwblb14 xmem.xcol14.blb 0  cparasitic  c=9.0f
Xwbl15  xmem.xcol15.bl  0  cparasitic  c=8.5f
Xwblb15 xmem.xcol15.blb 0  cparasitic  c=9.0f

* ----------------------------------------------------------------------------
* Pins through standard cells
* ----------------------------------------------------------------------------
* SLEEP is released at 4 ns and sampled at the falling edge at 10 ns. Word 5
* is written with 0x5555 at 15 ns and read at 25 ns; word 10 is read at 35 ns.
Vclk    clk_src   0  pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
Vsleep  sleep_src 0  pwl(0 {vdd} 3.975n {vdd} 4.025n 0)
Vce     ce_src    0  pwl(0 0 5.275n 0 5.325n {vdd} 35.275n {vdd} 35.325n 0)
Vwe     we_src    0  pwl(0 0 5.275n 0 5.325n {vdd} 15.275n {vdd} 15.325n 0)
Vfive   a_five    0  pwl(0 0 5.275n 0 5.325n {vdd} 25.275n {vdd} 25.325n 0)
Vten    a_ten     0  pwl(0 0 25.275n 0 25.325n {vdd})
Veven   din_even  0  pwl(0 0 5.275n 0 5.325n {vdd})
Vodd    din_odd   0  0

Xbclk   clk       clk_src    vbench 0 sg13g2_buf_4
Xbsleep sleep     sleep_src  vbench 0 sg13g2_buf_1
Xbce    ce        ce_src     vbench 0 sg13g2_buf_1
Xbwe    we        we_src     vbench 0 sg13g2_buf_1
Xba0    a0        a_five     vbench 0 sg13g2_buf_1
Xba1    a1        a_ten      vbench 0 sg13g2_buf_1
Xba2    a2        a_five     vbench 0 sg13g2_buf_1
Xba3    a3        a_ten      vbench 0 sg13g2_buf_1
Xbd0    din0      din_even   vbench 0 sg13g2_buf_1
Xbd1    din1      din_odd    vbench 0 sg13g2_buf_1
Xbd2    din2      din_even   vbench 0 sg13g2_buf_1
Xbd3    din3      din_odd    vbench 0 sg13g2_buf_1
Xbd4    din4      din_even   vbench 0 sg13g2_buf_1
Xbd5    din5      din_odd    vbench 0 sg13g2_buf_1
Xbd6    din6      din_even   vbench 0 sg13g2_buf_1
Xbd7    din7      din_odd    vbench 0 sg13g2_buf_1
Xbd8    din8      din_even   vbench 0 sg13g2_buf_1
Xbd9    din9      din_odd    vbench 0 sg13g2_buf_1
Xbd10   din10     din_even   vbench 0 sg13g2_buf_1
Xbd11   din11     din_odd    vbench 0 sg13g2_buf_1
Xbd12   din12     din_even   vbench 0 sg13g2_buf_1
Xbd13   din13     din_odd    vbench 0 sg13g2_buf_1
Xbd14   din14     din_even   vbench 0 sg13g2_buf_1
Xbd15   din15     din_odd    vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Start in deep sleep
* ----------------------------------------------------------------------------
* Every word holds 0xAAAA and DOUT shows it, so each read turns every DOUT
* bit. VDDP, RAIL and the lines start at 0 V, the deepest sleep state, which
* needs the most charge at the wake-up.
.ic v(xmem.vddp)=0 v(xmem.rail)=0

* A switch holds VDDP at 0 V until 9 ns, before SLEEP is sampled. The run
* starts from initial conditions with SLP at 0 V, so the header is on until
* the sequencer has set SLP, and VDDP would otherwise wake from near VDD.
Shold   xmem.vddp 0  hold 0  deep_sleep
Vhold   hold      0  pwl(0 1 9n 1 9.05n 0)
.model  deep_sleep sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

.ic v(xmem.xcol0.xc0.q)=0 v(xmem.xcol0.xc0.qb)={vdd} v(xmem.xcol0.xc1.q)=0 v(xmem.xcol0.xc1.qb)={vdd} v(xmem.xcol0.xc2.q)=0 v(xmem.xcol0.xc2.qb)={vdd} v(xmem.xcol0.xc3.q)=0 v(xmem.xcol0.xc3.qb)={vdd}
.ic v(xmem.xcol0.xc4.q)=0 v(xmem.xcol0.xc4.qb)={vdd} v(xmem.xcol0.xc5.q)=0 v(xmem.xcol0.xc5.qb)={vdd} v(xmem.xcol0.xc6.q)=0 v(xmem.xcol0.xc6.qb)={vdd} v(xmem.xcol0.xc7.q)=0 v(xmem.xcol0.xc7.qb)={vdd}
.ic v(xmem.xcol0.xc8.q)=0 v(xmem.xcol0.xc8.qb)={vdd} v(xmem.xcol0.xc9.q)=0 v(xmem.xcol0.xc9.qb)={vdd} v(xmem.xcol0.xc10.q)=0 v(xmem.xcol0.xc10.qb)={vdd} v(xmem.xcol0.xc11.q)=0 v(xmem.xcol0.xc11.qb)={vdd}
.ic v(xmem.xcol0.xc12.q)=0 v(xmem.xcol0.xc12.qb)={vdd} v(xmem.xcol0.xc13.q)=0 v(xmem.xcol0.xc13.qb)={vdd} v(xmem.xcol0.xc14.q)=0 v(xmem.xcol0.xc14.qb)={vdd} v(xmem.xcol0.xc15.q)=0 v(xmem.xcol0.xc15.qb)={vdd}
.ic v(xmem.xcol1.xc0.q)={vdd} v(xmem.xcol1.xc0.qb)=0 v(xmem.xcol1.xc1.q)={vdd} v(xmem.xcol1.xc1.qb)=0 v(xmem.xcol1.xc2.q)={vdd} v(xmem.xcol1.xc2.qb)=0 v(xmem.xcol1.xc3.q)={vdd} v(xmem.xcol1.xc3.qb)=0
.ic v(xmem.xcol1.xc4.q)={vdd} v(xmem.xcol1.xc4.qb)=0 v(xmem.xcol1.xc5.q)={vdd} v(xmem.xcol1.xc5.qb)=0 v(xmem.xcol1.xc6.q)={vdd} v(xmem.xcol1.xc6.qb)=0 v(xmem.xcol1.xc7.q)={vdd} v(xmem.xcol1.xc7.qb)=0
.ic v(xmem.xcol1.xc8.q)={vdd} v(xmem.xcol1.xc8.qb)=0 v(xmem.xcol1.xc9.q)={vdd} v(xmem.xcol1.xc9.qb)=0 v(xmem.xcol1.xc10.q)={vdd} v(xmem.xcol1.xc10.qb)=0 v(xmem.xcol1.xc11.q)={vdd} v(xmem.xcol1.xc11.qb)=0
.ic v(xmem.xcol1.xc12.q)={vdd} v(xmem.xcol1.xc12.qb)=0 v(xmem.xcol1.xc13.q)={vdd} v(xmem.xcol1.xc13.qb)=0 v(xmem.xcol1.xc14.q)={vdd} v(xmem.xcol1.xc14.qb)=0 v(xmem.xcol1.xc15.q)={vdd} v(xmem.xcol1.xc15.qb)=0
.ic v(xmem.xcol2.xc0.q)=0 v(xmem.xcol2.xc0.qb)={vdd} v(xmem.xcol2.xc1.q)=0 v(xmem.xcol2.xc1.qb)={vdd} v(xmem.xcol2.xc2.q)=0 v(xmem.xcol2.xc2.qb)={vdd} v(xmem.xcol2.xc3.q)=0 v(xmem.xcol2.xc3.qb)={vdd}
.ic v(xmem.xcol2.xc4.q)=0 v(xmem.xcol2.xc4.qb)={vdd} v(xmem.xcol2.xc5.q)=0 v(xmem.xcol2.xc5.qb)={vdd} v(xmem.xcol2.xc6.q)=0 v(xmem.xcol2.xc6.qb)={vdd} v(xmem.xcol2.xc7.q)=0 v(xmem.xcol2.xc7.qb)={vdd}
.ic v(xmem.xcol2.xc8.q)=0 v(xmem.xcol2.xc8.qb)={vdd} v(xmem.xcol2.xc9.q)=0 v(xmem.xcol2.xc9.qb)={vdd} v(xmem.xcol2.xc10.q)=0 v(xmem.xcol2.xc10.qb)={vdd} v(xmem.xcol2.xc11.q)=0 v(xmem.xcol2.xc11.qb)={vdd}
.ic v(xmem.xcol2.xc12.q)=0 v(xmem.xcol2.xc12.qb)={vdd} v(xmem.xcol2.xc13.q)=0 v(xmem.xcol2.xc13.qb)={vdd} v(xmem.xcol2.xc14.q)=0 v(xmem.xcol2.xc14.qb)={vdd} v(xmem.xcol2.xc15.q)=0 v(xmem.xcol2.xc15.qb)={vdd}
.ic v(xmem.xcol3.xc0.q)={vdd} v(xmem.xcol3.xc0.qb)=0 v(xmem.xcol3.xc1.q)={vdd} v(xmem.xcol3.xc1.qb)=0 v(xmem.xcol3.xc2.q)={vdd} v(xmem.xcol3.xc2.qb)=0 v(xmem.xcol3.xc3.q)={vdd} v(xmem.xcol3.xc3.qb)=0
.ic v(xmem.xcol3.xc4.q)={vdd} v(xmem.xcol3.xc4.qb)=0 v(xmem.xcol3.xc5.q)={vdd} v(xmem.xcol3.xc5.qb)=0 v(xmem.xcol3.xc6.q)={vdd} v(xmem.xcol3.xc6.qb)=0 v(xmem.xcol3.xc7.q)={vdd} v(xmem.xcol3.xc7.qb)=0
.ic v(xmem.xcol3.xc8.q)={vdd} v(xmem.xcol3.xc8.qb)=0 v(xmem.xcol3.xc9.q)={vdd} v(xmem.xcol3.xc9.qb)=0 v(xmem.xcol3.xc10.q)={vdd} v(xmem.xcol3.xc10.qb)=0 v(xmem.xcol3.xc11.q)={vdd} v(xmem.xcol3.xc11.qb)=0
.ic v(xmem.xcol3.xc12.q)={vdd} v(xmem.xcol3.xc12.qb)=0 v(xmem.xcol3.xc13.q)={vdd} v(xmem.xcol3.xc13.qb)=0 v(xmem.xcol3.xc14.q)={vdd} v(xmem.xcol3.xc14.qb)=0 v(xmem.xcol3.xc15.q)={vdd} v(xmem.xcol3.xc15.qb)=0
.ic v(xmem.xcol4.xc0.q)=0 v(xmem.xcol4.xc0.qb)={vdd} v(xmem.xcol4.xc1.q)=0 v(xmem.xcol4.xc1.qb)={vdd} v(xmem.xcol4.xc2.q)=0 v(xmem.xcol4.xc2.qb)={vdd} v(xmem.xcol4.xc3.q)=0 v(xmem.xcol4.xc3.qb)={vdd}
.ic v(xmem.xcol4.xc4.q)=0 v(xmem.xcol4.xc4.qb)={vdd} v(xmem.xcol4.xc5.q)=0 v(xmem.xcol4.xc5.qb)={vdd} v(xmem.xcol4.xc6.q)=0 v(xmem.xcol4.xc6.qb)={vdd} v(xmem.xcol4.xc7.q)=0 v(xmem.xcol4.xc7.qb)={vdd}
.ic v(xmem.xcol4.xc8.q)=0 v(xmem.xcol4.xc8.qb)={vdd} v(xmem.xcol4.xc9.q)=0 v(xmem.xcol4.xc9.qb)={vdd} v(xmem.xcol4.xc10.q)=0 v(xmem.xcol4.xc10.qb)={vdd} v(xmem.xcol4.xc11.q)=0 v(xmem.xcol4.xc11.qb)={vdd}
.ic v(xmem.xcol4.xc12.q)=0 v(xmem.xcol4.xc12.qb)={vdd} v(xmem.xcol4.xc13.q)=0 v(xmem.xcol4.xc13.qb)={vdd} v(xmem.xcol4.xc14.q)=0 v(xmem.xcol4.xc14.qb)={vdd} v(xmem.xcol4.xc15.q)=0 v(xmem.xcol4.xc15.qb)={vdd}
.ic v(xmem.xcol5.xc0.q)={vdd} v(xmem.xcol5.xc0.qb)=0 v(xmem.xcol5.xc1.q)={vdd} v(xmem.xcol5.xc1.qb)=0 v(xmem.xcol5.xc2.q)={vdd} v(xmem.xcol5.xc2.qb)=0 v(xmem.xcol5.xc3.q)={vdd} v(xmem.xcol5.xc3.qb)=0
.ic v(xmem.xcol5.xc4.q)={vdd} v(xmem.xcol5.xc4.qb)=0 v(xmem.xcol5.xc5.q)={vdd} v(xmem.xcol5.xc5.qb)=0 v(xmem.xcol5.xc6.q)={vdd} v(xmem.xcol5.xc6.qb)=0 v(xmem.xcol5.xc7.q)={vdd} v(xmem.xcol5.xc7.qb)=0
.ic v(xmem.xcol5.xc8.q)={vdd} v(xmem.xcol5.xc8.qb)=0 v(xmem.xcol5.xc9.q)={vdd} v(xmem.xcol5.xc9.qb)=0 v(xmem.xcol5.xc10.q)={vdd} v(xmem.xcol5.xc10.qb)=0 v(xmem.xcol5.xc11.q)={vdd} v(xmem.xcol5.xc11.qb)=0
.ic v(xmem.xcol5.xc12.q)={vdd} v(xmem.xcol5.xc12.qb)=0 v(xmem.xcol5.xc13.q)={vdd} v(xmem.xcol5.xc13.qb)=0 v(xmem.xcol5.xc14.q)={vdd} v(xmem.xcol5.xc14.qb)=0 v(xmem.xcol5.xc15.q)={vdd} v(xmem.xcol5.xc15.qb)=0
.ic v(xmem.xcol6.xc0.q)=0 v(xmem.xcol6.xc0.qb)={vdd} v(xmem.xcol6.xc1.q)=0 v(xmem.xcol6.xc1.qb)={vdd} v(xmem.xcol6.xc2.q)=0 v(xmem.xcol6.xc2.qb)={vdd} v(xmem.xcol6.xc3.q)=0 v(xmem.xcol6.xc3.qb)={vdd}
.ic v(xmem.xcol6.xc4.q)=0 v(xmem.xcol6.xc4.qb)={vdd} v(xmem.xcol6.xc5.q)=0 v(xmem.xcol6.xc5.qb)={vdd} v(xmem.xcol6.xc6.q)=0 v(xmem.xcol6.xc6.qb)={vdd} v(xmem.xcol6.xc7.q)=0 v(xmem.xcol6.xc7.qb)={vdd}
.ic v(xmem.xcol6.xc8.q)=0 v(xmem.xcol6.xc8.qb)={vdd} v(xmem.xcol6.xc9.q)=0 v(xmem.xcol6.xc9.qb)={vdd} v(xmem.xcol6.xc10.q)=0 v(xmem.xcol6.xc10.qb)={vdd} v(xmem.xcol6.xc11.q)=0 v(xmem.xcol6.xc11.qb)={vdd}
.ic v(xmem.xcol6.xc12.q)=0 v(xmem.xcol6.xc12.qb)={vdd} v(xmem.xcol6.xc13.q)=0 v(xmem.xcol6.xc13.qb)={vdd} v(xmem.xcol6.xc14.q)=0 v(xmem.xcol6.xc14.qb)={vdd} v(xmem.xcol6.xc15.q)=0 v(xmem.xcol6.xc15.qb)={vdd}
.ic v(xmem.xcol7.xc0.q)={vdd} v(xmem.xcol7.xc0.qb)=0 v(xmem.xcol7.xc1.q)={vdd} v(xmem.xcol7.xc1.qb)=0 v(xmem.xcol7.xc2.q)={vdd} v(xmem.xcol7.xc2.qb)=0 v(xmem.xcol7.xc3.q)={vdd} v(xmem.xcol7.xc3.qb)=0
.ic v(xmem.xcol7.xc4.q)={vdd} v(xmem.xcol7.xc4.qb)=0 v(xmem.xcol7.xc5.q)={vdd} v(xmem.xcol7.xc5.qb)=0 v(xmem.xcol7.xc6.q)={vdd} v(xmem.xcol7.xc6.qb)=0 v(xmem.xcol7.xc7.q)={vdd} v(xmem.xcol7.xc7.qb)=0
.ic v(xmem.xcol7.xc8.q)={vdd} v(xmem.xcol7.xc8.qb)=0 v(xmem.xcol7.xc9.q)={vdd} v(xmem.xcol7.xc9.qb)=0 v(xmem.xcol7.xc10.q)={vdd} v(xmem.xcol7.xc10.qb)=0 v(xmem.xcol7.xc11.q)={vdd} v(xmem.xcol7.xc11.qb)=0
.ic v(xmem.xcol7.xc12.q)={vdd} v(xmem.xcol7.xc12.qb)=0 v(xmem.xcol7.xc13.q)={vdd} v(xmem.xcol7.xc13.qb)=0 v(xmem.xcol7.xc14.q)={vdd} v(xmem.xcol7.xc14.qb)=0 v(xmem.xcol7.xc15.q)={vdd} v(xmem.xcol7.xc15.qb)=0
.ic v(xmem.xcol8.xc0.q)=0 v(xmem.xcol8.xc0.qb)={vdd} v(xmem.xcol8.xc1.q)=0 v(xmem.xcol8.xc1.qb)={vdd} v(xmem.xcol8.xc2.q)=0 v(xmem.xcol8.xc2.qb)={vdd} v(xmem.xcol8.xc3.q)=0 v(xmem.xcol8.xc3.qb)={vdd}
.ic v(xmem.xcol8.xc4.q)=0 v(xmem.xcol8.xc4.qb)={vdd} v(xmem.xcol8.xc5.q)=0 v(xmem.xcol8.xc5.qb)={vdd} v(xmem.xcol8.xc6.q)=0 v(xmem.xcol8.xc6.qb)={vdd} v(xmem.xcol8.xc7.q)=0 v(xmem.xcol8.xc7.qb)={vdd}
.ic v(xmem.xcol8.xc8.q)=0 v(xmem.xcol8.xc8.qb)={vdd} v(xmem.xcol8.xc9.q)=0 v(xmem.xcol8.xc9.qb)={vdd} v(xmem.xcol8.xc10.q)=0 v(xmem.xcol8.xc10.qb)={vdd} v(xmem.xcol8.xc11.q)=0 v(xmem.xcol8.xc11.qb)={vdd}
.ic v(xmem.xcol8.xc12.q)=0 v(xmem.xcol8.xc12.qb)={vdd} v(xmem.xcol8.xc13.q)=0 v(xmem.xcol8.xc13.qb)={vdd} v(xmem.xcol8.xc14.q)=0 v(xmem.xcol8.xc14.qb)={vdd} v(xmem.xcol8.xc15.q)=0 v(xmem.xcol8.xc15.qb)={vdd}
.ic v(xmem.xcol9.xc0.q)={vdd} v(xmem.xcol9.xc0.qb)=0 v(xmem.xcol9.xc1.q)={vdd} v(xmem.xcol9.xc1.qb)=0 v(xmem.xcol9.xc2.q)={vdd} v(xmem.xcol9.xc2.qb)=0 v(xmem.xcol9.xc3.q)={vdd} v(xmem.xcol9.xc3.qb)=0
.ic v(xmem.xcol9.xc4.q)={vdd} v(xmem.xcol9.xc4.qb)=0 v(xmem.xcol9.xc5.q)={vdd} v(xmem.xcol9.xc5.qb)=0 v(xmem.xcol9.xc6.q)={vdd} v(xmem.xcol9.xc6.qb)=0 v(xmem.xcol9.xc7.q)={vdd} v(xmem.xcol9.xc7.qb)=0
.ic v(xmem.xcol9.xc8.q)={vdd} v(xmem.xcol9.xc8.qb)=0 v(xmem.xcol9.xc9.q)={vdd} v(xmem.xcol9.xc9.qb)=0 v(xmem.xcol9.xc10.q)={vdd} v(xmem.xcol9.xc10.qb)=0 v(xmem.xcol9.xc11.q)={vdd} v(xmem.xcol9.xc11.qb)=0
.ic v(xmem.xcol9.xc12.q)={vdd} v(xmem.xcol9.xc12.qb)=0 v(xmem.xcol9.xc13.q)={vdd} v(xmem.xcol9.xc13.qb)=0 v(xmem.xcol9.xc14.q)={vdd} v(xmem.xcol9.xc14.qb)=0 v(xmem.xcol9.xc15.q)={vdd} v(xmem.xcol9.xc15.qb)=0
.ic v(xmem.xcol10.xc0.q)=0 v(xmem.xcol10.xc0.qb)={vdd} v(xmem.xcol10.xc1.q)=0 v(xmem.xcol10.xc1.qb)={vdd} v(xmem.xcol10.xc2.q)=0 v(xmem.xcol10.xc2.qb)={vdd} v(xmem.xcol10.xc3.q)=0 v(xmem.xcol10.xc3.qb)={vdd}
.ic v(xmem.xcol10.xc4.q)=0 v(xmem.xcol10.xc4.qb)={vdd} v(xmem.xcol10.xc5.q)=0 v(xmem.xcol10.xc5.qb)={vdd} v(xmem.xcol10.xc6.q)=0 v(xmem.xcol10.xc6.qb)={vdd} v(xmem.xcol10.xc7.q)=0 v(xmem.xcol10.xc7.qb)={vdd}
.ic v(xmem.xcol10.xc8.q)=0 v(xmem.xcol10.xc8.qb)={vdd} v(xmem.xcol10.xc9.q)=0 v(xmem.xcol10.xc9.qb)={vdd} v(xmem.xcol10.xc10.q)=0 v(xmem.xcol10.xc10.qb)={vdd} v(xmem.xcol10.xc11.q)=0 v(xmem.xcol10.xc11.qb)={vdd}
.ic v(xmem.xcol10.xc12.q)=0 v(xmem.xcol10.xc12.qb)={vdd} v(xmem.xcol10.xc13.q)=0 v(xmem.xcol10.xc13.qb)={vdd} v(xmem.xcol10.xc14.q)=0 v(xmem.xcol10.xc14.qb)={vdd} v(xmem.xcol10.xc15.q)=0 v(xmem.xcol10.xc15.qb)={vdd}
.ic v(xmem.xcol11.xc0.q)={vdd} v(xmem.xcol11.xc0.qb)=0 v(xmem.xcol11.xc1.q)={vdd} v(xmem.xcol11.xc1.qb)=0 v(xmem.xcol11.xc2.q)={vdd} v(xmem.xcol11.xc2.qb)=0 v(xmem.xcol11.xc3.q)={vdd} v(xmem.xcol11.xc3.qb)=0
.ic v(xmem.xcol11.xc4.q)={vdd} v(xmem.xcol11.xc4.qb)=0 v(xmem.xcol11.xc5.q)={vdd} v(xmem.xcol11.xc5.qb)=0 v(xmem.xcol11.xc6.q)={vdd} v(xmem.xcol11.xc6.qb)=0 v(xmem.xcol11.xc7.q)={vdd} v(xmem.xcol11.xc7.qb)=0
.ic v(xmem.xcol11.xc8.q)={vdd} v(xmem.xcol11.xc8.qb)=0 v(xmem.xcol11.xc9.q)={vdd} v(xmem.xcol11.xc9.qb)=0 v(xmem.xcol11.xc10.q)={vdd} v(xmem.xcol11.xc10.qb)=0 v(xmem.xcol11.xc11.q)={vdd} v(xmem.xcol11.xc11.qb)=0
.ic v(xmem.xcol11.xc12.q)={vdd} v(xmem.xcol11.xc12.qb)=0 v(xmem.xcol11.xc13.q)={vdd} v(xmem.xcol11.xc13.qb)=0 v(xmem.xcol11.xc14.q)={vdd} v(xmem.xcol11.xc14.qb)=0 v(xmem.xcol11.xc15.q)={vdd} v(xmem.xcol11.xc15.qb)=0
.ic v(xmem.xcol12.xc0.q)=0 v(xmem.xcol12.xc0.qb)={vdd} v(xmem.xcol12.xc1.q)=0 v(xmem.xcol12.xc1.qb)={vdd} v(xmem.xcol12.xc2.q)=0 v(xmem.xcol12.xc2.qb)={vdd} v(xmem.xcol12.xc3.q)=0 v(xmem.xcol12.xc3.qb)={vdd}
.ic v(xmem.xcol12.xc4.q)=0 v(xmem.xcol12.xc4.qb)={vdd} v(xmem.xcol12.xc5.q)=0 v(xmem.xcol12.xc5.qb)={vdd} v(xmem.xcol12.xc6.q)=0 v(xmem.xcol12.xc6.qb)={vdd} v(xmem.xcol12.xc7.q)=0 v(xmem.xcol12.xc7.qb)={vdd}
.ic v(xmem.xcol12.xc8.q)=0 v(xmem.xcol12.xc8.qb)={vdd} v(xmem.xcol12.xc9.q)=0 v(xmem.xcol12.xc9.qb)={vdd} v(xmem.xcol12.xc10.q)=0 v(xmem.xcol12.xc10.qb)={vdd} v(xmem.xcol12.xc11.q)=0 v(xmem.xcol12.xc11.qb)={vdd}
.ic v(xmem.xcol12.xc12.q)=0 v(xmem.xcol12.xc12.qb)={vdd} v(xmem.xcol12.xc13.q)=0 v(xmem.xcol12.xc13.qb)={vdd} v(xmem.xcol12.xc14.q)=0 v(xmem.xcol12.xc14.qb)={vdd} v(xmem.xcol12.xc15.q)=0 v(xmem.xcol12.xc15.qb)={vdd}
.ic v(xmem.xcol13.xc0.q)={vdd} v(xmem.xcol13.xc0.qb)=0 v(xmem.xcol13.xc1.q)={vdd} v(xmem.xcol13.xc1.qb)=0 v(xmem.xcol13.xc2.q)={vdd} v(xmem.xcol13.xc2.qb)=0 v(xmem.xcol13.xc3.q)={vdd} v(xmem.xcol13.xc3.qb)=0
.ic v(xmem.xcol13.xc4.q)={vdd} v(xmem.xcol13.xc4.qb)=0 v(xmem.xcol13.xc5.q)={vdd} v(xmem.xcol13.xc5.qb)=0 v(xmem.xcol13.xc6.q)={vdd} v(xmem.xcol13.xc6.qb)=0 v(xmem.xcol13.xc7.q)={vdd} v(xmem.xcol13.xc7.qb)=0
.ic v(xmem.xcol13.xc8.q)={vdd} v(xmem.xcol13.xc8.qb)=0 v(xmem.xcol13.xc9.q)={vdd} v(xmem.xcol13.xc9.qb)=0 v(xmem.xcol13.xc10.q)={vdd} v(xmem.xcol13.xc10.qb)=0 v(xmem.xcol13.xc11.q)={vdd} v(xmem.xcol13.xc11.qb)=0
.ic v(xmem.xcol13.xc12.q)={vdd} v(xmem.xcol13.xc12.qb)=0 v(xmem.xcol13.xc13.q)={vdd} v(xmem.xcol13.xc13.qb)=0 v(xmem.xcol13.xc14.q)={vdd} v(xmem.xcol13.xc14.qb)=0 v(xmem.xcol13.xc15.q)={vdd} v(xmem.xcol13.xc15.qb)=0
.ic v(xmem.xcol14.xc0.q)=0 v(xmem.xcol14.xc0.qb)={vdd} v(xmem.xcol14.xc1.q)=0 v(xmem.xcol14.xc1.qb)={vdd} v(xmem.xcol14.xc2.q)=0 v(xmem.xcol14.xc2.qb)={vdd} v(xmem.xcol14.xc3.q)=0 v(xmem.xcol14.xc3.qb)={vdd}
.ic v(xmem.xcol14.xc4.q)=0 v(xmem.xcol14.xc4.qb)={vdd} v(xmem.xcol14.xc5.q)=0 v(xmem.xcol14.xc5.qb)={vdd} v(xmem.xcol14.xc6.q)=0 v(xmem.xcol14.xc6.qb)={vdd} v(xmem.xcol14.xc7.q)=0 v(xmem.xcol14.xc7.qb)={vdd}
.ic v(xmem.xcol14.xc8.q)=0 v(xmem.xcol14.xc8.qb)={vdd} v(xmem.xcol14.xc9.q)=0 v(xmem.xcol14.xc9.qb)={vdd} v(xmem.xcol14.xc10.q)=0 v(xmem.xcol14.xc10.qb)={vdd} v(xmem.xcol14.xc11.q)=0 v(xmem.xcol14.xc11.qb)={vdd}
.ic v(xmem.xcol14.xc12.q)=0 v(xmem.xcol14.xc12.qb)={vdd} v(xmem.xcol14.xc13.q)=0 v(xmem.xcol14.xc13.qb)={vdd} v(xmem.xcol14.xc14.q)=0 v(xmem.xcol14.xc14.qb)={vdd} v(xmem.xcol14.xc15.q)=0 v(xmem.xcol14.xc15.qb)={vdd}
.ic v(xmem.xcol15.xc0.q)={vdd} v(xmem.xcol15.xc0.qb)=0 v(xmem.xcol15.xc1.q)={vdd} v(xmem.xcol15.xc1.qb)=0 v(xmem.xcol15.xc2.q)={vdd} v(xmem.xcol15.xc2.qb)=0 v(xmem.xcol15.xc3.q)={vdd} v(xmem.xcol15.xc3.qb)=0
.ic v(xmem.xcol15.xc4.q)={vdd} v(xmem.xcol15.xc4.qb)=0 v(xmem.xcol15.xc5.q)={vdd} v(xmem.xcol15.xc5.qb)=0 v(xmem.xcol15.xc6.q)={vdd} v(xmem.xcol15.xc6.qb)=0 v(xmem.xcol15.xc7.q)={vdd} v(xmem.xcol15.xc7.qb)=0
.ic v(xmem.xcol15.xc8.q)={vdd} v(xmem.xcol15.xc8.qb)=0 v(xmem.xcol15.xc9.q)={vdd} v(xmem.xcol15.xc9.qb)=0 v(xmem.xcol15.xc10.q)={vdd} v(xmem.xcol15.xc10.qb)=0 v(xmem.xcol15.xc11.q)={vdd} v(xmem.xcol15.xc11.qb)=0
.ic v(xmem.xcol15.xc12.q)={vdd} v(xmem.xcol15.xc12.qb)=0 v(xmem.xcol15.xc13.q)={vdd} v(xmem.xcol15.xc13.qb)=0 v(xmem.xcol15.xc14.q)={vdd} v(xmem.xcol15.xc14.qb)=0 v(xmem.xcol15.xc15.q)={vdd} v(xmem.xcol15.xc15.qb)=0
.ic v(dout0)=0 v(xmem.xout0.keepb)={vdd} v(xmem.xout0.keep)=0
.ic v(dout1)={vdd} v(xmem.xout1.keepb)=0 v(xmem.xout1.keep)={vdd}
.ic v(dout2)=0 v(xmem.xout2.keepb)={vdd} v(xmem.xout2.keep)=0
.ic v(dout3)={vdd} v(xmem.xout3.keepb)=0 v(xmem.xout3.keep)={vdd}
.ic v(dout4)=0 v(xmem.xout4.keepb)={vdd} v(xmem.xout4.keep)=0
.ic v(dout5)={vdd} v(xmem.xout5.keepb)=0 v(xmem.xout5.keep)={vdd}
.ic v(dout6)=0 v(xmem.xout6.keepb)={vdd} v(xmem.xout6.keep)=0
.ic v(dout7)={vdd} v(xmem.xout7.keepb)=0 v(xmem.xout7.keep)={vdd}
.ic v(dout8)=0 v(xmem.xout8.keepb)={vdd} v(xmem.xout8.keep)=0
.ic v(dout9)={vdd} v(xmem.xout9.keepb)=0 v(xmem.xout9.keep)={vdd}
.ic v(dout10)=0 v(xmem.xout10.keepb)={vdd} v(xmem.xout10.keep)=0
.ic v(dout11)={vdd} v(xmem.xout11.keepb)=0 v(xmem.xout11.keep)={vdd}
.ic v(dout12)=0 v(xmem.xout12.keepb)={vdd} v(xmem.xout12.keep)=0
.ic v(dout13)={vdd} v(xmem.xout13.keepb)=0 v(xmem.xout13.keep)={vdd}
.ic v(dout14)=0 v(xmem.xout14.keepb)={vdd} v(xmem.xout14.keep)=0
.ic v(dout15)={vdd} v(xmem.xout15.keepb)=0 v(xmem.xout15.keep)={vdd}

* ----------------------------------------------------------------------------
* Header off, VDDP at ground
* ----------------------------------------------------------------------------
* VDDP held at ground gives the header its largest drain voltage, so off_na
* bounds the header's share of the sleep current.
Vddoff  vddoff  0       {vdd}
Xoff    vddoff  0       slpoff  cb_header
Xoffb   slpoff  vddoff  vddoff  0       sg13g2_buf_1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The step is capped at 0.1 ns. A longer step could leap over the firing
* of the sense chain and leave a state that no shorter step continued.
.tran 0.2n 45n 0 0.1n uic
.save v(vbench) v(xmem.vddp) v(xmem.slp) v(xmem.wen) v(xmem.wl5) v(xmem.wl10) v(xmem.sae)
+     v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+     i(vddoff)

.control
run

* Wake-up, the write and the reads. Edges are taken after 9 ns, since SLP
* and the other outputs settle from 0 V at the start.
let supply = v(vbench)[0]
let half   = supply / 2
let level  = 0.95 * supply
meas tran t_slp    when v(xmem.slp)=$&half  fall=1 td=9n
meas tran t_wen    when v(xmem.wen)=$&half  rise=1 td=9n
meas tran t_write  when v(xmem.wl5)=$&half  rise=1 td=9n
meas tran t_read5  when v(xmem.wl5)=$&half  rise=2 td=9n
meas tran t_read10 when v(xmem.wl10)=$&half rise=1 td=9n
meas tran t_sae5   when v(xmem.sae)=$&half  rise=1 td=25n
meas tran t_sae10  when v(xmem.sae)=$&half  rise=1 td=35n
if length(t_slp) = 1 & length(t_wen) = 1 & length(t_write) = 1 & length(t_read5) = 1 & length(t_read10) = 1 & length(t_sae5) = 1 & length(t_sae10) = 1
  meas tran vddp_asleep find v(xmem.vddp) at=$&t_slp
  meas tran t_95 when v(xmem.vddp)=$&level rise=1 td=$&t_slp
else
  echo "header: a wake-up, write or read edge was not seen"
  quit 1
end

* Droop below VDD in the write cycle and in the two read cycles
meas tran vddp_write min v(xmem.vddp) from=15n to=25n
meas tran vddp_read  min v(xmem.vddp) from=25n to=45n
meas tran ioff       avg i(vddoff)    from=35n to=45n

* Word 5 reads 0x5555 and word 10 0xAAAA, each turning every DOUT bit
let errors = 0
foreach bit 0 2 4 6 8 10 12 14
  meas tran word5_bit$bit  find v(dout$bit) at=34.8n
  meas tran word10_bit$bit find v(dout$bit) at=44.8n
  if length(word5_bit$bit) = 1 & length(word10_bit$bit) = 1
    if word5_bit$bit < half | word10_bit$bit > half
      let errors = errors + 1
    end
  else
    let errors = errors + 1
  end
end
foreach bit 1 3 5 7 9 11 13 15
  meas tran word5_bit$bit  find v(dout$bit) at=34.8n
  meas tran word10_bit$bit find v(dout$bit) at=44.8n
  if length(word5_bit$bit) = 1 & length(word10_bit$bit) = 1
    if word5_bit$bit > half | word10_bit$bit < half
      let errors = errors + 1
    end
  else
    let errors = errors + 1
  end
end

* Figures, or none and a failed run where a measure is missing
if length(vddp_asleep) = 1 & length(t_95) = 1 & length(vddp_write) = 1 & length(vddp_read) = 1 & length(ioff) = 1 & vddp_asleep < 0.05 * supply
  let wake_ns        = 1e9 * (t_95 - t_slp)
  let droop_write_mv = 1000 * (supply - vddp_write)
  let droop_read_mv  = 1000 * (supply - vddp_read)
  let droop_mv       = droop_write_mv
  if droop_read_mv > droop_mv
    let droop_mv = droop_read_mv
  end
  let off_na         = -1e9 * ioff
  echo "wake_ns = $&wake_ns"
  echo "droop_write_mv = $&droop_write_mv"
  echo "droop_read_mv = $&droop_read_mv"
  echo "droop_mv = $&droop_mv"
  echo "off_na = $&off_na"
  echo "bit_errors = $&errors"
else
  echo "header: VDDP was up before the wake-up, never reached 95 % of VDD, or a level was not measured"
  quit 1
end
quit 0
.endc
.end
