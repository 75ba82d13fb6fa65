#!/usr/bin/env tclsh
# ============================================================================
# sweep.tcl  RSNM against bit-line level at the five corners
# ============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set corners {tt ss_cold ff_hot sf_cold fs_hot}
set out     [file join $root build sweep]
set plot    [file join $root doc plots rsnm_sweep.png]
set minimum_gain 10.0

proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}
source [file join $root scripts plotting.tcl]

cd $root

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
exec signoff sim -j 2 --out $out --samples 0 --corner [join $corners ,] \
    tests/blocks.toml blk_sweep >@ stdout 2>@ stderr

# ----------------------------------------------------------------------------
# Points per corner
# ----------------------------------------------------------------------------
proc read_points {log} {
    set points {}
    set handle [open $log]
    foreach line [split [read $handle] \n] {
        if {[regexp {^sweep_point = ([0-9.eE+-]+) ([0-9.eE+-]+)$} $line -> level rsnm]} {
            dict set points $level $rsnm
        }
    }
    close $handle
    if {[dict size $points] < 2} {
        error "no sweep points in $log"
    }
    return $points
}

# The last point is the line at VDD, the conventional precharge. A margin
# under a tenth of that counts as a destructive read.
proc window {points minimum_gain} {
    set levels [lsort -real [dict keys $points]]
    set conventional [dict get $points [lindex $levels end]]
    set best 0
    set best_level 0
    set destructive none
    set inside {}
    foreach level $levels {
        set rsnm [dict get $points $level]
        if {$rsnm < 0.1 * $conventional} {
            set destructive $level
        }
        if {$rsnm > $best} {
            set best $rsnm
            set best_level $level
        }
        if {100.0 * ($rsnm - $conventional) / $conventional >= $minimum_gain} {
            lappend inside $level
        }
    }
    set gain [expr {100.0 * ($best - $conventional) / $conventional}]
    if {[llength $inside] == 0} {
        set range none
    } else {
        set range "[lindex $inside 0] to [lindex $inside end]"
    }
    return [list $conventional $best $best_level $gain $range $destructive]
}

# ----------------------------------------------------------------------------
# Table and data files
# ----------------------------------------------------------------------------
file mkdir [file dirname $plot]
puts [format "%-8s %10s %10s %8s %8s  %-14s %s" corner conv_mv best_mv at_v gain_pct \
        "gain>=10% (V)" "destructive at or below (V)"]
set series {}
foreach corner $corners {
    set log [file join $out spec blk_sweep $corner run.log]
    set points [read_points $log]
    lassign [window $points $minimum_gain] conventional best at gain range destructive
    puts [format "%-8s %10.1f %10.1f %8.2f %8.1f  %-14s %s" $corner $conventional $best $at \
            $gain $range $destructive]
    set data [file join $out $corner.dat]
    set handle [open $data w]
    foreach level [lsort -real [dict keys $points]] {
        puts $handle "$level [dict get $points $level]"
    }
    close $handle
    lappend series "'$data' using 1:2 with linespoints title '$corner'"
}

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
set run [run_name $root]
set title "RSNM against line level, schematic cell\\nmake sweep (blk_sweep of tests/blocks.toml), $run"

set script [join [list \
    "set terminal png size 640,420 noenhanced font ',10'" \
    "set output '$plot'" \
    "set title \"$title\"" \
    "set xlabel 'bit-line level (V)'" \
    "set ylabel 'RSNM (mV)'" \
    "set key bottom right" \
    "set grid" \
    "plot [join $series {, }]"] \n]
exec gnuplot << $script
puts "plot: $plot"
