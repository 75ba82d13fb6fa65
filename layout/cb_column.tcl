# ============================================================================
# cb_column.tcl  draws the 16-cell column cb_column in Magic
# ============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cb_column.tcl
#
# Plain paint throughout. The kit's Magic generators stack vias on every
# terminal, which broke Metal2 spacing and area at the 0.20 um widths of the
# bitcell. Channels below 0.30 um get a 0.30 um contact landing 0.07 um clear
# of the gate, so their contacts sit 0.14 um from the gate.

cellname rename (UNNAMED) cb_column
snap internal

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

set originY 0.0
set flip    1

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    global originY flip
    set ya [expr {$originY + $flip * $y1}]
    set yb [expr {$originY + $flip * $y2}]
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    box values [um $x1] [um $ya] [um $x2] [um $yb]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    global originY flip
    set ya [expr {$originY + $flip * $y1}]
    set yb [expr {$originY + $flip * $y2}]
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    box values [um $x1] [um $ya] [um $x2] [um $yb]
    label $name c $layer
    port make
}

proc hwire {layer y x1 x2 {w 0.16}} { rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc vwire {layer x y1 y2 {w 0.16}} { rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }

# Via from Metal<level> to the metal above, on 0.30 um pads
proc via {level x y} {
    set upper [expr {$level + 1}]
    rect metal$level  [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal$upper  [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level    [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Poly contact; metal h or v extends 0.05 um along one axis, sq takes a via
proc polycon {x y {metal h}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc   [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    switch $metal {
        h  { set dx 0.13; set dy 0.08 }
        v  { set dx 0.08; set dy 0.13 }
        sq { set dx 0.15; set dy 0.15 }
    }
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Contact column on a diffusion landing of height h
proc contacts {contact x yc h} {
    set n [expr {max(1, int(($h - 0.14 + 0.18) / 0.34 + 1e-6))}]
    set stack [expr {$n * 0.16 + ($n - 1) * 0.18}]
    set y [expr {$yc - $stack / 2}]
    for {set k 0} {$k < $n} {incr k} {
        rect $contact [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$y + 0.16}]
        set y [expr {$y + 0.34}]
    }
    rect metal1 [expr {$x - 0.08}] [expr {$yc - $stack/2 - 0.05}] [expr {$x + 0.08}] [expr {$yc + $stack/2 + 0.05}]
}

# One transistor, gate vertical at xg; left and right contacts sit left and
# right beyond the gate edges
proc mos {type xg yc w l {left 0.22} {right 0.22}} {
    if {$type eq "n"} { set diff ndiff; set contact ndc } else { set diff pdiff; set contact pdc }
    set h  [expr {max($w, 0.30)}]
    set gl [expr {$xg - $l/2}]
    set gr [expr {$xg + $l/2}]
    set xl [expr {$gl - $left}]
    set xr [expr {$gr + $right}]
    rect $diff [expr {$gl - 0.07}] [expr {$yc - $w/2}] [expr {$gr + 0.07}] [expr {$yc + $w/2}]
    rect $diff [expr {$xl - 0.15}] [expr {$yc - $h/2}] [expr {$gl - 0.07}] [expr {$yc + $h/2}]
    rect $diff [expr {$gr + 0.07}] [expr {$yc - $h/2}] [expr {$xr + 0.15}] [expr {$yc + $h/2}]
    rect poly $gl [expr {$yc - $w/2 - 0.18}] $gr [expr {$yc + $w/2 + 0.18}]
    contacts $contact $xl $yc $h
    contacts $contact $xr $yc $h
}

# Tie strip under a rail, contacts every 0.5 um
proc tie {type x1 x2 yc} {
    if {$type eq "p"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
    for {set x [expr {$x1 + 0.15}]} {$x + 0.23 <= $x2} {set x [expr {$x + 0.5}]} {
        rect $contact $x [expr {$yc - 0.08}] [expr {$x + 0.16}] [expr {$yc + 0.08}]
    }
}

# ----------------------------------------------------------------------------
# Column frame
# ----------------------------------------------------------------------------

set H      3.10
set ROWS   16
set TOP    [expr {$ROWS * $H}]
set BL     0.40
set BLB    2.71
set VSSX   -0.85
set VDDX   3.95
set VDDPX  4.45
set SAEX   3.80

# ----------------------------------------------------------------------------
# Bitcell: VSS rail at y 0, VDD rail at y H; odd rows mirrored so that pairs
# share both rails and their ties
# ----------------------------------------------------------------------------

proc bitcell {row} {
    global originY flip H VSSX VDDX
    if {$row % 2 == 0} {
        set originY [expr {$row * $H}]; set flip 1
    } else {
        set originY [expr {($row + 1) * $H}]; set flip -1
    }

    # rails and ties
    tie p 0.25 2.85 0.0
    hwire metal1 0.0 [expr {$VSSX - 0.15}] 2.90 0.30
    tie n 0.80 2.30 $H
    hwire metal1 $H 0.20 [expr {$VDDX + 0.15}] 0.30
    rect nwell 0.45 1.60 2.70 $H

    # pull-down and access devices, 0.20 um channel with contact landings
    rect ndiff 0.25 0.80 2.86 1.00
    foreach x {0.40 0.97 1.555 2.14 2.71} {
        rect ndiff [expr {$x - 0.15}] 0.75 [expr {$x + 0.15}] 1.05
        rect ndc   [expr {$x - 0.08}] 0.82 [expr {$x + 0.08}] 0.98
    }

    # pull-ups
    rect pdiff 0.815 2.02 2.295 2.62
    foreach x {0.965 1.555 2.145} {
        rect pdc [expr {$x - 0.08}] 2.24 [expr {$x + 0.08}] 2.40
    }

    # word line and gates
    rect poly 0.62 0.30 2.49 0.44
    rect poly 0.62 0.30 0.75 1.18
    rect poly 2.36 0.30 2.49 1.18
    rect poly 1.19 0.62 1.32 1.15
    rect poly 1.79 0.62 1.92 1.15
    rect poly 1.155 1.12 1.355 2.80
    rect poly 1.755 1.12 1.955 2.80
    rect poly 0.535 0.30 0.835 0.60
    rect pc    0.605 0.37 0.765 0.53
    rect metal1 0.555 0.37 1.15 0.53
    pin WL$row metal1 0.555 0.37 1.15 0.53

    # cross-coupled storage nodes
    rect poly 1.56 1.14 1.86 1.44
    rect pc   1.63 1.21 1.79 1.37
    rect poly 1.25 1.64 1.55 1.94
    rect pc   1.32 1.71 1.48 1.87
    rect metal1 0.885 0.77 1.05 2.45
    rect metal1 0.885 1.21 1.84 1.37
    rect metal1 2.06 0.77 2.225 2.45
    rect metal1 1.27 1.71 2.225 1.87

    # supplies to the shared rails
    rect metal1 1.475 0.0 1.635 1.03
    rect metal1 1.475 2.19 1.635 $H

    # bit-line contacts
    foreach x {0.40 2.71} {
        rect metal1 [expr {$x - 0.15}] 0.74 [expr {$x + 0.15}] 1.06
        rect via1   [expr {$x - 0.10}] 0.80 [expr {$x + 0.10}] 1.00
    }
}

for {set row 0} {$row < $ROWS} {incr row} { bitcell $row }
set originY 0.0
set flip    1

# ----------------------------------------------------------------------------
# Bit-line conditioning above the array
# ----------------------------------------------------------------------------

set y [expr {$TOP}]

# precharge and equalise NMOS
mos n 0.685 [expr {$y + 0.95}] 0.60 0.13
mos n 2.425 [expr {$y + 0.95}] 0.60 0.13
hwire metal1 [expr {$y + 0.95}] 0.89 2.22
mos n 0.685 [expr {$y + 2.15}] 1.20 0.13
rect poly 0.62 [expr {$y + 0.41}] 0.75 [expr {$y + 1.40}]
rect poly 2.36 [expr {$y + 0.41}] 2.49 [expr {$y + 1.43}]
polycon 0.685 [expr {$y + 0.41}]
polycon 2.425 [expr {$y + 0.41}]
hwire metal1 [expr {$y + 0.41}] 0.555 2.555
pin PRE metal1 0.555 [expr {$y + 0.33}] 2.555 [expr {$y + 0.49}]
hwire metal1 [expr {$y + 2.15}] 0.89 [expr {$BLB + 0.15}]
via 1 $BL  [expr {$y + 0.95}]
via 1 $BLB [expr {$y + 0.95}]
via 1 $BL  [expr {$y + 2.15}]
via 1 $BLB [expr {$y + 2.15}]
pin RAIL metal1 1.10 [expr {$y + 0.87}] 2.00 [expr {$y + 1.03}]

# precharge and equalise PMOS
mos p 0.685 [expr {$y + 3.67}] 0.60 0.13
mos p 2.425 [expr {$y + 3.67}] 0.60 0.13
hwire metal1 [expr {$y + 3.67}] 0.89 2.22
mos p 0.685 [expr {$y + 4.57}] 0.60 0.13
rect poly 0.62 [expr {$y + 3.37}] 0.75 [expr {$y + 5.11}]
rect poly 2.36 [expr {$y + 3.37}] 2.49 [expr {$y + 5.11}]
polycon 0.685 [expr {$y + 5.11}]
polycon 2.425 [expr {$y + 5.11}]
hwire metal1 [expr {$y + 5.11}] 0.555 2.555
pin PRE_b metal1 0.555 [expr {$y + 5.03}] 2.555 [expr {$y + 5.19}]
hwire metal1 [expr {$y + 4.57}] 0.89 [expr {$BLB + 0.15}]
via 1 $BL  [expr {$y + 3.67}]
via 1 $BLB [expr {$y + 3.67}]
via 1 $BL  [expr {$y + 4.57}]
via 1 $BLB [expr {$y + 4.57}]

# RAIL joins the two precharge rows on Metal2 over the NMOS equaliser line
vwire metal2 1.555 [expr {$y + 0.95}] [expr {$y + 3.67}] 0.20
via 1 1.555 [expr {$y + 0.95}]
via 1 1.555 [expr {$y + 3.67}]

# cross-coupled keeper MC1 MC2 around their shared source PS
mos p 1.035 [expr {$y + 6.40}] 1.00 0.60
mos p 2.075 [expr {$y + 6.40}] 1.00 0.60
rect poly 1.925 [expr {$y + 5.65}] 2.225 [expr {$y + 5.90}]
polycon 2.075 [expr {$y + 5.65}]
hwire metal1 [expr {$y + 5.65}] $BL 2.205
via 1 $BL [expr {$y + 5.65}]
rect poly 0.885 [expr {$y + 6.90}] 1.185 [expr {$y + 7.15}]
polycon 1.035 [expr {$y + 7.15}]
hwire metal1 [expr {$y + 7.15}] 0.905 $BLB
via 1 $BLB [expr {$y + 7.15}]
rect metal1 2.515 [expr {$y + 6.40}] 2.675 [expr {$y + 7.15}]
rect metal1 0.435 [expr {$y + 5.65}] 0.595 [expr {$y + 6.40}]
via 1 0.515 [expr {$y + 6.40}]
via 1 2.595 [expr {$y + 6.40}]

# keeper enable MEN, its VDD contact kept clear of the PEN_b contact
mos p 1.27 [expr {$y + 8.20}] 1.00 0.13 0.40 0.22
rect poly 1.205 [expr {$y + 8.70}] 1.335 [expr {$y + 8.95}]
polycon 1.27 [expr {$y + 8.95}]
hwire metal1 [expr {$y + 8.95}] 1.19 1.80
pin PEN_b metal1 1.19 [expr {$y + 8.87}] 1.80 [expr {$y + 9.03}]
vwire metal2 1.555 [expr {$y + 6.40}] [expr {$y + 8.20}] 0.20
via 1 1.555 [expr {$y + 6.40}]
via 1 1.555 [expr {$y + 8.20}]
vwire metal1 0.805 [expr {$y + 8.20}] [expr {$y + 9.55}]

# VDD rail and n-well
tie n 0.30 2.90 [expr {$y + 9.55}]
hwire metal1 [expr {$y + 9.55}] 0.20 [expr {$VDDX + 0.15}] 0.30
rect nwell -0.10 [expr {$y + 3.06}] 3.25 [expr {$y + 9.94}]

# ----------------------------------------------------------------------------
# Write driver below the array
# ----------------------------------------------------------------------------

# BL-WEN-SL-DINB-VSS-DIN-SR-WEN-BLB in one 0.60 um strip
mos n 0.685 -0.78 0.60 0.13
mos n 1.255 -0.78 0.60 0.13 0.22 0.235
mos n 1.855 -0.78 0.60 0.13 0.235 0.22
mos n 2.425 -0.78 0.60 0.13
via 1 $BL  -0.78
via 1 $BLB -0.78
rect metal1 0.82 -0.94 1.12 -0.62
rect metal1 1.99 -0.94 2.29 -0.62
vwire metal1 1.555 -0.78 0.0

rect poly 1.19 -1.30 1.32 -1.20
rect poly 1.79 -1.30 1.92 -1.20
polycon 1.255 -1.30 sq
polycon 1.855 -1.30 sq
via 1 1.255 -1.30
via 1 1.855 -1.30
rect poly 0.62 -1.75 0.75 -1.20
rect poly 2.36 -1.75 2.49 -1.20
polycon 0.685 -1.75
polycon 2.425 -1.75
hwire metal1 -1.75 0.555 2.555
pin WEN metal1 0.555 -1.83 2.555 -1.67

# input inverter: DINB on Metal2 at x 1.255, DIN on Metal2 at x 1.855
mos n 1.54 -2.19 0.20 0.13
mos p 1.54 -3.40 0.40 0.13
rect poly 1.475 -3.02 1.605 -2.47
polycon 1.54 -2.72 h
hwire metal1 -2.72 1.41 2.005 0.30
via 1 1.855 -2.72
pin DIN metal1 1.41 -2.80 1.70 -2.64
vwire metal2 1.255 -3.40 -1.30 0.20
vwire metal2 1.855 -2.72 -1.30 0.20
via 1 1.255 -2.19
via 1 1.255 -3.40

# inverter supplies: VSS up the right side to the array rail, VDDP to its strap
hwire metal1 -2.19 1.745 3.26
vwire metal1 3.18 -2.27 0.15
hwire metal1 0.0 2.80 3.26 0.30
tie n 2.45 3.15 -3.40
hwire metal1 -3.40 1.745 [expr {$VDDPX + 0.15}]
rect nwell 0.79 -3.95 3.45 -2.70

# ----------------------------------------------------------------------------
# Sense amplifier
# ----------------------------------------------------------------------------

# tail, SAE taken to Metal3 at x SAEX
mos n 1.27 -4.65 0.50 0.13
rect poly 1.205 -4.40 1.335 -4.18
polycon 1.27 -4.18
hwire metal1 -4.18 1.14 [expr {$SAEX + 0.15}]
via 1 $SAEX -4.18
via 2 $SAEX -4.18
rect metal2 [expr {$SAEX - 0.20}] -4.38 [expr {$SAEX + 0.20}] -3.98
hwire metal1 -4.65 [expr {$VSSX - 0.15}] 1.065

# input pair on BL and BLB, mirror images about the shared TAIL
# Their gate contacts must stay 0.18 um below the tail's end cap. Touching it,
# they merge in poly and short BL to SAE, which DRC cannot see.
mos n 1.185 -6.17 1.00 0.30
mos n 1.925 -6.17 1.00 0.30
rect poly 1.035 -5.57 1.335 -5.42
rect poly 1.775 -5.57 2.075 -5.42
polycon 1.185 -5.42
polycon 1.925 -5.42
hwire metal1 -5.42 $BL 1.315
hwire metal1 -5.42 1.795 $BLB
via 1 $BL  -5.42
via 1 $BLB -5.42
vwire metal2 1.555 -6.17 -4.65 0.20
via 1 1.555 -6.17
via 1 1.555 -4.65

# latch NMOS, mirror images, drawn 0.07 um in from the input pair's XL and XR
# so that their Metal2 clears the XL and XR verticals
mos n 0.60 -7.25 0.50 0.13
mos n 2.51 -7.25 0.50 0.13
vwire metal1 0.815 -7.78 -6.17
vwire metal1 2.295 -7.78 -6.17

# latch PMOS and reset PMOS in one strip:
# XL-SAE-VDDP-SAE-QB-Q-VDDP-QB-Q-SAE-VDDP-SAE-XR
set stripY -9.70
mos p 0.13 $stripY 0.15 0.13
mos p 0.70 $stripY 0.15 0.13
mos p 1.27 $stripY 0.30 0.13
mos p 1.84 $stripY 0.30 0.13
mos p 2.41 $stripY 0.15 0.13
mos p 2.98 $stripY 0.15 0.13

# XL and XR
hwire metal1 -7.70 -0.235 0.895
hwire metal1 -7.70 2.215 3.345
vwire metal2 -0.155 $stripY -7.70 0.20
vwire metal2 3.265 $stripY -7.70 0.20
via 1 -0.155 $stripY
via 1 -0.155 -7.70
via 1 3.265 $stripY
via 1 3.265 -7.70

# QB track
rect poly 2.445 -8.18 2.575 -7.50
polycon 2.51 -8.18
hwire metal1 -8.18 0.315 2.64
vwire metal2 0.315 -8.18 -7.25 0.20
via 1 0.315 -7.25
via 1 0.315 -8.18
vwire metal2 0.985 $stripY -8.18 0.20
via 1 0.985 $stripY
via 1 0.985 -8.18
rect poly 1.775 -9.50 1.905 -8.18
polycon 1.84 -8.18
pin QB metal1 1.30 -8.18 1.70 -8.10

# Q track
rect poly 0.535 -8.70 0.665 -7.50
polycon 0.60 -8.70
hwire metal1 -8.70 0.47 2.795
vwire metal2 2.795 -8.70 -7.25 0.20
via 1 2.795 -7.25
via 1 2.795 -8.70
vwire metal2 2.125 $stripY -8.70 0.20
via 1 2.125 $stripY
via 1 2.125 -8.70
rect poly 1.205 -9.50 1.335 -8.70
polycon 1.27 -8.70
pin Q metal1 1.50 -8.78 1.90 -8.62

# SAE bar, fed from the tail's gate on Metal3
foreach x {0.13 0.70 2.41 2.98} {
    rect poly [expr {$x - 0.065}] -9.50 [expr {$x + 0.065}] -9.25
    polycon $x -9.25
}
hwire metal1 -9.25 0.00 [expr {$SAEX + 0.15}]
via 1 $SAEX -9.25
via 2 $SAEX -9.25
rect metal2 [expr {$SAEX - 0.20}] -9.45 [expr {$SAEX + 0.20}] -9.05
vwire metal3 $SAEX -9.25 -4.18 0.30
pin SAE metal1 0.00 -9.33 0.40 -9.17

# VDDP rail, tie and n-well
foreach x {0.415 1.555 2.695} { vwire metal1 $x -10.35 $stripY }
tie n -0.30 3.40 -10.35
hwire metal1 -10.35 -0.50 [expr {$VDDPX + 0.15}] 0.30
rect nwell -0.62 -10.75 3.73 -9.20

# ----------------------------------------------------------------------------
# Bit lines, supply straps and ports
# ----------------------------------------------------------------------------

vwire metal2 $BL  -5.42 [expr {$TOP + 7.15}] 0.22
vwire metal2 $BLB -5.42 [expr {$TOP + 7.15}] 0.22
vwire metal1 $VSSX -4.80 [expr {$TOP + 0.15}] 0.30
vwire metal1 $VDDX [expr {$H - 0.15}] [expr {$TOP + 9.70}] 0.30
vwire metal1 $VDDPX -10.50 -3.25 0.30
pin VSS  metal1 [expr {$VSSX - 0.15}] 10.0 [expr {$VSSX + 0.15}] 11.0
pin VDD  metal1 [expr {$VDDX - 0.15}] 10.0 [expr {$VDDX + 0.15}] 11.0
pin VDDP metal1 [expr {$VDDPX - 0.15}] -9.30 [expr {$VDDPX + 0.15}] -8.30

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

file mkdir build/layout
select top cell
gds write build/layout/cb_column.gds
save build/layout/cb_column.mag

# ----------------------------------------------------------------------------
# Rail generator cb_railgen
# ----------------------------------------------------------------------------
#
# The diode row and the mirror row sit either side of the cut switches, and
# the three MIM capacitors cover all of them. Their Metal5 bottom plate is one
# VSS sheet, and RAIL climbs to the TopMetal1 top plate through an island left
# of that sheet.

load cb_railgen

# Vias from Metal1 to Metal$top, with 0.4 um pads between for minimum area
proc stack {x y top} {
    for {set n 1} {$n < $top} {incr n} {
        via $n $x $y
        if {$n > 1} { rect metal$n [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}] }
    }
}

# Row of n equal fingers whose first contact column is at x0
proc fingers {type x0 yc w l n} {
    for {set i 0} {$i < $n} {incr i} {
        mos $type [expr {$x0 + ($i + 0.5) * ($l + 0.44)}] $yc $w $l
    }
}

# Gates at xs run from the diffusion edge to a poly bar at y, tapped to Metal3
proc gatebus {xs l edge y {xtap ""}} {
    set xa [lindex $xs 0]
    set xb [lindex $xs end]
    if {$xtap eq ""} { set xtap [expr {($xa + $xb) / 2}] }
    foreach x $xs { rect poly [expr {$x - $l/2}] $y [expr {$x + $l/2}] $edge }
    rect poly [expr {min($xa - $l/2, $xtap - 0.15)}] [expr {$y - 0.15}] \
              [expr {max($xb + $l/2, $xtap + 0.15)}] [expr {$y + 0.15}]
    polycon $xtap $y sq
    stack $xtap $y 3
}

# Row-end dummy, its gate and both contacts tied to the rail below
proc dummy {xout xin l edge rail} {
    set xg [expr {($xout + $xin) / 2}]
    set y  [expr {$edge - 0.45}]
    rect poly [expr {$xg - $l/2}] $y [expr {$xg + $l/2}] $edge
    polycon $xg $y v
    rect metal1 [expr {min($xout, $xin) - 0.08}] $rail [expr {max($xout, $xin) + 0.08}] [expr {$y + 0.13}]
}

# Metal3 tracks between the rows and the switches
array set track {
    SINKB   6.60
    SINK    7.20
    BIAS    7.80
    IBIAS   8.40
    DIODEB  9.00
    DIODE   9.60
    RAIL   10.20
}

# Drain to its track on Metal2
proc drop {x y net} {
    global track
    via 1 $x $y
    vwire metal2 $x $y $track($net) 0.20
    via 2 $x $track($net)
}

# ----------------------------------------------------------------------------
# Diode row MD MDB in the VDDP well
# ----------------------------------------------------------------------------

# MD and MDB in 22 fingers of 5 um, so that MDB runs at the density of MD.
# MD's two fingers share the centre drain.
set diodeX      1.00
set diodeY      8.50
set diodePitch  0.74
set vddpY       5.10
fingers p $diodeX $diodeY 5.00 0.30 24

for {set k 0} {$k <= 24} {incr k} {
    set x [expr {$diodeX + $k * $diodePitch}]
    if {$k % 2 || $k == 0 || $k == 24} {
        vwire metal1 $x $vddpY $diodeY
    } elseif {$k == 12} {
        stack $x $track(DIODE) 3
    } else {
        stack $x $track(DIODEB) 3
    }
}
dummy $diodeX [expr {$diodeX + $diodePitch}] 0.30 6.00 $vddpY
dummy [expr {$diodeX + 24 * $diodePitch}] [expr {$diodeX + 23 * $diodePitch}] 0.30 6.00 $vddpY

# RAIL gate strap
rect poly [expr {$diodeX + 1.5 * $diodePitch - 0.15}] 11.10 [expr {$diodeX + 22.5 * $diodePitch + 0.15}] 11.40
for {set k 1} {$k <= 22} {incr k} { polycon [expr {$diodeX + ($k + 0.5) * $diodePitch}] 11.25 }
hwire metal1 11.25 [expr {$diodeX + 1.5 * $diodePitch - 0.13}] 19.45
via 1 19.30 11.25
vwire metal2 19.30 $track(RAIL) 11.25 0.20
via 2 19.30 $track(RAIL)
via 3 19.30 $track(RAIL)

# VDDP rail, tie and n-well
tie n $diodeX [expr {$diodeX + 24 * $diodePitch}] $vddpY
hwire metal1 $vddpY 0.85 18.91 0.30
rect nwell 0.40 4.60 19.30 11.50

# ----------------------------------------------------------------------------
# Cut switches and inverters, PMOS in the VDD well
# ----------------------------------------------------------------------------

# MBDN MBSN and MBDP MBSP, 4 um for ten times the current
fingers n 22.00  4.00 4.00 0.13 2
fingers p 22.00 12.80 4.00 0.13 2
gatebus {22.285 22.855} 0.13  2.00  1.40
gatebus {22.285 22.855} 0.13 14.80 16.20

# MDN MSN and MDP MSP, transmission gates since RAIL spans 0.5 to 0.9 V
fingers n 23.94  5.50 1.00 0.13 2
fingers p 23.94 11.30 1.00 0.13 2
gatebus {24.225 24.795} 0.13  5.00  0.80
gatebus {24.225 24.795} 0.13 11.80 15.60

# MHN and MHP, long channel for low leakage while BIAS is held in sleep
fingers n 25.88  5.85 0.30 0.50 1
fingers p 25.88 10.95 0.30 0.50 1
gatebus 26.35 0.50  5.70  0.80
gatebus 26.35 0.50 11.10 15.60

# inverters MIN1 MIP1 and MIN2 MIP2 about a shared supply contact, switch drive only
fingers n 27.62  5.85 0.15 0.13 2
fingers p 27.62 10.95 0.30 0.13 2
foreach x {27.905 28.475} { rect poly [expr {$x - 0.065}] 6.00 [expr {$x + 0.065}] 10.70 }
gatebus 27.905 0.13 11.10 15.60 27.62
gatebus 28.475 0.13  5.70  1.40 28.76

# switch contacts join N and P across the tracks
foreach {x bottom top net} {
    22.00  4.00 12.80 DIODEB
    22.57  4.00 12.80 RAIL
    23.14  4.00 12.80 SINKB
    23.94  5.50 11.30 DIODE
    24.51  5.50 11.30 RAIL
    25.08  5.50 11.30 SINK
    25.88  5.85 10.95 IBIAS
    26.82  5.85 10.95 BIAS
} {
    vwire metal1 $x $bottom $top
    stack $x $track($net) 3
}

# AWAKE and BOOST_b outputs, supplies
vwire metal1 27.62  0.80 10.95
stack 27.62 0.80 3
vwire metal1 28.76  5.85 16.20
stack 28.76 16.20 3
vwire metal1 28.19  0.00  5.85
vwire metal1 28.19 10.95 17.00

# gate buses AWAKE, BOOST, SLP and BOOST_b
hwire metal3  0.80 24.51 27.62 0.20
hwire metal3  1.40 22.57 28.76 0.20
hwire metal3 15.60 24.51 27.62 0.20
hwire metal3 16.20 22.57 28.76 0.20

# VDD rail, tie and n-well
# The VDD well keeps 2.15 um from the VDDP well, over the 1.8 um that NW.b1
# asks between wells of different nets.
tie n 21.90 28.90 17.00
hwire metal1 17.00 21.75 29.05 0.30
rect nwell 21.45 10.40 29.30 17.45

# ----------------------------------------------------------------------------
# Mirror row MB MS MSB
# ----------------------------------------------------------------------------

# 45 fingers of 0.5 um, MS and MSB four and forty times MB. MB has a diffusion
# of its own at the centre, since no other finger can share its drain, and the
# contact columns keep one pitch across both breaks.
set sinkX      30.50
set sinkY       1.20
set sinkPitch   0.69
fingers n $sinkX $sinkY 0.50 0.25 23
mos n [expr {$sinkX + 24.5 * $sinkPitch}] $sinkY 0.50 0.25
fingers n [expr {$sinkX + 26 * $sinkPitch}] $sinkY 0.50 0.25 23

for {set k 0} {$k <= 49} {incr k} {
    set x [expr {$sinkX + $k * $sinkPitch}]
    if {$k == 0 || $k == 24 || $k == 49 || ($k < 24 && $k % 2) || ($k > 25 && $k % 2 == 0)} {
        vwire metal1 $x 0.00 $sinkY
    } elseif {$k == 22 || $k == 27} {
        drop $x $sinkY SINK
    } elseif {$k == 25} {
        drop $x $sinkY IBIAS
    } else {
        drop $x $sinkY SINKB
    }
}
dummy $sinkX [expr {$sinkX + $sinkPitch}] 0.25 0.95 0.00
dummy [expr {$sinkX + 49 * $sinkPitch}] [expr {$sinkX + 48 * $sinkPitch}] 0.25 0.95 0.00

# MB gate to its drain below the row
set x [expr {$sinkX + 24.5 * $sinkPitch}]
rect poly [expr {$x - 0.125}] 0.50 [expr {$x + 0.125}] 0.95
polycon $x 0.50 v
rect metal1 [expr {$x - 0.08}] 0.37 [expr {$x + 0.425}] 0.63
vwire metal1 [expr {$x + 0.345}] 0.37 $sinkY

# BIAS gate straps on both sides of MB, one Metal1 strap over them
foreach {first last} {1.5 22.5 26.5 47.5} {
    rect poly [expr {$sinkX + $first * $sinkPitch - 0.125}] 1.55 [expr {$sinkX + $last * $sinkPitch + 0.125}] 1.85
    for {set g $first} {$g <= $last} {set g [expr {$g + 1}]} { polycon [expr {$sinkX + $g * $sinkPitch}] 1.70 }
}
hwire metal1 1.70 [expr {$sinkX + 1.5 * $sinkPitch - 0.13}] [expr {$sinkX + 47.5 * $sinkPitch + 0.13}]
drop [expr {$sinkX + 23.5 * $sinkPitch}] 1.70 BIAS

# VSS rail and tie, shared with the switches
tie p 21.90 67.00 0.00
hwire metal1 0.00 21.75 67.15 0.30

# ----------------------------------------------------------------------------
# Tracks, capacitors and ports
# ----------------------------------------------------------------------------

hwire metal3 $track(SINKB)  23.14 [expr {$sinkX + 47 * $sinkPitch}] 0.20
hwire metal3 $track(SINK)   25.08 [expr {$sinkX + 27 * $sinkPitch}] 0.20
hwire metal3 $track(BIAS)   26.82 [expr {$sinkX + 23.5 * $sinkPitch}] 0.20
hwire metal3 $track(IBIAS)  25.88 [expr {$sinkX + 25 * $sinkPitch}] 0.20
hwire metal3 $track(DIODEB) [expr {$diodeX + 2 * $diodePitch}] 22.00 0.20
hwire metal3 $track(DIODE)  [expr {$diodeX + 12 * $diodePitch}] 23.94 0.20
hwire metal3 $track(RAIL)   19.30 24.51 0.20

# C1 C2 C3, 2.8 pF to hold RAIL through sleep, drawn as the kit's cap_cmim
foreach x {0.60 26.20 51.80} {
    rect mimcap $x 1.20 [expr {$x + 25.00}] 26.20
    rect mimcc  [expr {$x + 0.20}] 1.40 [expr {$x + 24.80}] 26.00
}
rect metal5  0.00 -0.50 77.40 26.80
rect metal6 -1.90  1.00 77.00 26.40

# VSS up to the bottom plate, its Via4 1.1 um clear of the capacitors
stack 65.40 0.00 5
stack 66.40 0.00 5

# RAIL up to the top plate through an island left of the bottom plate
hwire metal4 $track(RAIL) -1.08 19.30 0.30
via 4 -1.08 $track(RAIL)
rect metal5 -1.50  9.70 -0.50 10.70
rect via5   -1.39  9.89 -0.77 10.51

pin RAIL  metal3 20.00 10.10 21.00 10.30
pin IBIAS metal3 30.00  8.30 31.00  8.50
pin SLP   metal3 25.00 15.50 26.00 15.70
pin BOOST metal3 23.00  1.30 24.00  1.50
pin VDDP  metal1  8.00  4.95  9.00  5.25
pin VDD   metal1 25.00 16.85 26.00 17.15
pin VSS   metal1 60.00 -0.15 61.00  0.15

# output
select top cell
gds write build/layout/cb_railgen.gds
save build/layout/cb_railgen.mag
quit -noprompt
