# ============================================================================
# butterfly.tcl  read static noise margin from half-cell curves
# ============================================================================
#
# tclsh benches/butterfly.tcl   reads $SIGNOFF_DIR at $SIGNOFF_VDD

namespace eval butterfly {
    variable cases  {lowered supply}
    variable halves {right left}

    # Both halves hold Q - QB = diag through 1 mohm, so a larger error means
    # swapped or foreign columns.
    variable drive_tolerance 1e-3

    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc butterfly::fail {message} {
    return -code error "butterfly: $message"
}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

# A curve file holds a header of three names, then diag, Q and QB a line.
proc butterfly::read_curve {file} {
    variable drive_tolerance
    variable decimal
    if {![file readable $file]} {
        fail "no curve $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle

    set lines [split [string trimright $text \n] \n]
    set header [lindex $lines 0]
    if {[llength $header] != 3 || [string is double -strict [lindex $header 0]]} {
        fail "$file: no header of three names"
    }

    set diag {}
    set q    {}
    set qb   {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} fields] || $fields != 3} {
            fail "$file:$number: not three numbers: '$line'"
        }
        foreach value $line {
            if {![regexp $decimal $value] || abs($value) > 1e3} {
                fail "$file:$number: not a node voltage: '$value'"
            }
        }
        lassign $line step node_q node_qb
        if {[llength $diag] && $step <= [lindex $diag end]} {
            fail "$file:$number: diag does not rise"
        }
        if {abs($node_q - $node_qb - $step) > $drive_tolerance} {
            fail "$file:$number: Q - QB is not diag"
        }
        lappend diag $step
        lappend q    $node_q
        lappend qb   $node_qb
    }
    return [dict create diag $diag q $q qb $qb]
}

# ----------------------------------------------------------------------------
# Measure
# ----------------------------------------------------------------------------

# RSNM in volts from the right half (Q forced) and the left half (QB forced).
# Along one diagonal the side of the largest square equals the Q distance
# between the curves. Its sign flips at each crossing, and the two lobes lie
# between the first and third crossings. A single crossing is a destructive
# read and gives 0.
proc butterfly::margin {right left supply} {
    set diag [dict get $right diag]
    set points [llength $diag]
    if {$points != [llength [dict get $left diag]]} {
        fail "the halves have $points and [llength [dict get $left diag]] points"
    }
    foreach a $diag b [dict get $left diag] {
        if {abs($a - $b) > 1e-9} {
            fail "the halves are swept on different steps ($a against $b)"
        }
    }

    # Every crossing lies within |diag| < VDD, so a sweep short of that has
    # lost part of the butterfly.
    if {$points < 3 || [lindex $diag 0] > -$supply || [lindex $diag end] < $supply} {
        fail "the sweep does not cover diag from -$supply to $supply V"
    }

    set gap {}
    foreach a [dict get $left q] b [dict get $right q] {
        lappend gap [expr {$a - $b}]
    }
    if {[lindex $gap 0] <= 0 || [lindex $gap end] >= 0} {
        fail "the curves do not start and end in the order of a butterfly: halves swapped?"
    }

    # A gap of exactly zero on a step carries the previous sign, so a
    # crossing that falls on a step is counted once.
    set crossings 0
    set sign 1
    set lobe 0.0
    set lobes {}
    foreach value $gap {
        if {$value * $sign < 0} {
            incr crossings
            lappend lobes $lobe
            set lobe 0.0
            set sign [expr {-$sign}]
        }
        set lobe [expr {max($lobe, abs($value))}]
    }

    switch $crossings {
        1       { return 0.0 }
        3       { return [expr {min([lindex $lobes 1], [lindex $lobes 2])}] }
        default { fail "$crossings crossings, not a butterfly" }
    }
}

# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

proc butterfly::figures {folder supply} {
    variable cases
    variable halves
    foreach case $cases {
        foreach half $halves {
            set curve($half) [read_curve [file join $folder butterfly_${case}_$half.dat]]
        }
        set rsnm($case) [expr {1000.0 * [margin $curve(right) $curve(left) $supply]}]
    }
    if {$rsnm(supply) <= 0} {
        fail "no RSNM with the lines at VDD, so no gain"
    }
    set gain [expr {100.0 * ($rsnm(lowered) - $rsnm(supply)) / $rsnm(supply)}]
    return [list rsnm_mv $rsnm(lowered) rsnm_conv_mv $rsnm(supply) gain_pct $gain]
}

if {[info exists argv0] && [file tail $argv0] eq "butterfly.tcl"} {
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
            if {![info exists env($name)] || $env($name) eq ""} {
                butterfly::fail "$name is not set"
            }
        }
        if {![string is double -strict $env(SIGNOFF_VDD)] || $env(SIGNOFF_VDD) <= 0} {
            butterfly::fail "SIGNOFF_VDD is not a supply: '$env(SIGNOFF_VDD)'"
        }
        butterfly::figures $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)
    } result]} {
        puts stderr $result
        exit 1
    }
    foreach {name value} $result {
        puts [format "%s = %.4f" $name $value]
    }
}
