* rsnm.sp  read static noise margin at the precharge level
* ============================================================================

.include include/host.spice
.include ../spice/cb_column.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
.param edge = 0.05n
Vdd     vdd     0       {vdd}
Vlow    low_src 0       0
Xblow   low     low_src vdd 0 sg13g2_buf_4
Xhdr    vdd     vddp    low cb_header
Xhost   ibias   low     vdd 0 host_ibias
Xrail   rail ibias low low vddp vdd 0 cb_railgen

* ----------------------------------------------------------------------------
* Column: one full-swing read of word 3, then one low phase
* ----------------------------------------------------------------------------
Vpreb   preb_in 0       pwl(0 0 20n 0 {20n+edge} {vdd} 25.5n {vdd} {25.5n+edge} 0)
Vpre    pre_in  0       pwl(0 {vdd} 20n {vdd} {20n+edge} 0 25.5n 0 {25.5n+edge} {vdd})
Vpenb   penb_in 0       pwl(0 {vdd} 20n {vdd} {20n+edge} 0 25n 0 {25n+edge} {vdd})
Vwl3    wl3_in  0       pwl(0 0 21n 0 {21n+edge} {vdd} 25n {vdd} {25n+edge} 0)
Vsae    sae_in  0       pwl(0 0 22.5n 0 {22.5n+edge} {vdd} 25n {vdd} {25n+edge} 0)
Xbpreb  preb    preb_in vdd 0 sg13g2_buf_1
Xbpre   pre     pre_in  vdd 0 sg13g2_buf_1
Xbpenb  penb    penb_in vdd 0 sg13g2_buf_1
Xbwl3   wl3     wl3_in  vdd 0 sg13g2_buf_1
Xbsae   sae     sae_in  vdd 0 sg13g2_buf_1

Xcol    low low low wl3 low low low low low low low low low low low low
+       rail pre preb penb low low sae q qb vdd vddp 0 cb_column
Xlq     q_load  q       vdd 0 sg13g2_inv_1
Xlqb    qb_load qb      vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Cell under test, lines held through 100 ohm
* ----------------------------------------------------------------------------
Vwl     wl      0       {vdd}
Vline   line    0       {vdd}
Rbl     line    bl      100
Rblb    line    blb     100
Xcell   bl blb wl vdd 0 cb_bitcell

* Butterfly drive along the diagonal
* Each source forces one storage node to the other node plus or minus diag,
* so a sweep of diag walks one half-cell curve along lines of slope one.
* The unused source is parked behind 1 Tohm.
Vdiag   diag     0         0
Bq      qdrive   0         v = v(diag) + v(xcell.qb)
Rq      qdrive   xcell.q   1e12
Bqb     qbdrive  0         v = v(xcell.q) - v(diag)
Rqb     qbdrive  xcell.qb  1e12

* ----------------------------------------------------------------------------
* Initial state of every latch
* ----------------------------------------------------------------------------
* Word 3 stores 1 and the other fifteen store 0, so the read sees the
* leakage of fifteen cells against it. A latch left without a state starts
* at its balance point and flips by a volt in one step about 1 ns in, which
* stopped ngspice in one mismatch run and made its data noise in all.
.ic v(xcol.xc0.q)=0  v(xcol.xc0.qb)={vdd}  v(xcol.xc1.q)=0  v(xcol.xc1.qb)={vdd}
+   v(xcol.xc2.q)=0  v(xcol.xc2.qb)={vdd}  v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
+   v(xcol.xc4.q)=0  v(xcol.xc4.qb)={vdd}  v(xcol.xc5.q)=0  v(xcol.xc5.qb)={vdd}
+   v(xcol.xc6.q)=0  v(xcol.xc6.qb)={vdd}  v(xcol.xc7.q)=0  v(xcol.xc7.qb)={vdd}
+   v(xcol.xc8.q)=0  v(xcol.xc8.qb)={vdd}  v(xcol.xc9.q)=0  v(xcol.xc9.qb)={vdd}
+   v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
+   v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd}
+   v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}
* Sense amplifier in reset, cell under test storing 1
.ic v(q)={vdd} v(qb)={vdd} v(xcol.xsense.xl)={vdd} v(xcol.xsense.xr)={vdd}
+   v(xcell.q)={vdd} v(xcell.qb)=0

.save v(rail) v(xcol.bl) v(xcol.blb) v(vdd) v(xcell.q) v(xcell.qb)
.tran 50p 30.2n

.control
run

* Precharge level at PRE_b release
* A stopped transient or a failed measure leaves its vector undefined, and
* an undefined vector makes the condition false, so every such case exits.
meas tran level_bl   find v(xcol.bl)  at=30n
meas tran level_blb  find v(xcol.blb) at=30n
meas tran rail_level find v(rail)     at=30n
let supply = v(vdd)[0]
let hold = max(rail_level, max(level_bl, level_blb))
if length(hold) = 1 & hold > 0.2 & hold < supply
  set hold = "$&hold"
  set supply = "$&supply"
  set rail = "$&rail_level"
else
  echo "rsnm: no precharge level at 30 ns, no figures"
  quit 1
end

* Half-cell curves, lines at the level and at VDD
* The curves go to butterfly_CASE_HALF.dat, one line a step of diag with
* diag, Q and QB, and benches/butterfly.tcl measures them.
set wr_singlescale
set wr_vecnames
foreach case 1 2
  if $case = 1
    set name = lowered
    alter vline dc = $hold
  else
    set name = supply
    alter vline dc = $supply
  end

  * right half: Q forced
  alter rq = 1m
  alter rqb = 1e12
  dc vdiag -1.5 1.5 0.01
  wrdata butterfly_{$name}_right.dat v(xcell.q) v(xcell.qb)

  * left half: QB forced
  alter rq = 1e12
  alter rqb = 1m
  dc vdiag -1.5 1.5 0.01
  wrdata butterfly_{$name}_left.dat v(xcell.q) v(xcell.qb)
end

echo "line_level_v = $hold"
echo "rail_v = $rail"
.endc

.end
