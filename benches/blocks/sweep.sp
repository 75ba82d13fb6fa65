* sweep.sp  read margin of one bitcell against line level
* ============================================================================

* ----------------------------------------------------------------------------
* Cell in read, lines held at the swept level
* ----------------------------------------------------------------------------
Vdd     vdd      0         {vdd}
Vwl     wl       0         {vdd}
Vline   line     0         {vdd}
Rbl     line     bl        100
Rblb    line     blb       100
Xcell   bl blb wl vdd 0 cb_bitcell

* ----------------------------------------------------------------------------
* Butterfly drive along the diagonal
* ----------------------------------------------------------------------------
* Each source forces one storage node to the other node plus or minus diag,
* so a sweep of diag walks one half-cell curve along lines of slope one.
* The unused source is parked behind 1 Tohm.
Vdiag   diag     0         0
Bq      qdrive   0         v = v(diag) + v(xcell.qb)
Rq      qdrive   xcell.q   1e12
Bqb     qbdrive  0         v = v(xcell.q) - v(diag)
Rqb     qbdrive  xcell.qb  1e12

.control
op
set supply = "$&v(vdd)"
let top = $supply + 0.15

foreach level 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 $supply
  if $level < $supply + 1e-6
    alter vline dc = $level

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
    echo "sweep_point = $level $&rsnm"
  end
end
.endc

.end
