* logic.sp  edge delays of the synthesised cb_logic

.include ../../build/logic/cb_logic.spice
.include ../../build/logic/cb_inreg.spice
.include ../../spice/cb_decoder.spice

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vclk    clkin   0       pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Xbclk   clk     clkin   vdd  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Wake, one write of 0xA5A5 to word 5, one read of word 5
* ----------------------------------------------------------------------------
* SLEEP falls before edge E0 at 5 ns; READY follows the fall at 10 ns, so the
* write is accepted at 15 ns and the read at 25 ns. CE drops after the read.
* DIN turns to 0xA5A5 at 12 ns and to 0x5A5A at 17 ns, after the write edge.
Vsleep  sleepin 0       pwl(0 {vdd} 2n {vdd} 2.05n 0)
Vce     cein    0       pwl(0 0 12n 0 12.05n {vdd} 32n {vdd} 32.05n 0)
Vwe     wein    0       pwl(0 0 12n 0 12.05n {vdd} 22n {vdd} 22.05n 0)
Vaddr   addrin  0       pwl(0 0 12n 0 12.05n {vdd})
Vfirst  dfirst  0       pwl(0 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0)
Vsecond dsecond 0       pwl(0 0 17n 0 17.05n {vdd})
Vlow    low     0       0

Xbsleep sleep   sleepin vdd  0  sg13g2_buf_1
Xbce    ce      cein    vdd  0  sg13g2_buf_1
Xbwe    we      wein    vdd  0  sg13g2_buf_1
Xba0    a0      addrin  vdd  0  sg13g2_buf_1
Xba1    a1      low     vdd  0  sg13g2_buf_1
Xba2    a2      addrin  vdd  0  sg13g2_buf_1
Xba3    a3      low     vdd  0  sg13g2_buf_1
Xbd0   din0   dfirst   vdd  0  sg13g2_buf_1
Xbd1   din1   dsecond  vdd  0  sg13g2_buf_1
Xbd2   din2   dfirst   vdd  0  sg13g2_buf_1
Xbd3   din3   dsecond  vdd  0  sg13g2_buf_1
Xbd4   din4   dsecond  vdd  0  sg13g2_buf_1
Xbd5   din5   dfirst   vdd  0  sg13g2_buf_1
Xbd6   din6   dsecond  vdd  0  sg13g2_buf_1
Xbd7   din7   dfirst   vdd  0  sg13g2_buf_1
Xbd8   din8   dfirst   vdd  0  sg13g2_buf_1
Xbd9   din9   dsecond  vdd  0  sg13g2_buf_1
Xbd10  din10  dfirst   vdd  0  sg13g2_buf_1
Xbd11  din11  dsecond  vdd  0  sg13g2_buf_1
Xbd12  din12  dsecond  vdd  0  sg13g2_buf_1
Xbd13  din13  dfirst   vdd  0  sg13g2_buf_1
Xbd14  din14  dsecond  vdd  0  sg13g2_buf_1
Xbd15  din15  dfirst   vdd  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Logic, decoder and header
* ----------------------------------------------------------------------------
* The decoder closes the DWL loop; the other outputs carry estimated loads of
* the column blocks they drive.
Xlogic  clk ce we sleep dwl pre pre_b pen_b wle sae_en wen boost slp ready clear load vdd 0  cb_logic
Xinreg  clk clear load a0 a1 a2 a3
+       din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+       aq0 aq1 aq2 aq3
+       dinq0 dinq1 dinq2 dinq3 dinq4 dinq5 dinq6 dinq7
+       dinq8 dinq9 dinq10 dinq11 dinq12 dinq13 dinq14 dinq15 vddp 0  cb_inreg

Xdec    aq0 aq1 aq2 aq3 wle slp
+       wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+       dwl vddp vdd 0  cb_decoder
Xhead   vdd     vddp    slp     cb_header

Xcpre   pre     0  cparasitic  c=30f
Xcpreb  pre_b   0  cparasitic  c=30f
Xcpenb  pen_b   0  cparasitic  c=16f
Xcsae   sae_en  0  cparasitic  c=3f
Xcwle   wle     0  cparasitic  c=3f
Xcwen   wen     0  cparasitic  c=20f
Xcboost boost   0  cparasitic  c=5f
Xcslp   slp     0  cparasitic  c=20f
Xcready ready   0  cparasitic  c=5f
Xcq0   dinq0   0  cparasitic  c=3f
Xcq1   dinq1   0  cparasitic  c=3f
Xcq2   dinq2   0  cparasitic  c=3f
Xcq3   dinq3   0  cparasitic  c=3f
Xcq4   dinq4   0  cparasitic  c=3f
Xcq5   dinq5   0  cparasitic  c=3f
Xcq6   dinq6   0  cparasitic  c=3f
Xcq7   dinq7   0  cparasitic  c=3f
Xcq8   dinq8   0  cparasitic  c=3f
Xcq9   dinq9   0  cparasitic  c=3f
Xcq10  dinq10  0  cparasitic  c=3f
Xcq11  dinq11  0  cparasitic  c=3f
Xcq12  dinq12  0  cparasitic  c=3f
Xcq13  dinq13  0  cparasitic  c=3f
Xcq14  dinq14  0  cparasitic  c=3f
Xcq15  dinq15  0  cparasitic  c=3f

