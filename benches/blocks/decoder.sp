* decoder.sp  wordline timing and glitches of cb_decoder
* ============================================================================
* decoder.sp  wordline timing and glitches of cb_decoder
* ============================================================================

.include ../../spice/cb_decoder.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vhead   vhead   0       {vdd}
Xhead   vhead   vddp    slp     cb_header

* ----------------------------------------------------------------------------
* Address and enable, changing together at each rising clock edge
* ----------------------------------------------------------------------------
* Rows 15 (before the first edge), 0, 15, 0, 5, 4, 0, 10, 15; edges at 2 ns + k x 10 ns.
Va0     ain0    0       pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd} 22n {vdd} 22.05n 0
+                           32n 0 32.05n {vdd} 42n {vdd} 42.05n 0 72n 0 72.05n {vdd})
Va1     ain1    0       pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd} 22n {vdd} 22.05n 0
+                           62n 0 62.05n {vdd})
Va2     ain2    0       pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd} 22n {vdd} 22.05n 0
+                           32n 0 32.05n {vdd} 52n {vdd} 52.05n 0 72n 0 72.05n {vdd})
Va3     ain3    0       pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd} 22n {vdd} 22.05n 0
+                           62n 0 62.05n {vdd})
Vwle    wlein   0       pulse(0 {vdd} 2n 50p 50p 4.95n 10n 8)
Vslp    slpin   0       pwl(0 0 80n 0 80.05n {vdd})

Xba0    a0      ain0    vdd     0       sg13g2_buf_1
Xba1    a1      ain1    vdd     0       sg13g2_buf_1
Xba2    a2      ain2    vdd     0       sg13g2_buf_1
Xba3    a3      ain3    vdd     0       sg13g2_buf_1
Xbwle   wle     wlein   vdd     0       sg13g2_buf_1
Xbslp   slp     slpin   vdd     0       sg13g2_buf_1

* ----------------------------------------------------------------------------
* Decoder and array gate load
* ----------------------------------------------------------------------------
* Each wordline carries the 32 AX gates of its 16 cells, source and drain on
* VSS so the gates see their largest capacitance.
Xdec    a0 a1 a2 a3 wle slp
+       wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+       dwl vddp vdd 0  cb_decoder

Xl0     wl0     0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl1     wl1     0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl2     wl2     0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl3     wl3     0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl4     wl4     0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl5     wl5     0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl6     wl6     0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl7     wl7     0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl8     wl8     0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl9     wl9     0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl10    wl10    0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl11    wl11    0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl12    wl12    0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl13    wl13    0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl14    wl14    0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32
Xl15    wl15    0  0  0  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=32

.save i(vhead) v(vdd) v(vddp) v(wle) v(slp) v(dwl) v(xdec.wled) v(xdec.p0) v(xdec.p1) v(xdec.q0) v(xdec.q1)
+     v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+     v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 25p 97n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
run
let half = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
compose row values 0 15 0 5 4 0 10 15
let k = 0
let delay_max = 0
let rise_max = 0
let fall_max = 0
let lag_min = 1
let glitch_max = -1
let missed = 0

* Selected row per cycle
foreach edge 2 12 22 32 42 52 62 72
  let start = $edge * 1e-9 - 0.5e-9
  let stop = start + 10e-9
  let r = row[k]
  foreach wl 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $wl = r
      let d = -1
      meas tran d trig v(wle) val=$&half rise=1 td=$&start targ v(wl$wl) val=$&half rise=1 td=$&start
      let t10 = -1
      let t90 = -1
      meas tran t10 when v(wl$wl)=$&low rise=1 td=$&start
      meas tran t90 when v(wl$wl)=$&high rise=1 td=$&start
      let f = -1
      meas tran f trig v(wle) val=$&half fall=1 td=$&start targ v(wl$wl) val=$&half fall=1 td=$&start
      let dwlfall = -1
      let wlfall = -1
      meas tran dwlfall when v(dwl)=$&low fall=1 td=$&start
      meas tran wlfall when v(wl$wl)=$&low fall=1 td=$&start
      if d < 0 | t10 < 0 | t90 < 0 | f < 0 | dwlfall < 0 | wlfall < 0
        let missed = missed + 1
      else
        let delay_max = max(delay_max, d)
        let rise_max = max(rise_max, t90 - t10)
        let fall_max = max(fall_max, f)
        let lag_min = min(lag_min, dwlfall - wlfall)
      end
    else
      let g = -1
      meas tran g max v(wl$wl) from=$&start to=$&stop
      let glitch_max = max(glitch_max, g)
    end
  end
  let k = k + 1
end

* Old row's predecode line falling against WLED rising
let wled12 = -1
let wled42 = -1
let wled52 = -1
let p0fall = -1
let q0fall = -1
let p1fall = -1
let q1fall = -1
meas tran wled12 when v(xdec.wled)=$&half rise=1 td=11.5n
meas tran wled42 when v(xdec.wled)=$&half rise=1 td=41.5n
meas tran wled52 when v(xdec.wled)=$&half rise=1 td=51.5n
meas tran p0fall when v(xdec.p0)=$&half fall=1 td=11.5n
meas tran q0fall when v(xdec.q0)=$&half fall=1 td=11.5n
meas tran p1fall when v(xdec.p1)=$&half fall=1 td=41.5n
meas tran q1fall when v(xdec.q1)=$&half fall=1 td=51.5n
if wled12 < 0 | wled42 < 0 | wled52 < 0 | p0fall < 0 | q0fall < 0 | p1fall < 0 | q1fall < 0
  let missed = missed + 1
end
let margin_min = min(wled12 - max(p0fall, q0fall), min(wled42 - p1fall, wled52 - q1fall))

* Clamp in sleep
let wlsleep = -1
let sleep_max = -1
foreach wl 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran wlsleep max v(wl$wl) from=80n to=96n
  let sleep_max = max(sleep_max, wlsleep)
end

* Periphery charge and droop of one access
let charge = -1
let vddpmin = -1
meas tran charge integ i(vhead) from=11.5n to=21.5n
meas tran vddpmin min v(vddp) from=11.5n to=21.5n

let vddpend = -1
meas tran vddpend find v(vddp) at=95n

let wle_wl_ps = delay_max * 1e12
let wl_rise_ps = rise_max * 1e12
let wle_wl_fall_ps = fall_max * 1e12
let dwl_lag_ps = lag_min * 1e12
let glitch_mv = glitch_max * 1e3
let wl_sleep_mv = sleep_max * 1e3
let vddp_sleep_v = vddpend
let address_margin_ps = margin_min * 1e12
let charge_pc = -charge * 1e12
let droop_mv = (v(vdd)[0] - vddpmin) * 1e3
print wle_wl_ps wl_rise_ps wle_wl_fall_ps dwl_lag_ps address_margin_ps glitch_mv
print charge_pc droop_mv wl_sleep_mv vddp_sleep_v missed
.endc
.end
