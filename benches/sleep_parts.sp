* sleep_parts.sp  sleep current of cbsram16x16 by block

* ============================================================================
* Circuit and stimulus
* ============================================================================

.include include/macro.spice
.include ../build/macro/cbsram16x16_split.spice
.include ../build/stimulus/sleep_parts.spice

* As in the sleep bench, the operating point holds SLEEP high, so VDDP, RAIL
* and the floating lines start at their sleep equilibrium, and the currents
* are read from the transient once the latches have settled.

* ============================================================================
* Split copy
* ============================================================================

* Beside the macro, a copy of its top level with a VDD pin for each block,
* on the same inputs and with its own supplies, host reference and loads,
* gives each block's share. Both run on nominal devices only, where they are
* the same circuit; the sleep bench holds the macro's current under mismatch.
vdd_array    vdd_array    0  {vdd}
vdd_header   vdd_header   0  {vdd}
vdd_logic    vdd_logic    0  {vdd}
vdd_clock    vdd_clock    0  {vdd}
vdd_drivers  vdd_drivers  0  {vdd}
vdd_dout     vdd_dout     0  {vdd}
vdd_rail     vdd_rail     0  {vdd}
vdd_decoder  vdd_decoder  0  {vdd}
xhost_split  ibias_host_split  sleep vbench 0 host_ibias
vibias_split ibias_host_split  ibias_split 0

xsplit  clk ce we sleep a0 a1 a2 a3
+       din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+       sdout0 sdout1 sdout2 sdout3 sdout4 sdout5 sdout6 sdout7
+       sdout8 sdout9 sdout10 sdout11 sdout12 sdout13 sdout14 sdout15
+       sready ibias_split
+       vdd_array vdd_header vdd_logic vdd_clock vdd_drivers vdd_dout vdd_rail vdd_decoder
+       0 cbsram16x16_split

* Output loads as the product's, on the bench supply
xlsready sready_load   sready   vbench 0 sg13g2_buf_1
xls0     sdout0_load   sdout0   vbench 0 sg13g2_buf_1
xls1     sdout1_load   sdout1   vbench 0 sg13g2_buf_1
xls2     sdout2_load   sdout2   vbench 0 sg13g2_buf_1
xls3     sdout3_load   sdout3   vbench 0 sg13g2_buf_1
xls4     sdout4_load   sdout4   vbench 0 sg13g2_buf_1
xls5     sdout5_load   sdout5   vbench 0 sg13g2_buf_1
xls6     sdout6_load   sdout6   vbench 0 sg13g2_buf_1
xls7     sdout7_load   sdout7   vbench 0 sg13g2_buf_1
xls8     sdout8_load   sdout8   vbench 0 sg13g2_buf_1
xls9     sdout9_load   sdout9   vbench 0 sg13g2_buf_1
xls10    sdout10_load  sdout10  vbench 0 sg13g2_buf_1
xls11    sdout11_load  sdout11  vbench 0 sg13g2_buf_1
xls12    sdout12_load  sdout12  vbench 0 sg13g2_buf_1
xls13    sdout13_load  sdout13  vbench 0 sg13g2_buf_1
xls14    sdout14_load  sdout14  vbench 0 sg13g2_buf_1
xls15    sdout15_load  sdout15  vbench 0 sg13g2_buf_1
xws0     sdout0   0 cparasitic c=20f
xws1     sdout1   0 cparasitic c=20f
xws2     sdout2   0 cparasitic c=20f
xws3     sdout3   0 cparasitic c=20f
xws4     sdout4   0 cparasitic c=20f
xws5     sdout5   0 cparasitic c=20f
xws6     sdout6   0 cparasitic c=20f
xws7     sdout7   0 cparasitic c=20f
xws8     sdout8   0 cparasitic c=20f
xws9     sdout9   0 cparasitic c=20f
xws10    sdout10  0 cparasitic c=20f
xws11    sdout11  0 cparasitic c=20f
xws12    sdout12  0 cparasitic c=20f
xws13    sdout13  0 cparasitic c=20f
xws14    sdout14  0 cparasitic c=20f
xws15    sdout15  0 cparasitic c=20f

