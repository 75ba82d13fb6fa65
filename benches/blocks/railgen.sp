* railgen.sp  rail generator level, load, boost and sleep hold
* ============================================================================
* railgen.sp  rail generator level, load, boost and sleep hold
* ============================================================================

.include ../include/host.spice
.include ../../spice/cb_column.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
.param slow = 0.04n
.param edge = 0.05n
Vdd     vdd     0       {vdd}
Vddp    vddp    0       pwl(0 {vdd} 600n {vdd} 700n 0 1600n 0 1602n {vdd})

* ----------------------------------------------------------------------------
* Rail controls through standard cells
* ----------------------------------------------------------------------------
Vslp    slp_in  0       pwl(0 0 600n 0 {600n+slow} {vdd} 1600n {vdd} {1600n+slow} 0)
Vboost  bst_in  0       pwl(0 0 400n 0 {400n+slow} {vdd} 420n {vdd} {420n+slow} 0
+                           1600n 0 {1600n+slow} {vdd} 1605n {vdd} {1605n+slow} 0)
Xbslp   slp     slp_in  vdd 0 sg13g2_buf_1
Xbbst   boost   bst_in  vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Column controls through standard cells
* ----------------------------------------------------------------------------
* Eighteen accesses at 100 MHz from 200 ns: ten reads of word 3, then eight
* writes of word 5 with DIN turning over each time. Each cycle releases the
* precharge and enables the pair at its start, opens the wordline 1 ns later,
* fires the amplifiers 0.7 ns after that, closes the wordline at 5 ns and
* precharges again from 5.5 ns. In sleep the lines float, and the wake-up at
* 1600 ns precharges them again.
Vrelease rel_in  0      pulse(0 {vdd} 200n {edge} {edge} 5.5n 10n 18)
Venable  en_in   0      pulse(0 {vdd} 200n {edge} {edge} 5n 10n 18)
Vread    rd_in   0      pulse(0 {vdd} 201n {edge} {edge} 4n 10n 10)
Vsense   sae_in  0      pulse(0 {vdd} 201.7n {edge} {edge} 3.3n 10n 10)
Vwrite   wr_in   0      pulse(0 {vdd} 301n {edge} {edge} 4n 10n 8)
Vdata    din_in  0      pulse(0 {vdd} 300n {edge} {edge} 9.9n 20n 4)
Xbpreb  preb    rel_in  slp_in  vdd 0 sg13g2_or2_2
Xbpre   pre     preb    vdd 0 sg13g2_inv_4
Xbpenb  penb    en_in   vdd 0 sg13g2_inv_4
Xbwl3   wl3     rd_in   vdd 0 sg13g2_buf_4
Xbwl5   wl5     wr_in   vdd 0 sg13g2_buf_4
Xbsae   sae     sae_in  vdd 0 sg13g2_buf_4
Xbwen   wen     wr_in   vdd 0 sg13g2_buf_4
Xbdin   din     din_in  vdd 0 sg13g2_buf_1
Vlow    low     0       0

* ----------------------------------------------------------------------------
* Rail generator, host reference and sixteen columns
* ----------------------------------------------------------------------------
* The columns return their line charge to RAIL through a meter, whose
* current a capacitor of 1 pF integrates, 1 V for each pC. Each line carries
* the wiring of the drawn column, 8.5 fF on BL and 9.0 fF on BLB.
Xhost   ibias   slp     vdd 0 host_ibias
Xrail   rail ibias slp boost vddp vdd 0 cb_railgen
Xwrail  rail    0       cparasitic  c=8f
Vreturn rail    rail_col 0
Fcount  0       charge  Vreturn 1
Ccount  charge  0       1p

Xcol0   low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q0 qb0 vdd vddp 0 cb_column
Xcol1   low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q1 qb1 vdd vddp 0 cb_column
Xcol2   low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q2 qb2 vdd vddp 0 cb_column
Xcol3   low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q3 qb3 vdd vddp 0 cb_column
Xcol4   low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q4 qb4 vdd vddp 0 cb_column
Xcol5   low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q5 qb5 vdd vddp 0 cb_column
Xcol6   low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q6 qb6 vdd vddp 0 cb_column
Xcol7   low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q7 qb7 vdd vddp 0 cb_column
Xcol8   low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q8 qb8 vdd vddp 0 cb_column
Xcol9   low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q9 qb9 vdd vddp 0 cb_column
Xcol10  low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q10 qb10 vdd vddp 0 cb_column
Xcol11  low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q11 qb11 vdd vddp 0 cb_column
Xcol12  low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q12 qb12 vdd vddp 0 cb_column
Xcol13  low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q13 qb13 vdd vddp 0 cb_column
Xcol14  low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q14 qb14 vdd vddp 0 cb_column
Xcol15  low low low wl3 low wl5 low low low low low low low low low low
+       rail_col pre preb penb din wen sae q15 qb15 vdd vddp 0 cb_column