.save v(vdd) v(clk) v(sleep) v(slp) v(ready) v(boost) v(wle) v(sae_en) v(wen)
+     v(pre) v(pre_b) v(pen_b) v(dwl) v(wl5) v(vddp) v(aq0) v(aq1) v(aq2) v(aq3)
+     v(dinq0) v(dinq1) v(dinq2) v(dinq3) v(dinq4) v(dinq5) v(dinq6) v(dinq7)
+     v(dinq8) v(dinq9) v(dinq10) v(dinq11) v(dinq12) v(dinq13) v(dinq14) v(dinq15)
.tran 20p 42n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
run
let half = 0.5 * v(vdd)[0]
let missed = 0

* Write at 15 ns, falling edge at 20 ns
let clk_wle = -1
let clk_wen = -1
let clk_preb = -1
let clk_penb = -1
let clk_pre = -1
let clk_aq = -1
let clk_wl = -1
let fall_wle = -1
let fall_dwl = -1
let fall_preb = -1
meas tran clk_wle  trig v(clk) val=$&half rise=1 td=14.5n targ v(wle)   val=$&half rise=1 td=14.5n
meas tran clk_wen  trig v(clk) val=$&half rise=1 td=14.5n targ v(wen)   val=$&half rise=1 td=14.5n
meas tran clk_preb trig v(clk) val=$&half rise=1 td=14.5n targ v(pre_b) val=$&half rise=1 td=14.5n
meas tran clk_penb trig v(clk) val=$&half rise=1 td=14.5n targ v(pen_b) val=$&half fall=1 td=14.5n
meas tran clk_pre  trig v(clk) val=$&half rise=1 td=14.5n targ v(pre)   val=$&half fall=1 td=14.5n
meas tran clk_aq   trig v(clk) val=$&half rise=1 td=14.5n targ v(aq0)   val=$&half rise=1 td=14.5n
meas tran clk_wl   trig v(clk) val=$&half rise=1 td=14.5n targ v(wl5)   val=$&half rise=1 td=14.5n
meas tran fall_wle  trig v(clk) val=$&half fall=1 td=19.5n targ v(wle)   val=$&half fall=1 td=19.5n
meas tran fall_dwl  trig v(clk) val=$&half fall=1 td=19.5n targ v(dwl)   val=$&half fall=1 td=19.5n
meas tran fall_preb trig v(clk) val=$&half fall=1 td=19.5n targ v(pre_b) val=$&half fall=1 td=19.5n

* Read at 25 ns
let clk_sae = -1
meas tran clk_sae  trig v(clk) val=$&half rise=1 td=24.5n targ v(sae_en) val=$&half rise=1 td=24.5n

* Wake: SLP and READY after the falling edge at 10 ns
let fall_slp = -1
let fall_ready = -1
meas tran fall_slp   trig v(clk) val=$&half fall=1 td=9.5n targ v(slp)   val=$&half fall=1 td=9.5n
meas tran fall_ready trig v(clk) val=$&half fall=1 td=9.5n targ v(ready) val=$&half rise=1 td=9.5n

foreach figure clk_wle clk_wen clk_preb clk_penb clk_pre clk_aq clk_wl fall_wle fall_dwl fall_preb clk_sae fall_slp fall_ready
  if $figure < 0
    let missed = missed + 1
  end
end

* Registered word: 0xA5A5 after the write edge, and still 0xA5A5 after the
* read edge, since the data register loads only for an accepted write
let first = 0
let second = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = -1
  meas tran level find v(dinq$bit) at=22n
  let first = first + weight * (level gt $&half)
  let level = -1
  meas tran level find v(dinq$bit) at=32n
  let second = second + weight * (level gt $&half)
  let weight = weight * 2
end
let address = 0
let weight = 1
foreach bit 0 1 2 3
  let level = -1
  meas tran level find v(aq$bit) at=22n
  let address = address + weight * (level gt $&half)
  let weight = weight * 2
end
let word_errors = (first ne 42405) + (second ne 42405) + (address ne 5)

let clk_wle_ps = clk_wle * 1e12
let clk_wen_ps = clk_wen * 1e12
let clk_pre_b_ps = clk_preb * 1e12
let clk_pen_b_ps = clk_penb * 1e12
let clk_pre_ps = clk_pre * 1e12
let clk_aq_ps = clk_aq * 1e12
let clk_wl_ps = clk_wl * 1e12
let clk_sae_en_ps = clk_sae * 1e12
let clkfall_wle_ps = fall_wle * 1e12
let clkfall_dwl_ps = fall_dwl * 1e12
let clkfall_pre_b_ps = fall_preb * 1e12
let clkfall_slp_ps = fall_slp * 1e12
let clkfall_ready_ps = fall_ready * 1e12
print clk_wle_ps clk_wen_ps clk_pre_b_ps clk_pen_b_ps clk_pre_ps clk_aq_ps clk_wl_ps clk_sae_en_ps
print clkfall_wle_ps clkfall_dwl_ps clkfall_pre_b_ps clkfall_slp_ps clkfall_ready_ps word_errors missed
.endc
.end