* Words alternate 0x5555 and 0xAAAA, and DOUT holds 0xFFFF.
.ic v(xsplit.xcol0.xc0_q)={vdd} v(xsplit.xcol0.xc0_qb)=0 v(xsplit.xcol1.xc0_q)=0 v(xsplit.xcol1.xc0_qb)={vdd} v(xsplit.xcol2.xc0_q)={vdd} v(xsplit.xcol2.xc0_qb)=0 v(xsplit.xcol3.xc0_q)=0 v(xsplit.xcol3.xc0_qb)={vdd}
+   v(xsplit.xcol4.xc0_q)={vdd} v(xsplit.xcol4.xc0_qb)=0 v(xsplit.xcol5.xc0_q)=0 v(xsplit.xcol5.xc0_qb)={vdd} v(xsplit.xcol6.xc0_q)={vdd} v(xsplit.xcol6.xc0_qb)=0 v(xsplit.xcol7.xc0_q)=0 v(xsplit.xcol7.xc0_qb)={vdd}
+   v(xsplit.xcol8.xc0_q)={vdd} v(xsplit.xcol8.xc0_qb)=0 v(xsplit.xcol9.xc0_q)=0 v(xsplit.xcol9.xc0_qb)={vdd} v(xsplit.xcol10.xc0_q)={vdd} v(xsplit.xcol10.xc0_qb)=0 v(xsplit.xcol11.xc0_q)=0 v(xsplit.xcol11.xc0_qb)={vdd}
+   v(xsplit.xcol12.xc0_q)={vdd} v(xsplit.xcol12.xc0_qb)=0 v(xsplit.xcol13.xc0_q)=0 v(xsplit.xcol13.xc0_qb)={vdd} v(xsplit.xcol14.xc0_q)={vdd} v(xsplit.xcol14.xc0_qb)=0 v(xsplit.xcol15.xc0_q)=0 v(xsplit.xcol15.xc0_qb)={vdd}
.ic v(xsplit.xcol0.xc1_q)=0 v(xsplit.xcol0.xc1_qb)={vdd} v(xsplit.xcol1.xc1_q)={vdd} v(xsplit.xcol1.xc1_qb)=0 v(xsplit.xcol2.xc1_q)=0 v(xsplit.xcol2.xc1_qb)={vdd} v(xsplit.xcol3.xc1_q)={vdd} v(xsplit.xcol3.xc1_qb)=0
+   v(xsplit.xcol4.xc1_q)=0 v(xsplit.xcol4.xc1_qb)={vdd} v(xsplit.xcol5.xc1_q)={vdd} v(xsplit.xcol5.xc1_qb)=0 v(xsplit.xcol6.xc1_q)=0 v(xsplit.xcol6.xc1_qb)={vdd} v(xsplit.xcol7.xc1_q)={vdd} v(xsplit.xcol7.xc1_qb)=0
+   v(xsplit.xcol8.xc1_q)=0 v(xsplit.xcol8.xc1_qb)={vdd} v(xsplit.xcol9.xc1_q)={vdd} v(xsplit.xcol9.xc1_qb)=0 v(xsplit.xcol10.xc1_q)=0 v(xsplit.xcol10.xc1_qb)={vdd} v(xsplit.xcol11.xc1_q)={vdd} v(xsplit.xcol11.xc1_qb)=0
+   v(xsplit.xcol12.xc1_q)=0 v(xsplit.xcol12.xc1_qb)={vdd} v(xsplit.xcol13.xc1_q)={vdd} v(xsplit.xcol13.xc1_qb)=0 v(xsplit.xcol14.xc1_q)=0 v(xsplit.xcol14.xc1_qb)={vdd} v(xsplit.xcol15.xc1_q)={vdd} v(xsplit.xcol15.xc1_qb)=0
.ic v(xsplit.xcol0.xc2_q)={vdd} v(xsplit.xcol0.xc2_qb)=0 v(xsplit.xcol1.xc2_q)=0 v(xsplit.xcol1.xc2_qb)={vdd} v(xsplit.xcol2.xc2_q)={vdd} v(xsplit.xcol2.xc2_qb)=0 v(xsplit.xcol3.xc2_q)=0 v(xsplit.xcol3.xc2_qb)={vdd}
+   v(xsplit.xcol4.xc2_q)={vdd} v(xsplit.xcol4.xc2_qb)=0 v(xsplit.xcol5.xc2_q)=0 v(xsplit.xcol5.xc2_qb)={vdd} v(xsplit.xcol6.xc2_q)={vdd} v(xsplit.xcol6.xc2_qb)=0 v(xsplit.xcol7.xc2_q)=0 v(xsplit.xcol7.xc2_qb)={vdd}
+   v(xsplit.xcol8.xc2_q)={vdd} v(xsplit.xcol8.xc2_qb)=0 v(xsplit.xcol9.xc2_q)=0 v(xsplit.xcol9.xc2_qb)={vdd} v(xsplit.xcol10.xc2_q)={vdd} v(xsplit.xcol10.xc2_qb)=0 v(xsplit.xcol11.xc2_q)=0 v(xsplit.xcol11.xc2_qb)={vdd}
+   v(xsplit.xcol12.xc2_q)={vdd} v(xsplit.xcol12.xc2_qb)=0 v(xsplit.xcol13.xc2_q)=0 v(xsplit.xcol13.xc2_qb)={vdd} v(xsplit.xcol14.xc2_q)={vdd} v(xsplit.xcol14.xc2_qb)=0 v(xsplit.xcol15.xc2_q)=0 v(xsplit.xcol15.xc2_qb)={vdd}
.ic v(xsplit.xcol0.xc3_q)=0 v(xsplit.xcol0.xc3_qb)={vdd} v(xsplit.xcol1.xc3_q)={vdd} v(xsplit.xcol1.xc3_qb)=0 v(xsplit.xcol2.xc3_q)=0 v(xsplit.xcol2.xc3_qb)={vdd} v(xsplit.xcol3.xc3_q)={vdd} v(xsplit.xcol3.xc3_qb)=0
+   v(xsplit.xcol4.xc3_q)=0 v(xsplit.xcol4.xc3_qb)={vdd} v(xsplit.xcol5.xc3_q)={vdd} v(xsplit.xcol5.xc3_qb)=0 v(xsplit.xcol6.xc3_q)=0 v(xsplit.xcol6.xc3_qb)={vdd} v(xsplit.xcol7.xc3_q)={vdd} v(xsplit.xcol7.xc3_qb)=0
+   v(xsplit.xcol8.xc3_q)=0 v(xsplit.xcol8.xc3_qb)={vdd} v(xsplit.xcol9.xc3_q)={vdd} v(xsplit.xcol9.xc3_qb)=0 v(xsplit.xcol10.xc3_q)=0 v(xsplit.xcol10.xc3_qb)={vdd} v(xsplit.xcol11.xc3_q)={vdd} v(xsplit.xcol11.xc3_qb)=0
+   v(xsplit.xcol12.xc3_q)=0 v(xsplit.xcol12.xc3_qb)={vdd} v(xsplit.xcol13.xc3_q)={vdd} v(xsplit.xcol13.xc3_qb)=0 v(xsplit.xcol14.xc3_q)=0 v(xsplit.xcol14.xc3_qb)={vdd} v(xsplit.xcol15.xc3_q)={vdd} v(xsplit.xcol15.xc3_qb)=0
.ic v(xsplit.xcol0.xc4_q)={vdd} v(xsplit.xcol0.xc4_qb)=0 v(xsplit.xcol1.xc4_q)=0 v(xsplit.xcol1.xc4_qb)={vdd} v(xsplit.xcol2.xc4_q)={vdd} v(xsplit.xcol2.xc4_qb)=0 v(xsplit.xcol3.xc4_q)=0 v(xsplit.xcol3.xc4_qb)={vdd}
+   v(xsplit.xcol4.xc4_q)={vdd} v(xsplit.xcol4.xc4_qb)=0 v(xsplit.xcol5.xc4_q)=0 v(xsplit.xcol5.xc4_qb)={vdd} v(xsplit.xcol6.xc4_q)={vdd} v(xsplit.xcol6.xc4_qb)=0 v(xsplit.xcol7.xc4_q)=0 v(xsplit.xcol7.xc4_qb)={vdd}
+   v(xsplit.xcol8.xc4_q)={vdd} v(xsplit.xcol8.xc4_qb)=0 v(xsplit.xcol9.xc4_q)=0 v(xsplit.xcol9.xc4_qb)={vdd} v(xsplit.xcol10.xc4_q)={vdd} v(xsplit.xcol10.xc4_qb)=0 v(xsplit.xcol11.xc4_q)=0 v(xsplit.xcol11.xc4_qb)={vdd}
+   v(xsplit.xcol12.xc4_q)={vdd} v(xsplit.xcol12.xc4_qb)=0 v(xsplit.xcol13.xc4_q)=0 v(xsplit.xcol13.xc4_qb)={vdd} v(xsplit.xcol14.xc4_q)={vdd} v(xsplit.xcol14.xc4_qb)=0 v(xsplit.xcol15.xc4_q)=0 v(xsplit.xcol15.xc4_qb)={vdd}
.ic v(xsplit.xcol0.xc5_q)=0 v(xsplit.xcol0.xc5_qb)={vdd} v(xsplit.xcol1.xc5_q)={vdd} v(xsplit.xcol1.xc5_qb)=0 v(xsplit.xcol2.xc5_q)=0 v(xsplit.xcol2.xc5_qb)={vdd} v(xsplit.xcol3.xc5_q)={vdd} v(xsplit.xcol3.xc5_qb)=0
+   v(xsplit.xcol4.xc5_q)=0 v(xsplit.xcol4.xc5_qb)={vdd} v(xsplit.xcol5.xc5_q)={vdd} v(xsplit.xcol5.xc5_qb)=0 v(xsplit.xcol6.xc5_q)=0 v(xsplit.xcol6.xc5_qb)={vdd} v(xsplit.xcol7.xc5_q)={vdd} v(xsplit.xcol7.xc5_qb)=0
+   v(xsplit.xcol8.xc5_q)=0 v(xsplit.xcol8.xc5_qb)={vdd} v(xsplit.xcol9.xc5_q)={vdd} v(xsplit.xcol9.xc5_qb)=0 v(xsplit.xcol10.xc5_q)=0 v(xsplit.xcol10.xc5_qb)={vdd} v(xsplit.xcol11.xc5_q)={vdd} v(xsplit.xcol11.xc5_qb)=0
+   v(xsplit.xcol12.xc5_q)=0 v(xsplit.xcol12.xc5_qb)={vdd} v(xsplit.xcol13.xc5_q)={vdd} v(xsplit.xcol13.xc5_qb)=0 v(xsplit.xcol14.xc5_q)=0 v(xsplit.xcol14.xc5_qb)={vdd} v(xsplit.xcol15.xc5_q)={vdd} v(xsplit.xcol15.xc5_qb)=0
.ic v(xsplit.xcol0.xc6_q)={vdd} v(xsplit.xcol0.xc6_qb)=0 v(xsplit.xcol1.xc6_q)=0 v(xsplit.xcol1.xc6_qb)={vdd} v(xsplit.xcol2.xc6_q)={vdd} v(xsplit.xcol2.xc6_qb)=0 v(xsplit.xcol3.xc6_q)=0 v(xsplit.xcol3.xc6_qb)={vdd}
+   v(xsplit.xcol4.xc6_q)={vdd} v(xsplit.xcol4.xc6_qb)=0 v(xsplit.xcol5.xc6_q)=0 v(xsplit.xcol5.xc6_qb)={vdd} v(xsplit.xcol6.xc6_q)={vdd} v(xsplit.xcol6.xc6_qb)=0 v(xsplit.xcol7.xc6_q)=0 v(xsplit.xcol7.xc6_qb)={vdd}
+   v(xsplit.xcol8.xc6_q)={vdd} v(xsplit.xcol8.xc6_qb)=0 v(xsplit.xcol9.xc6_q)=0 v(xsplit.xcol9.xc6_qb)={vdd} v(xsplit.xcol10.xc6_q)={vdd} v(xsplit.xcol10.xc6_qb)=0 v(xsplit.xcol11.xc6_q)=0 v(xsplit.xcol11.xc6_qb)={vdd}
+   v(xsplit.xcol12.xc6_q)={vdd} v(xsplit.xcol12.xc6_qb)=0 v(xsplit.xcol13.xc6_q)=0 v(xsplit.xcol13.xc6_qb)={vdd} v(xsplit.xcol14.xc6_q)={vdd} v(xsplit.xcol14.xc6_qb)=0 v(xsplit.xcol15.xc6_q)=0 v(xsplit.xcol15.xc6_qb)={vdd}
.ic v(xsplit.xcol0.xc7_q)=0 v(xsplit.xcol0.xc7_qb)={vdd} v(xsplit.xcol1.xc7_q)={vdd} v(xsplit.xcol1.xc7_qb)=0 v(xsplit.xcol2.xc7_q)=0 v(xsplit.xcol2.xc7_qb)={vdd} v(xsplit.xcol3.xc7_q)={vdd} v(xsplit.xcol3.xc7_qb)=0
+   v(xsplit.xcol4.xc7_q)=0 v(xsplit.xcol4.xc7_qb)={vdd} v(xsplit.xcol5.xc7_q)={vdd} v(xsplit.xcol5.xc7_qb)=0 v(xsplit.xcol6.xc7_q)=0 v(xsplit.xcol6.xc7_qb)={vdd} v(xsplit.xcol7.xc7_q)={vdd} v(xsplit.xcol7.xc7_qb)=0
+   v(xsplit.xcol8.xc7_q)=0 v(xsplit.xcol8.xc7_qb)={vdd} v(xsplit.xcol9.xc7_q)={vdd} v(xsplit.xcol9.xc7_qb)=0 v(xsplit.xcol10.xc7_q)=0 v(xsplit.xcol10.xc7_qb)={vdd} v(xsplit.xcol11.xc7_q)={vdd} v(xsplit.xcol11.xc7_qb)=0
+   v(xsplit.xcol12.xc7_q)=0 v(xsplit.xcol12.xc7_qb)={vdd} v(xsplit.xcol13.xc7_q)={vdd} v(xsplit.xcol13.xc7_qb)=0 v(xsplit.xcol14.xc7_q)=0 v(xsplit.xcol14.xc7_qb)={vdd} v(xsplit.xcol15.xc7_q)={vdd} v(xsplit.xcol15.xc7_qb)=0
.ic v(xsplit.xcol0.xc8_q)={vdd} v(xsplit.xcol0.xc8_qb)=0 v(xsplit.xcol1.xc8_q)=0 v(xsplit.xcol1.xc8_qb)={vdd} v(xsplit.xcol2.xc8_q)={vdd} v(xsplit.xcol2.xc8_qb)=0 v(xsplit.xcol3.xc8_q)=0 v(xsplit.xcol3.xc8_qb)={vdd}
+   v(xsplit.xcol4.xc8_q)={vdd} v(xsplit.xcol4.xc8_qb)=0 v(xsplit.xcol5.xc8_q)=0 v(xsplit.xcol5.xc8_qb)={vdd} v(xsplit.xcol6.xc8_q)={vdd} v(xsplit.xcol6.xc8_qb)=0 v(xsplit.xcol7.xc8_q)=0 v(xsplit.xcol7.xc8_qb)={vdd}
+   v(xsplit.xcol8.xc8_q)={vdd} v(xsplit.xcol8.xc8_qb)=0 v(xsplit.xcol9.xc8_q)=0 v(xsplit.xcol9.xc8_qb)={vdd} v(xsplit.xcol10.xc8_q)={vdd} v(xsplit.xcol10.xc8_qb)=0 v(xsplit.xcol11.xc8_q)=0 v(xsplit.xcol11.xc8_qb)={vdd}
+   v(xsplit.xcol12.xc8_q)={vdd} v(xsplit.xcol12.xc8_qb)=0 v(xsplit.xcol13.xc8_q)=0 v(xsplit.xcol13.xc8_qb)={vdd} v(xsplit.xcol14.xc8_q)={vdd} v(xsplit.xcol14.xc8_qb)=0 v(xsplit.xcol15.xc8_q)=0 v(xsplit.xcol15.xc8_qb)={vdd}
.ic v(xsplit.xcol0.xc9_q)=0 v(xsplit.xcol0.xc9_qb)={vdd} v(xsplit.xcol1.xc9_q)={vdd} v(xsplit.xcol1.xc9_qb)=0 v(xsplit.xcol2.xc9_q)=0 v(xsplit.xcol2.xc9_qb)={vdd} v(xsplit.xcol3.xc9_q)={vdd} v(xsplit.xcol3.xc9_qb)=0
+   v(xsplit.xcol4.xc9_q)=0 v(xsplit.xcol4.xc9_qb)={vdd} v(xsplit.xcol5.xc9_q)={vdd} v(xsplit.xcol5.xc9_qb)=0 v(xsplit.xcol6.xc9_q)=0 v(xsplit.xcol6.xc9_qb)={vdd} v(xsplit.xcol7.xc9_q)={vdd} v(xsplit.xcol7.xc9_qb)=0
+   v(xsplit.xcol8.xc9_q)=0 v(xsplit.xcol8.xc9_qb)={vdd} v(xsplit.xcol9.xc9_q)={vdd} v(xsplit.xcol9.xc9_qb)=0 v(xsplit.xcol10.xc9_q)=0 v(xsplit.xcol10.xc9_qb)={vdd} v(xsplit.xcol11.xc9_q)={vdd} v(xsplit.xcol11.xc9_qb)=0
+   v(xsplit.xcol12.xc9_q)=0 v(xsplit.xcol12.xc9_qb)={vdd} v(xsplit.xcol13.xc9_q)={vdd} v(xsplit.xcol13.xc9_qb)=0 v(xsplit.xcol14.xc9_q)=0 v(xsplit.xcol14.xc9_qb)={vdd} v(xsplit.xcol15.xc9_q)={vdd} v(xsplit.xcol15.xc9_qb)=0
.ic v(xsplit.xcol0.xc10_q)={vdd} v(xsplit.xcol0.xc10_qb)=0 v(xsplit.xcol1.xc10_q)=0 v(xsplit.xcol1.xc10_qb)={vdd} v(xsplit.xcol2.xc10_q)={vdd} v(xsplit.xcol2.xc10_qb)=0 v(xsplit.xcol3.xc10_q)=0 v(xsplit.xcol3.xc10_qb)={vdd}
+   v(xsplit.xcol4.xc10_q)={vdd} v(xsplit.xcol4.xc10_qb)=0 v(xsplit.xcol5.xc10_q)=0 v(xsplit.xcol5.xc10_qb)={vdd} v(xsplit.xcol6.xc10_q)={vdd} v(xsplit.xcol6.xc10_qb)=0 v(xsplit.xcol7.xc10_q)=0 v(xsplit.xcol7.xc10_qb)={vdd}
+   v(xsplit.xcol8.xc10_q)={vdd} v(xsplit.xcol8.xc10_qb)=0 v(xsplit.xcol9.xc10_q)=0 v(xsplit.xcol9.xc10_qb)={vdd} v(xsplit.xcol10.xc10_q)={vdd} v(xsplit.xcol10.xc10_qb)=0 v(xsplit.xcol11.xc10_q)=0 v(xsplit.xcol11.xc10_qb)={vdd}
+   v(xsplit.xcol12.xc10_q)={vdd} v(xsplit.xcol12.xc10_qb)=0 v(xsplit.xcol13.xc10_q)=0 v(xsplit.xcol13.xc10_qb)={vdd} v(xsplit.xcol14.xc10_q)={vdd} v(xsplit.xcol14.xc10_qb)=0 v(xsplit.xcol15.xc10_q)=0 v(xsplit.xcol15.xc10_qb)={vdd}
.ic v(xsplit.xcol0.xc11_q)=0 v(xsplit.xcol0.xc11_qb)={vdd} v(xsplit.xcol1.xc11_q)={vdd} v(xsplit.xcol1.xc11_qb)=0 v(xsplit.xcol2.xc11_q)=0 v(xsplit.xcol2.xc11_qb)={vdd} v(xsplit.xcol3.xc11_q)={vdd} v(xsplit.xcol3.xc11_qb)=0
+   v(xsplit.xcol4.xc11_q)=0 v(xsplit.xcol4.xc11_qb)={vdd} v(xsplit.xcol5.xc11_q)={vdd} v(xsplit.xcol5.xc11_qb)=0 v(xsplit.xcol6.xc11_q)=0 v(xsplit.xcol6.xc11_qb)={vdd} v(xsplit.xcol7.xc11_q)={vdd} v(xsplit.xcol7.xc11_qb)=0
+   v(xsplit.xcol8.xc11_q)=0 v(xsplit.xcol8.xc11_qb)={vdd} v(xsplit.xcol9.xc11_q)={vdd} v(xsplit.xcol9.xc11_qb)=0 v(xsplit.xcol10.xc11_q)=0 v(xsplit.xcol10.xc11_qb)={vdd} v(xsplit.xcol11.xc11_q)={vdd} v(xsplit.xcol11.xc11_qb)=0
+   v(xsplit.xcol12.xc11_q)=0 v(xsplit.xcol12.xc11_qb)={vdd} v(xsplit.xcol13.xc11_q)={vdd} v(xsplit.xcol13.xc11_qb)=0 v(xsplit.xcol14.xc11_q)=0 v(xsplit.xcol14.xc11_qb)={vdd} v(xsplit.xcol15.xc11_q)={vdd} v(xsplit.xcol15.xc11_qb)=0
.ic v(xsplit.xcol0.xc12_q)={vdd} v(xsplit.xcol0.xc12_qb)=0 v(xsplit.xcol1.xc12_q)=0 v(xsplit.xcol1.xc12_qb)={vdd} v(xsplit.xcol2.xc12_q)={vdd} v(xsplit.xcol2.xc12_qb)=0 v(xsplit.xcol3.xc12_q)=0 v(xsplit.xcol3.xc12_qb)={vdd}
+   v(xsplit.xcol4.xc12_q)={vdd} v(xsplit.xcol4.xc12_qb)=0 v(xsplit.xcol5.xc12_q)=0 v(xsplit.xcol5.xc12_qb)={vdd} v(xsplit.xcol6.xc12_q)={vdd} v(xsplit.xcol6.xc12_qb)=0 v(xsplit.xcol7.xc12_q)=0 v(xsplit.xcol7.xc12_qb)={vdd}
+   v(xsplit.xcol8.xc12_q)={vdd} v(xsplit.xcol8.xc12_qb)=0 v(xsplit.xcol9.xc12_q)=0 v(xsplit.xcol9.xc12_qb)={vdd} v(xsplit.xcol10.xc12_q)={vdd} v(xsplit.xcol10.xc12_qb)=0 v(xsplit.xcol11.xc12_q)=0 v(xsplit.xcol11.xc12_qb)={vdd}
+   v(xsplit.xcol12.xc12_q)={vdd} v(xsplit.xcol12.xc12_qb)=0 v(xsplit.xcol13.xc12_q)=0 v(xsplit.xcol13.xc12_qb)={vdd} v(xsplit.xcol14.xc12_q)={vdd} v(xsplit.xcol14.xc12_qb)=0 v(xsplit.xcol15.xc12_q)=0 v(xsplit.xcol15.xc12_qb)={vdd}
.ic v(xsplit.xcol0.xc13_q)=0 v(xsplit.xcol0.xc13_qb)={vdd} v(xsplit.xcol1.xc13_q)={vdd} v(xsplit.xcol1.xc13_qb)=0 v(xsplit.xcol2.xc13_q)=0 v(xsplit.xcol2.xc13_qb)={vdd} v(xsplit.xcol3.xc13_q)={vdd} v(xsplit.xcol3.xc13_qb)=0
+   v(xsplit.xcol4.xc13_q)=0 v(xsplit.xcol4.xc13_qb)={vdd} v(xsplit.xcol5.xc13_q)={vdd} v(xsplit.xcol5.xc13_qb)=0 v(xsplit.xcol6.xc13_q)=0 v(xsplit.xcol6.xc13_qb)={vdd} v(xsplit.xcol7.xc13_q)={vdd} v(xsplit.xcol7.xc13_qb)=0
+   v(xsplit.xcol8.xc13_q)=0 v(xsplit.xcol8.xc13_qb)={vdd} v(xsplit.xcol9.xc13_q)={vdd} v(xsplit.xcol9.xc13_qb)=0 v(xsplit.xcol10.xc13_q)=0 v(xsplit.xcol10.xc13_qb)={vdd} v(xsplit.xcol11.xc13_q)={vdd} v(xsplit.xcol11.xc13_qb)=0
+   v(xsplit.xcol12.xc13_q)=0 v(xsplit.xcol12.xc13_qb)={vdd} v(xsplit.xcol13.xc13_q)={vdd} v(xsplit.xcol13.xc13_qb)=0 v(xsplit.xcol14.xc13_q)=0 v(xsplit.xcol14.xc13_qb)={vdd} v(xsplit.xcol15.xc13_q)={vdd} v(xsplit.xcol15.xc13_qb)=0
.ic v(xsplit.xcol0.xc14_q)={vdd} v(xsplit.xcol0.xc14_qb)=0 v(xsplit.xcol1.xc14_q)=0 v(xsplit.xcol1.xc14_qb)={vdd} v(xsplit.xcol2.xc14_q)={vdd} v(xsplit.xcol2.xc14_qb)=0 v(xsplit.xcol3.xc14_q)=0 v(xsplit.xcol3.xc14_qb)={vdd}
+   v(xsplit.xcol4.xc14_q)={vdd} v(xsplit.xcol4.xc14_qb)=0 v(xsplit.xcol5.xc14_q)=0 v(xsplit.xcol5.xc14_qb)={vdd} v(xsplit.xcol6.xc14_q)={vdd} v(xsplit.xcol6.xc14_qb)=0 v(xsplit.xcol7.xc14_q)=0 v(xsplit.xcol7.xc14_qb)={vdd}
+   v(xsplit.xcol8.xc14_q)={vdd} v(xsplit.xcol8.xc14_qb)=0 v(xsplit.xcol9.xc14_q)=0 v(xsplit.xcol9.xc14_qb)={vdd} v(xsplit.xcol10.xc14_q)={vdd} v(xsplit.xcol10.xc14_qb)=0 v(xsplit.xcol11.xc14_q)=0 v(xsplit.xcol11.xc14_qb)={vdd}
+   v(xsplit.xcol12.xc14_q)={vdd} v(xsplit.xcol12.xc14_qb)=0 v(xsplit.xcol13.xc14_q)=0 v(xsplit.xcol13.xc14_qb)={vdd} v(xsplit.xcol14.xc14_q)={vdd} v(xsplit.xcol14.xc14_qb)=0 v(xsplit.xcol15.xc14_q)=0 v(xsplit.xcol15.xc14_qb)={vdd}
.ic v(xsplit.xcol0.xc15_q)=0 v(xsplit.xcol0.xc15_qb)={vdd} v(xsplit.xcol1.xc15_q)={vdd} v(xsplit.xcol1.xc15_qb)=0 v(xsplit.xcol2.xc15_q)=0 v(xsplit.xcol2.xc15_qb)={vdd} v(xsplit.xcol3.xc15_q)={vdd} v(xsplit.xcol3.xc15_qb)=0
+   v(xsplit.xcol4.xc15_q)=0 v(xsplit.xcol4.xc15_qb)={vdd} v(xsplit.xcol5.xc15_q)={vdd} v(xsplit.xcol5.xc15_qb)=0 v(xsplit.xcol6.xc15_q)=0 v(xsplit.xcol6.xc15_qb)={vdd} v(xsplit.xcol7.xc15_q)={vdd} v(xsplit.xcol7.xc15_qb)=0
+   v(xsplit.xcol8.xc15_q)=0 v(xsplit.xcol8.xc15_qb)={vdd} v(xsplit.xcol9.xc15_q)={vdd} v(xsplit.xcol9.xc15_qb)=0 v(xsplit.xcol10.xc15_q)=0 v(xsplit.xcol10.xc15_qb)={vdd} v(xsplit.xcol11.xc15_q)={vdd} v(xsplit.xcol11.xc15_qb)=0
+   v(xsplit.xcol12.xc15_q)=0 v(xsplit.xcol12.xc15_qb)={vdd} v(xsplit.xcol13.xc15_q)={vdd} v(xsplit.xcol13.xc15_qb)=0 v(xsplit.xcol14.xc15_q)=0 v(xsplit.xcol14.xc15_qb)={vdd} v(xsplit.xcol15.xc15_q)={vdd} v(xsplit.xcol15.xc15_qb)=0
.ic v(sdout0)={vdd} v(xsplit.xout0.keepb)=0 v(xsplit.xout0.keep)={vdd}
.ic v(sdout1)={vdd} v(xsplit.xout1.keepb)=0 v(xsplit.xout1.keep)={vdd}
.ic v(sdout2)={vdd} v(xsplit.xout2.keepb)=0 v(xsplit.xout2.keep)={vdd}
.ic v(sdout3)={vdd} v(xsplit.xout3.keepb)=0 v(xsplit.xout3.keep)={vdd}
.ic v(sdout4)={vdd} v(xsplit.xout4.keepb)=0 v(xsplit.xout4.keep)={vdd}
.ic v(sdout5)={vdd} v(xsplit.xout5.keepb)=0 v(xsplit.xout5.keep)={vdd}
.ic v(sdout6)={vdd} v(xsplit.xout6.keepb)=0 v(xsplit.xout6.keep)={vdd}
.ic v(sdout7)={vdd} v(xsplit.xout7.keepb)=0 v(xsplit.xout7.keep)={vdd}
.ic v(sdout8)={vdd} v(xsplit.xout8.keepb)=0 v(xsplit.xout8.keep)={vdd}
.ic v(sdout9)={vdd} v(xsplit.xout9.keepb)=0 v(xsplit.xout9.keep)={vdd}
.ic v(sdout10)={vdd} v(xsplit.xout10.keepb)=0 v(xsplit.xout10.keep)={vdd}
.ic v(sdout11)={vdd} v(xsplit.xout11.keepb)=0 v(xsplit.xout11.keep)={vdd}
.ic v(sdout12)={vdd} v(xsplit.xout12.keepb)=0 v(xsplit.xout12.keep)={vdd}
.ic v(sdout13)={vdd} v(xsplit.xout13.keepb)=0 v(xsplit.xout13.keep)={vdd}
.ic v(sdout14)={vdd} v(xsplit.xout14.keepb)=0 v(xsplit.xout14.keep)={vdd}
.ic v(sdout15)={vdd} v(xsplit.xout15.keepb)=0 v(xsplit.xout15.keep)={vdd}