Xwbl0   xcol0.bl   0  cparasitic  c=8.5f
Xwblb0  xcol0.blb  0  cparasitic  c=9.0f
Xwbl1   xcol1.bl   0  cparasitic  c=8.5f
Xwblb1  xcol1.blb  0  cparasitic  c=9.0f
Xwbl2   xcol2.bl   0  cparasitic  c=8.5f
Xwblb2  xcol2.blb  0  cparasitic  c=9.0f
Xwbl3   xcol3.bl   0  cparasitic  c=8.5f
Xwblb3  xcol3.blb  0  cparasitic  c=9.0f
Xwbl4   xcol4.bl   0  cparasitic  c=8.5f
Xwblb4  xcol4.blb  0  cparasitic  c=9.0f
Xwbl5   xcol5.bl   0  cparasitic  c=8.5f
Xwblb5  xcol5.blb  0  cparasitic  c=9.0f
Xwbl6   xcol6.bl   0  cparasitic  c=8.5f
Xwblb6  xcol6.blb  0  cparasitic  c=9.0f
Xwbl7   xcol7.bl   0  cparasitic  c=8.5f
Xwblb7  xcol7.blb  0  cparasitic  c=9.0f
Xwbl8   xcol8.bl   0  cparasitic  c=8.5f
Xwblb8  xcol8.blb  0  cparasitic  c=9.0f
Xwbl9   xcol9.bl   0  cparasitic  c=8.5f
Xwblb9  xcol9.blb  0  cparasitic  c=9.0f
Xwbl10  xcol10.bl  0  cparasitic  c=8.5f
Xwblb10 xcol10.blb 0  cparasitic  c=9.0f
Xwbl11  xcol11.bl  0  cparasitic  c=8.5f
Xwblb11 xcol11.blb 0  cparasitic  c=9.0f
Xwbl12  xcol12.bl  0  cparasitic  c=8.5f
Xwblb12 xcol12.blb 0  cparasitic  c=9.0f
Xwbl13  xcol13.bl  0  cparasitic  c=8.5f
Xwblb13 xcol13.blb 0  cparasitic  c=9.0f
Xwbl14  xcol14.bl  0  cparasitic  c=8.5f
Xwblb14 xcol14.blb 0  cparasitic  c=9.0f
Xwbl15  xcol15.bl  0  cparasitic  c=8.5f
Xwblb15 xcol15.blb 0  cparasitic  c=9.0f

