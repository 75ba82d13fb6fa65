* sense.sp  cb_sense resolution and offset
* ============================================================================
* sense.sp  sense amplifier resolution, speed and offset
* ============================================================================

.param split = 0.03
.param cycle = 5n

* ----------------------------------------------------------------------------
* Supplies and SAE
* ----------------------------------------------------------------------------
* SAE comes from cb_sachain with the load of a row, 16 amplifiers and 20 fF
* of wire. Eight amplifiers are measured and eight are dummies.
Vdd     vdd     0       {vdd}
Vwle    wle_in  0       pulse(0 {vdd} 1n 50p 50p 2.5n {cycle})
Xbwle   wle     wle_in  vdd 0   sg13g2_buf_1
Xchain  wle vdd sae vdd 0       cb_sachain
Xwire   sae     0               cparasitic C=20f

* ----------------------------------------------------------------------------
* Line pairs at three common modes
* ----------------------------------------------------------------------------
* Each line is a source behind 20k and 18 fF, so kickback lands on a line
* of about the column's capacitance instead of an ideal source.
.subckt line src out
R1      src     out     20k
C1      out     0       18f
.ends

Vlo_p   lo_p    0       {0.5 + split/2}
Vlo_n   lo_n    0       {0.5 - split/2}
Vmid_p  mid_p   0       {0.8 + split/2}
Vmid_n  mid_n   0       {0.8 - split/2}
Vtop_p  top_p   0       {vdd}
Vtop_n  top_n   0       {vdd - split}

Xl1     lo_p    bl1     line
Xl2     lo_n    blb1    line
Xl3     lo_n    bl2     line
Xl4     lo_p    blb2    line
Xl5     mid_p   bl3     line
Xl6     mid_n   blb3    line
Xl7     mid_n   bl4     line
Xl8     mid_p   blb4    line
Xl9     top_p   bl5     line
Xl10    top_n   blb5    line
Xl11    top_n   bl6     line
Xl12    top_p   blb6    line

