* ============================================================================
* macro.spice  supplies, host reference, macro and loads for macro benches
* ============================================================================

.include ../../spice/cbsram16x16.spice
.include host.spice

* Supplies: the macro alone on vdd; pin drivers, loads and the host apart
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}
vload   vload   0  {vdd}

* Host reference, off in sleep, measured into the pin
xhost   ibias_host sleep vbench 0 host_ibias
vibias  ibias_host ibias 0

* Macro
xmem    clk ce we sleep a0 a1 a2 a3
+       din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+       dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+       ready ibias vdd 0 cbsram16x16

* Output loads: 20 fF of wire and one buffer input each
xlready ready_load  ready  vload 0 sg13g2_buf_1
xl0     dout0_load  dout0  vload 0 sg13g2_buf_1
xl1     dout1_load  dout1  vload 0 sg13g2_buf_1
xl2     dout2_load  dout2  vload 0 sg13g2_buf_1
xl3     dout3_load  dout3  vload 0 sg13g2_buf_1
xl4     dout4_load  dout4  vload 0 sg13g2_buf_1
xl5     dout5_load  dout5  vload 0 sg13g2_buf_1
xl6     dout6_load  dout6  vload 0 sg13g2_buf_1
xl7     dout7_load  dout7  vload 0 sg13g2_buf_1
xl8     dout8_load  dout8  vload 0 sg13g2_buf_1
xl9     dout9_load  dout9  vload 0 sg13g2_buf_1
xl10    dout10_load dout10 vload 0 sg13g2_buf_1
xl11    dout11_load dout11 vload 0 sg13g2_buf_1
xl12    dout12_load dout12 vload 0 sg13g2_buf_1
xl13    dout13_load dout13 vload 0 sg13g2_buf_1
xl14    dout14_load dout14 vload 0 sg13g2_buf_1
xl15    dout15_load dout15 vload 0 sg13g2_buf_1
xw0     dout0  0 cparasitic c=20f
xw1     dout1  0 cparasitic c=20f
xw2     dout2  0 cparasitic c=20f
xw3     dout3  0 cparasitic c=20f
xw4     dout4  0 cparasitic c=20f
xw5     dout5  0 cparasitic c=20f
xw6     dout6  0 cparasitic c=20f
xw7     dout7  0 cparasitic c=20f
xw8     dout8  0 cparasitic c=20f
xw9     dout9  0 cparasitic c=20f
xw10    dout10 0 cparasitic c=20f
xw11    dout11 0 cparasitic c=20f
xw12    dout12 0 cparasitic c=20f
xw13    dout13 0 cparasitic c=20f
xw14    dout14 0 cparasitic c=20f
xw15    dout15 0 cparasitic c=20f
