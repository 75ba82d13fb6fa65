* header.sp  wake, access droop and sleep leakage of cb_header
* ============================================================================
* header.sp  wake, access droop and sleep leakage of cb_header
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and sleep control
* ----------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vddoff  vddoff  0       {vdd}
Vsleep  sleep   0       pulse(0 {vdd} 1n 50p 50p 20n 40n)
Xinv    sleepb  sleep   vdd     0       sg13g2_inv_1
Xslp    slp     sleepb  vdd     0       sg13g2_buf_1

* ----------------------------------------------------------------------------
* Header in wake and access
* ----------------------------------------------------------------------------
* The periphery is an estimated 1 pF with two access pulses: 10 mA for 150 ps
* (1.5 pC, about three times the access charge of the power budget) and
* 20 mA for 250 ps (4.5 pC), the upper estimate of the access peak.
Xhead   vdd     vddp    slp     cb_header
Xperi   vddp    0       cparasitic  c=1p
Iacc    vddp    0       pwl(0 0 6n 0 6.05n 10m 6.15n 10m 6.2n 0)
Ipeak   vddp    0       pwl(0 0 9n 0 9.05n 20m 9.25n 20m 9.3n 0)

* ----------------------------------------------------------------------------
* Header off, VDDP at ground
* ----------------------------------------------------------------------------
Xoff    vddoff  0       slpoff  cb_header
Xoffb   slpoff  vddoff  vddoff  0       sg13g2_buf_1

.save v(vdd) v(vddp) v(slp) i(vddoff) i(vdd)
.ic v(vddp)=0
.tran 20p 14n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
run
let level = 0.95 * v(vdd)[0]
meas tran t_slp when v(slp)=0.6 fall=1
meas tran t_95 when v(vddp)=$&level rise=1
meas tran vacc min v(vddp) from=6n to=8n
meas tran vpeak min v(vddp) from=9n to=11n
meas tran vidle find v(vddp) at=5.9n
meas tran ioff avg i(vddoff) from=12n to=14n
let wake_ns = (t_95 - t_slp) * 1e9
let droop_mv = (vidle - vacc) * 1e3
let droop_peak_mv = (vidle - vpeak) * 1e3
let off_na = -ioff * 1e9
print wake_ns droop_mv droop_peak_mv off_na
.endc
.end
