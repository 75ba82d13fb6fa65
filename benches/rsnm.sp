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

.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.save v(rail) v(xcol.bl) v(xcol.blb) v(vdd) v(xcell.q) v(xcell.qb)
.tran 50p 30.2n

.control
run

* Precharge level at PRE_b release
meas tran level_bl  find v(xcol.bl)  at=30n
meas tran level_blb find v(xcol.blb) at=30n
meas tran rail_level find v(rail)    at=30n
let hold = max(rail_level, max(level_bl, level_blb))
set hold = "$&hold"
let supply = v(vdd)[0]
set supply = "$&supply"
set rail = "$&rail_level"

foreach case 1 2
  if $case = 1
    alter vline dc = $hold
  else
    alter vline dc = $supply
  end

  * curve of the right half: Q forced
  alter rq = 1m
  alter rqb = 1e12
  dc vdiag -1.5 1.5 0.01
  set right = $curplot

  * curve of the left half: QB forced
  alter rq = 1e12
  alter rqb = 1m
  dc vdiag -1.5 1.5 0.01

  * RSNM is the side of the largest square in the smaller lobe. Along each
  * diagonal the square's side equals the Q distance between the curves;
  * its sign flips at each crossing, and the two lobes lie between the
  * first and third crossings. Fewer than three crossings means the read
  * is destructive and RSNM is taken as 0.
  let gap = v(xcell.q) - {$right}.xcell.q
  let points = length(gap)
  let k = 1
  let crossings = 0
  let lobe = abs(gap[0])
  let lobe1 = 0
  let lobe2 = 0
  while k < points
    if gap[k] * gap[k - 1] < 0
      let crossings = crossings + 1
      if crossings = 2
        let lobe1 = lobe
      end
      if crossings = 3
        let lobe2 = lobe
      end
      let lobe = 0
    end
    if abs(gap[k]) > lobe
      let lobe = abs(gap[k])
    end
    let k = k + 1
  end
  let rsnm = 0
  if crossings >= 3
    let rsnm = 1000 * min(lobe1, lobe2)
  end
  set rsnm_{$case} = "$&rsnm"
end

let lowered = $rsnm_1
let conventional = $rsnm_2
let gain = 100 * (lowered - conventional) / conventional
echo "rsnm_mv = $&lowered"
echo "rsnm_conv_mv = $&conventional"
echo "gain_pct = $&gain"
echo "line_level_v = $hold"
echo "rail_v = $rail"
.endc

.end
