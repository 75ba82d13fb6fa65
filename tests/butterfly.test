# ============================================================================
# butterfly.test  known answers for the read static noise margin measure
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches butterfly.tcl]
source $script
set cases [file join $root tests cases]
set work  [makeDirectory butterfly_work]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Step inverters {low threshold high}: each lobe of a pair is a rectangle,
# and the largest square in a rectangle has the shorter side.
proc steps {} {
    set diag {}
    for {set k -150} {$k <= 150} {incr k} {
        lappend diag [expr {$k / 100.0}]
    }
    return $diag
}

# Right half, Q forced: QB = f(Q) met on the line Q - QB = diag
proc right_half {inverter} {
    lassign $inverter low threshold high
    set rows {}
    foreach diag [steps] {
        if {$high + $diag < $threshold} {
            set q [expr {$high + $diag}]
        } elseif {$low + $diag > $threshold} {
            set q [expr {$low + $diag}]
        } else {
            set q $threshold
        }
        lappend rows [list $diag $q [expr {$q - $diag}]]
    }
    return $rows
}

# Left half, QB forced: Q = g(QB) met on the same lines
proc left_half {inverter} {
    lassign $inverter low threshold high
    set rows {}
    foreach diag [steps] {
        if {$high - $diag < $threshold} {
            set q $high
        } elseif {$low - $diag > $threshold} {
            set q $low
        } else {
            set q [expr {$threshold + $diag}]
        }
        lappend rows [list $diag $q [expr {$q - $diag}]]
    }
    return $rows
}

proc write_curve {file rows {header " v-sweep v(xcell.q) v(xcell.qb)"}} {
    set handle [open $file w]
    if {$header ne ""} {
        puts $handle $header
    }
    foreach row $rows {
        puts $handle [format "%17.10e %17.10e %17.10e " {*}$row]
    }
    close $handle
}

# One run folder: each case is {right_rows left_rows}
proc run_folder {name lowered supply} {
    global work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach case {lowered supply} {
        lassign [set $case] right left
        write_curve [file join $folder butterfly_${case}_right.dat] $right
        write_curve [file join $folder butterfly_${case}_left.dat]  $left
    }
    return $folder
}

proc pair {right_inverter left_inverter} {
    list [right_half $right_inverter] [left_half $left_inverter]
}

proc margin_mv {pair} {
    global work
    lassign $pair right left
    write_curve [file join $work right.dat] $right
    write_curve [file join $work left.dat]  $left
    expr {1000.0 * [butterfly::margin [butterfly::read_curve [file join $work right.dat]] \
                        [butterfly::read_curve [file join $work left.dat]] 1.2]}
}

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) < $tolerance}
}

proc run_script {folder {supply 1.2}} {
    global script
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $supply
    set code [catch {exec tclsh $script 2>/dev/null} output]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    list $code $output
}

# Pairs of step inverters at 1.2 V and their squares
# symmetric:  both lobes 0.4 V, metastable crossing on the step diag = 0
# left_small: first lobe min(0.40 - 0.10, 1.20 - 0.60) = 0.30 V, second 0.50 V
# right_small: first lobe 0.55 V, second min(1.20 - 0.65, 0.45 - 0.10) = 0.35 V
# destructive: the first cell's low level 0.50 V lies above the second threshold
set symmetric   [pair {0.1 0.5 1.2}  {0.1 0.5 1.2}]
set left_small  [pair {0.1 0.4 1.2}  {0.1 0.6 1.2}]
set right_small [pair {0.1 0.65 1.2} {0.1 0.45 1.2}]
set destructive [pair {0.5 0.6 1.2}  {0.1 0.45 1.2}]

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test square-symmetric {equal lobes give their common square, the middle crossing on a step} -body {
    near [margin_mv $symmetric] 400.0
} -result 1

test square-first-lobe {the smaller lobe is picked when it comes first in the sweep} -body {
    near [margin_mv $left_small] 300.0
} -result 1

test square-second-lobe {the smaller lobe is picked when it comes second in the sweep} -body {
    near [margin_mv $right_small] 350.0
} -result 1

test square-destructive {a read that leaves one stable point gives 0} -body {
    margin_mv $destructive
} -result 0.0

test figures-loss {a lowered level that costs margin gives a negative gain} -body {
    set figures [butterfly::figures [run_folder loss $left_small $symmetric] 1.2]
    list [near [dict get $figures rsnm_mv] 300.0] [near [dict get $figures rsnm_conv_mv] 400.0] \
        [near [dict get $figures gain_pct] -25.0]
} -result {1 1 1}

test figures-gain {a lowered level that adds margin gives a positive gain} -body {
    set figures [butterfly::figures [run_folder gain $symmetric $right_small] 1.2]
    list [near [dict get $figures rsnm_mv] 400.0] [near [dict get $figures rsnm_conv_mv] 350.0] \
        [near [dict get $figures gain_pct] [expr {100.0 * 50.0 / 350.0}]]
} -result {1 1 1}

# Curves of the rsnm bench at tt, nominal, schematic. The measure formerly
# inside the deck gave 259.0016 and 238.8092 mV on these same curves.
test figures-bench-tt {curves of the bench at tt give the figures of the former measure} -body {
    set figures [butterfly::figures [file join $cases butterfly_tt] 1.2]
    list [near [dict get $figures rsnm_mv] 259.0016 0.01] \
        [near [dict get $figures rsnm_conv_mv] 238.8092 0.01] \
        [near [dict get $figures gain_pct] 8.4554 0.001]
} -result {1 1 1}

test script-prints {the script prints the three figures and exits 0} -body {
    lassign [run_script [run_folder printed $left_small $symmetric]] code output
    list $code [regexp -all -line {^\w+ = -?[0-9.]+$} $output] \
        [regexp -line {^gain_pct = -25\.0000$} $output]
} -result {0 3 1}