* ----------------------------------------------------------------------------
* Offset staircase
* ----------------------------------------------------------------------------
* BL7 stays at 0.8 V and BLB7 steps from 40 mV above it to 40 mV below,
* 2 mV a cycle, so the first cycle in which QB7 falls gives the offset.
* BL8 and BLB8 repeat it 40 mV under VDD.
Vcm     cm      0       0.8
Vcmtop  cmtop   0       {vdd - 0.04}
Vsteptop cmtop  steptop pwl(
+ 0n -0.04 5n -0.04 5.1n -0.038 10n -0.038 10.1n -0.036 15n -0.036 15.1n -0.034 20n -0.034
+ 20.1n -0.032 25n -0.032 25.1n -0.03 30n -0.03 30.1n -0.028 35n -0.028 35.1n -0.026 40n -0.026
+ 40.1n -0.024 45n -0.024 45.1n -0.022 50n -0.022 50.1n -0.02 55n -0.02 55.1n -0.018 60n -0.018
+ 60.1n -0.016 65n -0.016 65.1n -0.014 70n -0.014 70.1n -0.012 75n -0.012 75.1n -0.01 80n -0.01
+ 80.1n -0.008 85n -0.008 85.1n -0.006 90n -0.006 90.1n -0.004 95n -0.004 95.1n -0.002
+ 100n -0.002 100.1n 0 105n 0 105.1n 0.002 110n 0.002 110.1n 0.004 115n 0.004 115.1n 0.006
+ 120n 0.006 120.1n 0.008 125n 0.008 125.1n 0.01 130n 0.01 130.1n 0.012 135n 0.012 135.1n 0.014
+ 140n 0.014 140.1n 0.016 145n 0.016 145.1n 0.018 150n 0.018 150.1n 0.02 155n 0.02 155.1n 0.022
+ 160n 0.022 160.1n 0.024 165n 0.024 165.1n 0.026 170n 0.026 170.1n 0.028 175n 0.028 175.1n 0.03
+ 180n 0.03 180.1n 0.032 185n 0.032 185.1n 0.034 190n 0.034 190.1n 0.036 195n 0.036 195.1n 0.038
+ 200n 0.038 200.1n 0.04 205n 0.04
+ )
Vstep   cm      step    pwl(
+ 0n -0.04 5n -0.04 5.1n -0.038 10n -0.038 10.1n -0.036 15n -0.036 15.1n -0.034 20n -0.034
+ 20.1n -0.032 25n -0.032 25.1n -0.03 30n -0.03 30.1n -0.028 35n -0.028 35.1n -0.026 40n -0.026
+ 40.1n -0.024 45n -0.024 45.1n -0.022 50n -0.022 50.1n -0.02 55n -0.02 55.1n -0.018 60n -0.018
+ 60.1n -0.016 65n -0.016 65.1n -0.014 70n -0.014 70.1n -0.012 75n -0.012 75.1n -0.01 80n -0.01
+ 80.1n -0.008 85n -0.008 85.1n -0.006 90n -0.006 90.1n -0.004 95n -0.004 95.1n -0.002
+ 100n -0.002 100.1n 0 105n 0 105.1n 0.002 110n 0.002 110.1n 0.004 115n 0.004 115.1n 0.006
+ 120n 0.006 120.1n 0.008 125n 0.008 125.1n 0.01 130n 0.01 130.1n 0.012 135n 0.012 135.1n 0.014
+ 140n 0.014 140.1n 0.016 145n 0.016 145.1n 0.018 150n 0.018 150.1n 0.02 155n 0.02 155.1n 0.022
+ 160n 0.022 160.1n 0.024 165n 0.024 165.1n 0.026 170n 0.026 170.1n 0.028 175n 0.028 175.1n 0.03
+ 180n 0.03 180.1n 0.032 185n 0.032 185.1n 0.034 190n 0.034 190.1n 0.036 195n 0.036 195.1n 0.038
+ 200n 0.038 200.1n 0.04 205n 0.04
+ )
Xl13    cm      bl7     line
Xl14    step    blb7    line
Xl15    cmtop   bl8     line
Xl16    steptop blb8    line

* ----------------------------------------------------------------------------
* Amplifiers and their next stage
* ----------------------------------------------------------------------------
Xs1     bl1 blb1 sae q1 qb1 vdd 0   cb_sense
Xs2     bl2 blb2 sae q2 qb2 vdd 0   cb_sense
Xs3     bl3 blb3 sae q3 qb3 vdd 0   cb_sense
Xs4     bl4 blb4 sae q4 qb4 vdd 0   cb_sense
Xs5     bl5 blb5 sae q5 qb5 vdd 0   cb_sense
Xs6     bl6 blb6 sae q6 qb6 vdd 0   cb_sense
Xs7     bl7 blb7 sae q7 qb7 vdd 0   cb_sense
Xs8     bl8 blb8 sae q8 qb8 vdd 0   cb_sense

Xs9     top_p top_n sae q9 qb9 vdd 0  cb_sense
Xs10    top_p top_n sae q10 qb10 vdd 0  cb_sense
Xs11    top_p top_n sae q11 qb11 vdd 0  cb_sense
Xs12    top_p top_n sae q12 qb12 vdd 0  cb_sense
Xs13    top_p top_n sae q13 qb13 vdd 0  cb_sense
Xs14    top_p top_n sae q14 qb14 vdd 0  cb_sense
Xs15    top_p top_n sae q15 qb15 vdd 0  cb_sense
Xs16    top_p top_n sae q16 qb16 vdd 0  cb_sense

Vslp    slp     0       0
Xd1     q1 qb1 slp dout1 vdd 0      cb_dout
Xd2     q2 qb2 slp dout2 vdd 0      cb_dout
Xd3     q3 qb3 slp dout3 vdd 0      cb_dout
Xd4     q4 qb4 slp dout4 vdd 0      cb_dout
Xd5     q5 qb5 slp dout5 vdd 0      cb_dout
Xd6     q6 qb6 slp dout6 vdd 0      cb_dout
Xd7     q7 qb7 slp dout7 vdd 0      cb_dout
Xd8     q8 qb8 slp dout8 vdd 0      cb_dout