* Column c holds bit c of 0xAAAA in every word.
.ic v(rail)=0 v(charge)=0
.ic v(xcol0.xc0.q)=0 v(xcol0.xc0.qb)={vdd} v(xcol0.xc1.q)=0 v(xcol0.xc1.qb)={vdd} v(xcol0.xc2.q)=0 v(xcol0.xc2.qb)={vdd} v(xcol0.xc3.q)=0 v(xcol0.xc3.qb)={vdd}
.ic v(xcol0.xc4.q)=0 v(xcol0.xc4.qb)={vdd} v(xcol0.xc5.q)=0 v(xcol0.xc5.qb)={vdd} v(xcol0.xc6.q)=0 v(xcol0.xc6.qb)={vdd} v(xcol0.xc7.q)=0 v(xcol0.xc7.qb)={vdd}
.ic v(xcol0.xc8.q)=0 v(xcol0.xc8.qb)={vdd} v(xcol0.xc9.q)=0 v(xcol0.xc9.qb)={vdd} v(xcol0.xc10.q)=0 v(xcol0.xc10.qb)={vdd} v(xcol0.xc11.q)=0 v(xcol0.xc11.qb)={vdd}
.ic v(xcol0.xc12.q)=0 v(xcol0.xc12.qb)={vdd} v(xcol0.xc13.q)=0 v(xcol0.xc13.qb)={vdd} v(xcol0.xc14.q)=0 v(xcol0.xc14.qb)={vdd} v(xcol0.xc15.q)=0 v(xcol0.xc15.qb)={vdd}
.ic v(xcol1.xc0.q)={vdd} v(xcol1.xc0.qb)=0 v(xcol1.xc1.q)={vdd} v(xcol1.xc1.qb)=0 v(xcol1.xc2.q)={vdd} v(xcol1.xc2.qb)=0 v(xcol1.xc3.q)={vdd} v(xcol1.xc3.qb)=0
.ic v(xcol1.xc4.q)={vdd} v(xcol1.xc4.qb)=0 v(xcol1.xc5.q)={vdd} v(xcol1.xc5.qb)=0 v(xcol1.xc6.q)={vdd} v(xcol1.xc6.qb)=0 v(xcol1.xc7.q)={vdd} v(xcol1.xc7.qb)=0
.ic v(xcol1.xc8.q)={vdd} v(xcol1.xc8.qb)=0 v(xcol1.xc9.q)={vdd} v(xcol1.xc9.qb)=0 v(xcol1.xc10.q)={vdd} v(xcol1.xc10.qb)=0 v(xcol1.xc11.q)={vdd} v(xcol1.xc11.qb)=0
.ic v(xcol1.xc12.q)={vdd} v(xcol1.xc12.qb)=0 v(xcol1.xc13.q)={vdd} v(xcol1.xc13.qb)=0 v(xcol1.xc14.q)={vdd} v(xcol1.xc14.qb)=0 v(xcol1.xc15.q)={vdd} v(xcol1.xc15.qb)=0
.ic v(xcol2.xc0.q)=0 v(xcol2.xc0.qb)={vdd} v(xcol2.xc1.q)=0 v(xcol2.xc1.qb)={vdd} v(xcol2.xc2.q)=0 v(xcol2.xc2.qb)={vdd} v(xcol2.xc3.q)=0 v(xcol2.xc3.qb)={vdd}
.ic v(xcol2.xc4.q)=0 v(xcol2.xc4.qb)={vdd} v(xcol2.xc5.q)=0 v(xcol2.xc5.qb)={vdd} v(xcol2.xc6.q)=0 v(xcol2.xc6.qb)={vdd} v(xcol2.xc7.q)=0 v(xcol2.xc7.qb)={vdd}
.ic v(xcol2.xc8.q)=0 v(xcol2.xc8.qb)={vdd} v(xcol2.xc9.q)=0 v(xcol2.xc9.qb)={vdd} v(xcol2.xc10.q)=0 v(xcol2.xc10.qb)={vdd} v(xcol2.xc11.q)=0 v(xcol2.xc11.qb)={vdd}
.ic v(xcol2.xc12.q)=0 v(xcol2.xc12.qb)={vdd} v(xcol2.xc13.q)=0 v(xcol2.xc13.qb)={vdd} v(xcol2.xc14.q)=0 v(xcol2.xc14.qb)={vdd} v(xcol2.xc15.q)=0 v(xcol2.xc15.qb)={vdd}
.ic v(xcol3.xc0.q)={vdd} v(xcol3.xc0.qb)=0 v(xcol3.xc1.q)={vdd} v(xcol3.xc1.qb)=0 v(xcol3.xc2.q)={vdd} v(xcol3.xc2.qb)=0 v(xcol3.xc3.q)={vdd} v(xcol3.xc3.qb)=0
.ic v(xcol3.xc4.q)={vdd} v(xcol3.xc4.qb)=0 v(xcol3.xc5.q)={vdd} v(xcol3.xc5.qb)=0 v(xcol3.xc6.q)={vdd} v(xcol3.xc6.qb)=0 v(xcol3.xc7.q)={vdd} v(xcol3.xc7.qb)=0
.ic v(xcol3.xc8.q)={vdd} v(xcol3.xc8.qb)=0 v(xcol3.xc9.q)={vdd} v(xcol3.xc9.qb)=0 v(xcol3.xc10.q)={vdd} v(xcol3.xc10.qb)=0 v(xcol3.xc11.q)={vdd} v(xcol3.xc11.qb)=0
.ic v(xcol3.xc12.q)={vdd} v(xcol3.xc12.qb)=0 v(xcol3.xc13.q)={vdd} v(xcol3.xc13.qb)=0 v(xcol3.xc14.q)={vdd} v(xcol3.xc14.qb)=0 v(xcol3.xc15.q)={vdd} v(xcol3.xc15.qb)=0
.ic v(xcol4.xc0.q)=0 v(xcol4.xc0.qb)={vdd} v(xcol4.xc1.q)=0 v(xcol4.xc1.qb)={vdd} v(xcol4.xc2.q)=0 v(xcol4.xc2.qb)={vdd} v(xcol4.xc3.q)=0 v(xcol4.xc3.qb)={vdd}
.ic v(xcol4.xc4.q)=0 v(xcol4.xc4.qb)={vdd} v(xcol4.xc5.q)=0 v(xcol4.xc5.qb)={vdd} v(xcol4.xc6.q)=0 v(xcol4.xc6.qb)={vdd} v(xcol4.xc7.q)=0 v(xcol4.xc7.qb)={vdd}
.ic v(xcol4.xc8.q)=0 v(xcol4.xc8.qb)={vdd} v(xcol4.xc9.q)=0 v(xcol4.xc9.qb)={vdd} v(xcol4.xc10.q)=0 v(xcol4.xc10.qb)={vdd} v(xcol4.xc11.q)=0 v(xcol4.xc11.qb)={vdd}
.ic v(xcol4.xc12.q)=0 v(xcol4.xc12.qb)={vdd} v(xcol4.xc13.q)=0 v(xcol4.xc13.qb)={vdd} v(xcol4.xc14.q)=0 v(xcol4.xc14.qb)={vdd} v(xcol4.xc15.q)=0 v(xcol4.xc15.qb)={vdd}
.ic v(xcol5.xc0.q)={vdd} v(xcol5.xc0.qb)=0 v(xcol5.xc1.q)={vdd} v(xcol5.xc1.qb)=0 v(xcol5.xc2.q)={vdd} v(xcol5.xc2.qb)=0 v(xcol5.xc3.q)={vdd} v(xcol5.xc3.qb)=0
.ic v(xcol5.xc4.q)={vdd} v(xcol5.xc4.qb)=0 v(xcol5.xc5.q)={vdd} v(xcol5.xc5.qb)=0 v(xcol5.xc6.q)={vdd} v(xcol5.xc6.qb)=0 v(xcol5.xc7.q)={vdd} v(xcol5.xc7.qb)=0
.ic v(xcol5.xc8.q)={vdd} v(xcol5.xc8.qb)=0 v(xcol5.xc9.q)={vdd} v(xcol5.xc9.qb)=0 v(xcol5.xc10.q)={vdd} v(xcol5.xc10.qb)=0 v(xcol5.xc11.q)={vdd} v(xcol5.xc11.qb)=0
.ic v(xcol5.xc12.q)={vdd} v(xcol5.xc12.qb)=0 v(xcol5.xc13.q)={vdd} v(xcol5.xc13.qb)=0 v(xcol5.xc14.q)={vdd} v(xcol5.xc14.qb)=0 v(xcol5.xc15.q)={vdd} v(xcol5.xc15.qb)=0
.ic v(xcol6.xc0.q)=0 v(xcol6.xc0.qb)={vdd} v(xcol6.xc1.q)=0 v(xcol6.xc1.qb)={vdd} v(xcol6.xc2.q)=0 v(xcol6.xc2.qb)={vdd} v(xcol6.xc3.q)=0 v(xcol6.xc3.qb)={vdd}
.ic v(xcol6.xc4.q)=0 v(xcol6.xc4.qb)={vdd} v(xcol6.xc5.q)=0 v(xcol6.xc5.qb)={vdd} v(xcol6.xc6.q)=0 v(xcol6.xc6.qb)={vdd} v(xcol6.xc7.q)=0 v(xcol6.xc7.qb)={vdd}
.ic v(xcol6.xc8.q)=0 v(xcol6.xc8.qb)={vdd} v(xcol6.xc9.q)=0 v(xcol6.xc9.qb)={vdd} v(xcol6.xc10.q)=0 v(xcol6.xc10.qb)={vdd} v(xcol6.xc11.q)=0 v(xcol6.xc11.qb)={vdd}
.ic v(xcol6.xc12.q)=0 v(xcol6.xc12.qb)={vdd} v(xcol6.xc13.q)=0 v(xcol6.xc13.qb)={vdd} v(xcol6.xc14.q)=0 v(xcol6.xc14.qb)={vdd} v(xcol6.xc15.q)=0 v(xcol6.xc15.qb)={vdd}
.ic v(xcol7.xc0.q)={vdd} v(xcol7.xc0.qb)=0 v(xcol7.xc1.q)={vdd} v(xcol7.xc1.qb)=0 v(xcol7.xc2.q)={vdd} v(xcol7.xc2.qb)=0 v(xcol7.xc3.q)={vdd} v(xcol7.xc3.qb)=0
.ic v(xcol7.xc4.q)={vdd} v(xcol7.xc4.qb)=0 v(xcol7.xc5.q)={vdd} v(xcol7.xc5.qb)=0 v(xcol7.xc6.q)={vdd} v(xcol7.xc6.qb)=0 v(xcol7.xc7.q)={vdd} v(xcol7.xc7.qb)=0
.ic v(xcol7.xc8.q)={vdd} v(xcol7.xc8.qb)=0 v(xcol7.xc9.q)={vdd} v(xcol7.xc9.qb)=0 v(xcol7.xc10.q)={vdd} v(xcol7.xc10.qb)=0 v(xcol7.xc11.q)={vdd} v(xcol7.xc11.qb)=0
.ic v(xcol7.xc12.q)={vdd} v(xcol7.xc12.qb)=0 v(xcol7.xc13.q)={vdd} v(xcol7.xc13.qb)=0 v(xcol7.xc14.q)={vdd} v(xcol7.xc14.qb)=0 v(xcol7.xc15.q)={vdd} v(xcol7.xc15.qb)=0
.ic v(xcol8.xc0.q)=0 v(xcol8.xc0.qb)={vdd} v(xcol8.xc1.q)=0 v(xcol8.xc1.qb)={vdd} v(xcol8.xc2.q)=0 v(xcol8.xc2.qb)={vdd} v(xcol8.xc3.q)=0 v(xcol8.xc3.qb)={vdd}
.ic v(xcol8.xc4.q)=0 v(xcol8.xc4.qb)={vdd} v(xcol8.xc5.q)=0 v(xcol8.xc5.qb)={vdd} v(xcol8.xc6.q)=0 v(xcol8.xc6.qb)={vdd} v(xcol8.xc7.q)=0 v(xcol8.xc7.qb)={vdd}
.ic v(xcol8.xc8.q)=0 v(xcol8.xc8.qb)={vdd} v(xcol8.xc9.q)=0 v(xcol8.xc9.qb)={vdd} v(xcol8.xc10.q)=0 v(xcol8.xc10.qb)={vdd} v(xcol8.xc11.q)=0 v(xcol8.xc11.qb)={vdd}
.ic v(xcol8.xc12.q)=0 v(xcol8.xc12.qb)={vdd} v(xcol8.xc13.q)=0 v(xcol8.xc13.qb)={vdd} v(xcol8.xc14.q)=0 v(xcol8.xc14.qb)={vdd} v(xcol8.xc15.q)=0 v(xcol8.xc15.qb)={vdd}
.ic v(xcol9.xc0.q)={vdd} v(xcol9.xc0.qb)=0 v(xcol9.xc1.q)={vdd} v(xcol9.xc1.qb)=0 v(xcol9.xc2.q)={vdd} v(xcol9.xc2.qb)=0 v(xcol9.xc3.q)={vdd} v(xcol9.xc3.qb)=0
.ic v(xcol9.xc4.q)={vdd} v(xcol9.xc4.qb)=0 v(xcol9.xc5.q)={vdd} v(xcol9.xc5.qb)=0 v(xcol9.xc6.q)={vdd} v(xcol9.xc6.qb)=0 v(xcol9.xc7.q)={vdd} v(xcol9.xc7.qb)=0
.ic v(xcol9.xc8.q)={vdd} v(xcol9.xc8.qb)=0 v(xcol9.xc9.q)={vdd} v(xcol9.xc9.qb)=0 v(xcol9.xc10.q)={vdd} v(xcol9.xc10.qb)=0 v(xcol9.xc11.q)={vdd} v(xcol9.xc11.qb)=0
.ic v(xcol9.xc12.q)={vdd} v(xcol9.xc12.qb)=0 v(xcol9.xc13.q)={vdd} v(xcol9.xc13.qb)=0 v(xcol9.xc14.q)={vdd} v(xcol9.xc14.qb)=0 v(xcol9.xc15.q)={vdd} v(xcol9.xc15.qb)=0
.ic v(xcol10.xc0.q)=0 v(xcol10.xc0.qb)={vdd} v(xcol10.xc1.q)=0 v(xcol10.xc1.qb)={vdd} v(xcol10.xc2.q)=0 v(xcol10.xc2.qb)={vdd} v(xcol10.xc3.q)=0 v(xcol10.xc3.qb)={vdd}
.ic v(xcol10.xc4.q)=0 v(xcol10.xc4.qb)={vdd} v(xcol10.xc5.q)=0 v(xcol10.xc5.qb)={vdd} v(xcol10.xc6.q)=0 v(xcol10.xc6.qb)={vdd} v(xcol10.xc7.q)=0 v(xcol10.xc7.qb)={vdd}
.ic v(xcol10.xc8.q)=0 v(xcol10.xc8.qb)={vdd} v(xcol10.xc9.q)=0 v(xcol10.xc9.qb)={vdd} v(xcol10.xc10.q)=0 v(xcol10.xc10.qb)={vdd} v(xcol10.xc11.q)=0 v(xcol10.xc11.qb)={vdd}
.ic v(xcol10.xc12.q)=0 v(xcol10.xc12.qb)={vdd} v(xcol10.xc13.q)=0 v(xcol10.xc13.qb)={vdd} v(xcol10.xc14.q)=0 v(xcol10.xc14.qb)={vdd} v(xcol10.xc15.q)=0 v(xcol10.xc15.qb)={vdd}
.ic v(xcol11.xc0.q)={vdd} v(xcol11.xc0.qb)=0 v(xcol11.xc1.q)={vdd} v(xcol11.xc1.qb)=0 v(xcol11.xc2.q)={vdd} v(xcol11.xc2.qb)=0 v(xcol11.xc3.q)={vdd} v(xcol11.xc3.qb)=0
.ic v(xcol11.xc4.q)={vdd} v(xcol11.xc4.qb)=0 v(xcol11.xc5.q)={vdd} v(xcol11.xc5.qb)=0 v(xcol11.xc6.q)={vdd} v(xcol11.xc6.qb)=0 v(xcol11.xc7.q)={vdd} v(xcol11.xc7.qb)=0
.ic v(xcol11.xc8.q)={vdd} v(xcol11.xc8.qb)=0 v(xcol11.xc9.q)={vdd} v(xcol11.xc9.qb)=0 v(xcol11.xc10.q)={vdd} v(xcol11.xc10.qb)=0 v(xcol11.xc11.q)={vdd} v(xcol11.xc11.qb)=0
.ic v(xcol11.xc12.q)={vdd} v(xcol11.xc12.qb)=0 v(xcol11.xc13.q)={vdd} v(xcol11.xc13.qb)=0 v(xcol11.xc14.q)={vdd} v(xcol11.xc14.qb)=0 v(xcol11.xc15.q)={vdd} v(xcol11.xc15.qb)=0
.ic v(xcol12.xc0.q)=0 v(xcol12.xc0.qb)={vdd} v(xcol12.xc1.q)=0 v(xcol12.xc1.qb)={vdd} v(xcol12.xc2.q)=0 v(xcol12.xc2.qb)={vdd} v(xcol12.xc3.q)=0 v(xcol12.xc3.qb)={vdd}
.ic v(xcol12.xc4.q)=0 v(xcol12.xc4.qb)={vdd} v(xcol12.xc5.q)=0 v(xcol12.xc5.qb)={vdd} v(xcol12.xc6.q)=0 v(xcol12.xc6.qb)={vdd} v(xcol12.xc7.q)=0 v(xcol12.xc7.qb)={vdd}
.ic v(xcol12.xc8.q)=0 v(xcol12.xc8.qb)={vdd} v(xcol12.xc9.q)=0 v(xcol12.xc9.qb)={vdd} v(xcol12.xc10.q)=0 v(xcol12.xc10.qb)={vdd} v(xcol12.xc11.q)=0 v(xcol12.xc11.qb)={vdd}
.ic v(xcol12.xc12.q)=0 v(xcol12.xc12.qb)={vdd} v(xcol12.xc13.q)=0 v(xcol12.xc13.qb)={vdd} v(xcol12.xc14.q)=0 v(xcol12.xc14.qb)={vdd} v(xcol12.xc15.q)=0 v(xcol12.xc15.qb)={vdd}
.ic v(xcol13.xc0.q)={vdd} v(xcol13.xc0.qb)=0 v(xcol13.xc1.q)={vdd} v(xcol13.xc1.qb)=0 v(xcol13.xc2.q)={vdd} v(xcol13.xc2.qb)=0 v(xcol13.xc3.q)={vdd} v(xcol13.xc3.qb)=0
.ic v(xcol13.xc4.q)={vdd} v(xcol13.xc4.qb)=0 v(xcol13.xc5.q)={vdd} v(xcol13.xc5.qb)=0 v(xcol13.xc6.q)={vdd} v(xcol13.xc6.qb)=0 v(xcol13.xc7.q)={vdd} v(xcol13.xc7.qb)=0
.ic v(xcol13.xc8.q)={vdd} v(xcol13.xc8.qb)=0 v(xcol13.xc9.q)={vdd} v(xcol13.xc9.qb)=0 v(xcol13.xc10.q)={vdd} v(xcol13.xc10.qb)=0 v(xcol13.xc11.q)={vdd} v(xcol13.xc11.qb)=0
.ic v(xcol13.xc12.q)={vdd} v(xcol13.xc12.qb)=0 v(xcol13.xc13.q)={vdd} v(xcol13.xc13.qb)=0 v(xcol13.xc14.q)={vdd} v(xcol13.xc14.qb)=0 v(xcol13.xc15.q)={vdd} v(xcol13.xc15.qb)=0
.ic v(xcol14.xc0.q)=0 v(xcol14.xc0.qb)={vdd} v(xcol14.xc1.q)=0 v(xcol14.xc1.qb)={vdd} v(xcol14.xc2.q)=0 v(xcol14.xc2.qb)={vdd} v(xcol14.xc3.q)=0 v(xcol14.xc3.qb)={vdd}
.ic v(xcol14.xc4.q)=0 v(xcol14.xc4.qb)={vdd} v(xcol14.xc5.q)=0 v(xcol14.xc5.qb)={vdd} v(xcol14.xc6.q)=0 v(xcol14.xc6.qb)={vdd} v(xcol14.xc7.q)=0 v(xcol14.xc7.qb)={vdd}
.ic v(xcol14.xc8.q)=0 v(xcol14.xc8.qb)={vdd} v(xcol14.xc9.q)=0 v(xcol14.xc9.qb)={vdd} v(xcol14.xc10.q)=0 v(xcol14.xc10.qb)={vdd} v(xcol14.xc11.q)=0 v(xcol14.xc11.qb)={vdd}
.ic v(xcol14.xc12.q)=0 v(xcol14.xc12.qb)={vdd} v(xcol14.xc13.q)=0 v(xcol14.xc13.qb)={vdd} v(xcol14.xc14.q)=0 v(xcol14.xc14.qb)={vdd} v(xcol14.xc15.q)=0 v(xcol14.xc15.qb)={vdd}
.ic v(xcol15.xc0.q)={vdd} v(xcol15.xc0.qb)=0 v(xcol15.xc1.q)={vdd} v(xcol15.xc1.qb)=0 v(xcol15.xc2.q)={vdd} v(xcol15.xc2.qb)=0 v(xcol15.xc3.q)={vdd} v(xcol15.xc3.qb)=0
.ic v(xcol15.xc4.q)={vdd} v(xcol15.xc4.qb)=0 v(xcol15.xc5.q)={vdd} v(xcol15.xc5.qb)=0 v(xcol15.xc6.q)={vdd} v(xcol15.xc6.qb)=0 v(xcol15.xc7.q)={vdd} v(xcol15.xc7.qb)=0
.ic v(xcol15.xc8.q)={vdd} v(xcol15.xc8.qb)=0 v(xcol15.xc9.q)={vdd} v(xcol15.xc9.qb)=0 v(xcol15.xc10.q)={vdd} v(xcol15.xc10.qb)=0 v(xcol15.xc11.q)={vdd} v(xcol15.xc11.qb)=0
.ic v(xcol15.xc12.q)={vdd} v(xcol15.xc12.qb)=0 v(xcol15.xc13.q)={vdd} v(xcol15.xc13.qb)=0 v(xcol15.xc14.q)={vdd} v(xcol15.xc14.qb)=0 v(xcol15.xc15.q)={vdd} v(xcol15.xc15.qb)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The step is capped at 0.1 ns. At tt a cap of 1 ns moved the RAIL error
* after the wake-up by 1.8 mV, and one of 0.05 ns moved no RAIL figure by
* more than 0.5 mV.
.tran 0.1n 1700n 0 0.1n
.save v(rail) v(ibias) v(vddp) i(vddp) v(vdd) v(charge)
+     v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+     v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+     v(xcol0.xc5.q) v(xcol1.xc5.q) v(xcol2.xc5.q) v(xcol3.xc5.q)
+     v(xcol4.xc5.q) v(xcol5.xc5.q) v(xcol6.xc5.q) v(xcol7.xc5.q)
+     v(xcol8.xc5.q) v(xcol9.xc5.q) v(xcol10.xc5.q) v(xcol11.xc5.q)
+     v(xcol12.xc5.q) v(xcol13.xc5.q) v(xcol14.xc5.q) v(xcol15.xc5.q)

