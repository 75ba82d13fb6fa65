* sachain.sp  cb_sachain delay
* ============================================================================
* sachain.sp  WLE to SAE delay of the sense-enable chain
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
* The first cycle is a read, the second a write with SAE_EN low.
Vdd     vdd     0       {vdd}
Vwle    wle_in  0       pulse(0 {vdd} 1n 50p 50p 5n 10n)
Ven     en_in   0       pwl(0 0 0.5n 0 0.55n {vdd} 9n {vdd} 9.05n 0)
Xbwle   wle     wle_in  vdd 0   sg13g2_buf_1
Xben    sae_en  en_in   vdd 0   sg13g2_buf_1

* ----------------------------------------------------------------------------
* Chain and its load
* ----------------------------------------------------------------------------
Xchain  wle sae_en sae vdd 0    cb_sachain

Vbl     bl      0       {vdd}
Vblb    blb     0       {vdd - 0.1}
Xwire   sae     0               cparasitic C=20f
Xs1     bl blb sae q1 qb1 vdd 0     cb_sense
Xs2     bl blb sae q2 qb2 vdd 0     cb_sense
Xs3     bl blb sae q3 qb3 vdd 0     cb_sense
Xs4     bl blb sae q4 qb4 vdd 0     cb_sense
Xs5     bl blb sae q5 qb5 vdd 0     cb_sense
Xs6     bl blb sae q6 qb6 vdd 0     cb_sense
Xs7     bl blb sae q7 qb7 vdd 0     cb_sense
Xs8     bl blb sae q8 qb8 vdd 0     cb_sense
Xs9     bl blb sae q9 qb9 vdd 0     cb_sense
Xs10    bl blb sae q10 qb10 vdd 0   cb_sense
Xs11    bl blb sae q11 qb11 vdd 0   cb_sense
Xs12    bl blb sae q12 qb12 vdd 0   cb_sense
Xs13    bl blb sae q13 qb13 vdd 0   cb_sense
Xs14    bl blb sae q14 qb14 vdd 0   cb_sense
Xs15    bl blb sae q15 qb15 vdd 0   cb_sense
Xs16    bl blb sae q16 qb16 vdd 0   cb_sense

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.save v(wle) v(sae) v(sae_en)
.tran 20p 20n

.meas tran t_wle_rise  when v(wle)='vdd/2'  rise=1
.meas tran t_sae_rise  when v(sae)='vdd/2'  rise=1
.meas tran t_wle_fall  when v(wle)='vdd/2'  fall=1
.meas tran t_sae_fall  when v(sae)='vdd/2'  fall=1
.meas tran sae_10      when v(sae)='0.1*vdd' rise=1
.meas tran sae_90      when v(sae)='0.9*vdd' rise=1
.meas tran sae_off_max max v(sae) from=10n to=20n

.meas tran t_chain_ns     param='(t_sae_rise - t_wle_rise)*1e9'
.meas tran t_reset_ns     param='(t_sae_fall - t_wle_fall)*1e9'
.meas tran t_sae_rise_ps  param='(sae_90 - sae_10)*1e12'
.meas tran sae_disabled_v param='sae_off_max'
.end