* ============================================================================
* Analysis
* ============================================================================

.tran 1n 400n
.save v(xmem.vddp) i(vdd) i(vibias) v(xsplit.vddp) i(vibias_split)
+     i(vdd_array) i(vdd_header) i(vdd_logic) i(vdd_clock) i(vdd_drivers) i(vdd_dout) i(vdd_rail)
+     i(vdd_decoder)

* ============================================================================
* Current into VDD and IBIAS
* ============================================================================

.meas tran i_sleep_na   avg par('1e9*(i(vibias)-i(vdd))') from=250n to=400n
.meas tran vddp_v       find v(xmem.vddp)      at=400n

* ============================================================================
* Share of each block, from the split copy
* ============================================================================

* The array is the columns' VDD, cells and conditioning, the logic is the
* sequencer alone, and the drivers are those of PRE_b, PEN_b and SLP.
.meas tran i_array_na    avg par('-1e9*i(vdd_array)')   from=250n to=400n
.meas tran i_header_na   avg par('-1e9*i(vdd_header)')  from=250n to=400n
.meas tran i_logic_na    avg par('-1e9*i(vdd_logic)')   from=250n to=400n
.meas tran i_clock_na    avg par('-1e9*i(vdd_clock)')   from=250n to=400n
.meas tran i_drivers_na  avg par('-1e9*i(vdd_drivers)') from=250n to=400n
.meas tran i_dout_na     avg par('-1e9*i(vdd_dout)')    from=250n to=400n
.meas tran i_rail_na     avg par('-1e9*i(vdd_rail)')    from=250n to=400n
.meas tran i_decoder_na  avg par('-1e9*i(vdd_decoder)') from=250n to=400n
.meas tran i_bias_na     avg par('1e9*i(vibias_split)') from=250n to=400n
.meas tran i_always_on_na param='i_logic_na+i_clock_na+i_drivers_na+i_dout_na'
.meas tran split_vddp_v  find v(xsplit.vddp) at=400n

* The blocks must add up to the macro's own current. A split that lost a
* block, or left one on the macro's pins, shows here.
.meas tran i_blocks_na   param='i_array_na+i_header_na+i_logic_na+i_clock_na+i_drivers_na+i_dout_na+i_rail_na+i_decoder_na+i_bias_na'
.meas tran split_error_pct param='100*abs(i_blocks_na-i_sleep_na)/i_sleep_na'
.end