.control
run
let supply = v(vdd)[0]
let half   = supply / 2

* Level, then the charge the columns return and RAIL just before the next
* release, after the reads and after the writes
meas tran rail_level   find v(rail) at=190n
meas tran ivddp        avg i(vddp) from=150n to=190n
meas tran charge_start find v(charge) at=200n
meas tran charge_read  find v(charge) at=300n
meas tran charge_write find v(charge) at=380n
meas tran rail_read    find v(rail) at=299.9n
meas tran rail_write   find v(rail) at=379.9n

* Boost, sleep hold and wake-up
meas tran rail_boost   min v(rail) from=400n to=425n
meas tran rail_sleep0  find v(rail) at=700n
meas tran rail_sleep1  find v(rail) at=1600n
meas tran ibias_sleep  find v(ibias) at=1590n
meas tran rail_wake    find v(rail) at=1610n
meas tran rail_settle  find v(rail) at=1690n

* The last read gives bit c of 0xAAAA on each amplifier, and the last write
* leaves 0 in word 5 of every column.
let errors = 0
foreach col 0 2 4 6 8 10 12 14
  meas tran read_col$col  find v(q$col) at=294.9n
  meas tran write_col$col find v(xcol{$col}.xc5.q) at=379.9n
  if length(read_col$col) = 1 & length(write_col$col) = 1
    if read_col$col > half | write_col$col > half
      let errors = errors + 1
    end
  else
    let errors = errors + 1
  end