# ----------------------------------------------------------------------------
# Curves that must fail
# ----------------------------------------------------------------------------

proc broken {name edit} {
    global symmetric
    set folder [run_folder $name $symmetric $symmetric]
    set file [file join $folder butterfly_lowered_left.dat]
    set handle [open $file]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set lines [apply [list lines $edit] $lines]
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
    return $folder
}

test fail-missing {a missing curve fails} -body {
    set folder [run_folder missing $symmetric $symmetric]
    file delete [file join $folder butterfly_supply_right.dat]
    butterfly::figures $folder 1.2
} -returnCodes error -match glob -result {*no curve*butterfly_supply_right.dat}

test fail-short {a sweep that stops at diag = 0.5 V fails} -body {
    butterfly::figures [broken short {lrange $lines 0 201}] 1.2
} -returnCodes error -match glob -result {*halves have 301 and 201 points*}

test fail-short-both {both halves stopped at the same step fail} -body {
    set folder [run_folder short_both [list [lrange [right_half {0.1 0.5 1.2}] 0 200] \
        [lrange [left_half {0.1 0.5 1.2}] 0 200]] $symmetric]
    butterfly::figures $folder 1.2
} -returnCodes error -match glob -result {*does not cover diag*}

test fail-empty {a curve with a header alone fails} -body {
    butterfly::figures [broken empty {lrange $lines 0 0}] 1.2
} -returnCodes error -match glob -result {*halves have 301 and 0 points*}

test fail-garbled-number {a garbled number fails} -body {
    butterfly::figures [broken garbled {lreplace $lines 40 40 " -1.1100000000e+00 1.0O00000000e-01 1.2100000000e+00"}] 1.2
} -returnCodes error -match glob -result {*:41: not a node voltage*}

test fail-nan {a NaN fails} -body {
    butterfly::figures [broken nan {lreplace $lines 40 40 " -1.1100000000e+00 nan 1.2100000000e+00"}] 1.2
} -returnCodes error -match glob -result {*:41: not a node voltage: 'nan'}

test fail-diverged {a node voltage of 1e30 V fails} -body {
    butterfly::figures [broken diverged {lreplace $lines 40 40 " -1.1100000000e+00 1.0000000000e+30 1.0000000000e+30"}] 1.2
} -returnCodes error -match glob -result {*:41: not a node voltage*}

test fail-two-columns {a line of two numbers fails} -body {
    butterfly::figures [broken columns {lreplace $lines 40 40 " -1.1100000000e+00 1.0000000000e-01"}] 1.2
} -returnCodes error -match glob -result {*:41: not three numbers*}

test fail-blank {a blank line inside a curve fails} -body {
    butterfly::figures [broken blank {linsert $lines 40 ""}] 1.2
} -returnCodes error -match glob -result {*:41: not three numbers*}

test fail-header {a curve without its header fails} -body {
    butterfly::figures [broken header {lrange $lines 1 end}] 1.2
} -returnCodes error -match glob -result {*no header*}

test fail-columns-swapped {Q and QB swapped in a curve fail} -body {
    butterfly::figures [broken swapped {lmap line $lines {
        if {[string is double -strict [lindex $line 0]]} {
            format "%s %s %s" [lindex $line 0] [lindex $line 2] [lindex $line 1]
        } else {
            set line
        }}}] 1.2
} -returnCodes error -match glob -result {*Q - QB is not diag*}

test fail-halves-swapped {right and left halves swapped fail} -body {
    set folder [run_folder halves [list [left_half {0.1 0.4 1.2}] [right_half {0.1 0.6 1.2}]] $symmetric]
    butterfly::figures $folder 1.2
} -returnCodes error -match glob -result {*halves swapped?*}

test fail-steps {halves swept on different steps fail} -body {
    butterfly::figures [broken steps {lmap line $lines {
        if {[string is double -strict [lindex $line 0]]} {
            lassign $line diag q qb
            format "%.10e %.10e %.10e" [expr {$diag + 0.001}] [expr {$q + 0.001}] $qb
        } else {
            set line
        }}}] 1.2
} -returnCodes error -match glob -result {*different steps*}

test fail-wiggle {five crossings are not a butterfly} -body {
    # The left half is moved below the right one at diag = 0.5 V, inside the
    # second lobe, which adds two crossings.
    set right [right_half {0.1 0.5 1.2}]
    set left  [left_half {0.1 0.5 1.2}]
    set q [expr {[lindex $right 200 1] - 0.01}]
    lset left 200 [list 0.5 $q [expr {$q - 0.5}]]
    butterfly::figures [run_folder wiggle [list $right $left] $symmetric] 1.2
} -returnCodes error -match glob -result {*5 crossings*}

test fail-no-conventional {no RSNM at VDD gives no gain} -body {
    butterfly::figures [run_folder no_conventional $symmetric $destructive] 1.2
} -returnCodes error -match glob -result {*no RSNM with the lines at VDD*}

test script-fails-quietly {the script exits 1 and prints no figure on a missing curve} -body {
    set folder [run_folder quiet $symmetric $symmetric]
    file delete [file join $folder butterfly_lowered_left.dat]
    run_script $folder
} -result {1 {child process exited abnormally}}

test script-needs-supply {the script fails without SIGNOFF_VDD} -body {
    unset -nocomplain ::env(SIGNOFF_VDD)
    set ::env(SIGNOFF_DIR) [run_folder supply $symmetric $symmetric]
    set code [catch {exec tclsh $script} output]
    unset ::env(SIGNOFF_DIR)
    list $code $output
} -result {1 {butterfly: SIGNOFF_VDD is not set}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