* ----------------------------------------------------------------------------
* Simulation
* ----------------------------------------------------------------------------
.save v(sae) v(cm) v(step) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5)
.save v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
.save v(q6) v(qb6) v(q7) v(qb7) v(cmtop) v(steptop) v(q8) v(qb8)
.tran 50p 206n

* ----------------------------------------------------------------------------
* Resolution at three common modes
* ----------------------------------------------------------------------------
* The losing output dips during the decision, so a wrong decision is judged
* on DOUT after SAE has fallen, not on the dip.
.meas tran t_sae    when v(sae)='vdd/2'  rise=1
.meas tran t_1      when v(qb1)='vdd/2'  fall=1
.meas tran t_2      when v(q2)='vdd/2'   fall=1
.meas tran t_3      when v(qb3)='vdd/2'  fall=1
.meas tran t_4      when v(q4)='vdd/2'   fall=1
.meas tran t_5      when v(qb5)='vdd/2'  fall=1
.meas tran t_6      when v(q6)='vdd/2'   fall=1
.meas tran keep_1   min v(q1)   from=1n  to=4.5n
.meas tran keep_2   min v(qb2)  from=1n  to=4.5n
.meas tran keep_3   min v(q3)   from=1n  to=4.5n
.meas tran keep_4   min v(qb4)  from=1n  to=4.5n
.meas tran keep_5   min v(q5)   from=1n  to=4.5n
.meas tran keep_6   min v(qb6)  from=1n  to=4.5n
.meas tran dout_1   find v(dout1)  at=4.5n
.meas tran dout_2   find v(dout2)  at=4.5n
.meas tran dout_3   find v(dout3)  at=4.5n
.meas tran dout_4   find v(dout4)  at=4.5n
.meas tran dout_5   find v(dout5)  at=4.5n
.meas tran dout_6   find v(dout6)  at=4.5n
.meas tran reset_1  min v(qb1)  from=4.9n to=6.9n

.meas tran t_resolve_lo_p_ns   param='(t_1 - t_sae)*1e9'
.meas tran t_resolve_lo_n_ns   param='(t_2 - t_sae)*1e9'
.meas tran t_resolve_mid_p_ns  param='(t_3 - t_sae)*1e9'
.meas tran t_resolve_mid_n_ns  param='(t_4 - t_sae)*1e9'
.meas tran t_resolve_top_p_ns  param='(t_5 - t_sae)*1e9'
.meas tran t_resolve_top_n_ns  param='(t_6 - t_sae)*1e9'
.meas tran t_resolve_ns        param='max(max(max(t_1, t_2), max(t_3, t_4)), max(t_5, t_6))*1e9 - t_sae*1e9'
.meas tran dip_v               param='min(min(min(keep_1, keep_2), min(keep_3, keep_4)), min(keep_5, keep_6))'
.meas tran wrong_outputs       param='(dout_1 < vdd/2) + (dout_2 > vdd/2) + (dout_3 < vdd/2) + (dout_4 > vdd/2) + (dout_5 < vdd/2) + (dout_6 > vdd/2) + (reset_1 < 0.9*vdd)'

.meas tran sae_10             when v(sae)='0.1*vdd'  rise=1
.meas tran sae_90             when v(sae)='0.9*vdd'  rise=1
.meas tran t_sae_rise_ps      param='(sae_90 - sae_10)*1e12'

* ----------------------------------------------------------------------------
* Offset
* ----------------------------------------------------------------------------
* The step source holds the programmed split, free of kickback. The figure is
* the middle of the 2 mV step in which the decision turns.
.meas tran offset_mid_mv find par('(v(cm) - v(step))*1e3 - 1')       when v(qb7)='vdd/5' fall=1
.meas tran offset_top_mv find par('(v(cmtop) - v(steptop))*1e3 - 1') when v(qb8)='vdd/5' fall=1
.end