end
foreach col 1 3 5 7 9 11 13 15
  meas tran read_col$col  find v(q$col) at=294.9n
  meas tran write_col$col find v(xcol{$col}.xc5.q) at=379.9n
  if length(read_col$col) = 1 & length(write_col$col) = 1
    if read_col$col < half | write_col$col > half
      let errors = errors + 1
    end
  else
    let errors = errors + 1
  end
end

* Figures, or none and a failed run where a measure is missing
if length(rail_level) = 1 & length(ivddp) = 1 & length(charge_start) = 1 & length(charge_read) = 1 & length(charge_write) = 1 & length(rail_read) = 1 & length(rail_write) = 1 & length(rail_boost) = 1 & length(rail_sleep0) = 1 & length(rail_sleep1) = 1 & length(ibias_sleep) = 1 & length(rail_wake) = 1 & length(rail_settle) = 1
  let ratio            = rail_level / supply
  let diode_ua         = -1e6 * ivddp
  let return_read_ua   = -1e-6 * (charge_read - charge_start) / 100e-9
  let return_write_ua  = -1e-6 * (charge_write - charge_read) / 80e-9
  let read_shift_mv    = 1000 * (rail_read - rail_level)
  let write_shift_mv   = 1000 * (rail_write - rail_level)
  let boost_mv         = 1000 * (rail_boost - rail_level)
  let droop_mv         = 1000 * (rail_sleep1 - rail_sleep0)
  let wake_mv          = 1000 * (rail_wake - rail_settle)
  echo "rail_v = $&rail_level"
  echo "rail_ratio = $&ratio"
  echo "diode_ua = $&diode_ua"
  echo "return_read_ua = $&return_read_ua"
  echo "return_write_ua = $&return_write_ua"
  echo "read_shift_mv = $&read_shift_mv"
  echo "write_shift_mv = $&write_shift_mv"
  echo "boost_shift_mv = $&boost_mv"
  echo "sleep_droop_mv = $&droop_mv"
  echo "ibias_sleep_v = $&ibias_sleep"
  echo "wake_error_mv = $&wake_mv"
  echo "column_errors = $&errors"
else
  echo "railgen: a level or current was not measured"
  quit 1
end
quit 0
.endc

.end
