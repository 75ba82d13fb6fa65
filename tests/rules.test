# ============================================================================
# rules.test  known answers for the LU.b and wide-metal check
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout rules.tcl]
set driver [file join $root layout rules.tcl]
set work   [makeDirectory rules_work]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python [file join $root tests cases rules_cases.py] $work

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Runs the driver as CI does and gives its exit code and the non-zero counts.
proc measure {name} {
    global driver work
    set layout [file join $work $name.gds]
    set report [file join $work $name.txt]
    set code [catch {exec tclsh $driver $layout $report 2>@1} output]
    if {![file exists $report]} {
        return [list $code none]
    }
    set found {}
    dict for {rule count} [rules::read $report] {
        if {$count != 0} {
            lappend found $rule $count
        }
    }
    return [list $code $found]
}

proc report {name text} {
    global work
    set file [file join $work $name.txt]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

set clean_report [join [lmap rule $rules::names {set rule "$rule = 0"}] \n]\n

# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

test lu_b-19.9 {N+ 19.9 um beside a tie passes} -body {
    measure lu_b_19_9
} -result {0 {}}

test lu_b-20.1 {N+ 20.1 um beside a tie fails} -body {
    measure lu_b_20_1
} -result {1 {lu_b 1}}

test lu_b-diagonal-19.9 {N+ 19.9 um from a tie on the diagonal passes} -body {
    measure lu_b_diagonal_19_9
} -result {0 {}}

test lu_b-diagonal-20.1 {N+ 20.1 um from a tie on the diagonal fails} -body {
    measure lu_b_diagonal_20_1
} -result {1 {lu_b 1}}

test lu_b-far-end {N+ reaching from 5 to 25 um away fails} -body {
    measure lu_b_far_end
} -result {1 {lu_b 1}}

test lu_b-untied {p+ active without a contact is no tie} -body {
    measure lu_b_untied
} -result {1 {lu_b 1}}

test lu_b-tie-in-nwell {p+ active in an n-well is no tie} -body {
    measure lu_b_tie_in_nwell
} -result {1 {lu_b 1}}

test lu_b-ntap {N+ in an n-well needs no tie} -body {
    measure lu_b_ntap
} -result {0 {}}

test lu_b-two-ties {N+ between two ties 40 um apart passes} -body {
    measure lu_b_two_ties
} -result {0 {}}

# ----------------------------------------------------------------------------
# Metal1
# ----------------------------------------------------------------------------

test m1-space-0.215 {0.215 um beside a wide line fails} -body {
    measure m1_space_0_215
} -result {1 {m1_wide 1}}

test m1-space-0.225 {0.225 um beside a wide line passes} -body {
    measure m1_space_0_225
} -result {0 {}}

test m1-run-1.005 {a run of 1.005 um fails} -body {
    measure m1_run_1_005
} -result {1 {m1_wide 1}}

test m1-run-1.000 {a run of 1.000 um passes} -body {
    measure m1_run_1_000
} -result {0 {}}

test m1-run-0.995 {a run of 0.995 um passes} -body {
    measure m1_run_0_995
} -result {0 {}}

test m1-width-0.300 {a line 0.300 um wide is not wide} -body {
    measure m1_width_0_300
} -result {0 {}}

test m1-width-0.305 {a line 0.305 um wide is wide} -body {
    measure m1_width_0_305
} -result {1 {m1_wide 1}}

test m1-turned {a horizontal pair counts as a vertical one} -body {
    measure m1_turned
} -result {1 {m1_wide 1}}

test m1-both-wide {a gap between two wide lines counts once} -body {
    measure m1_both_wide
} -result {1 {m1_wide 1}}

test m1-both-sides {neighbours on both sides count twice} -body {
    measure m1_both_sides
} -result {1 {m1_wide 2}}

test m1-jogged {a neighbour in two 0.6 um steps is one 1.2 um run} -body {
    measure m1_jogged
} -result {1 {m1_wide 1}}

test m1-corner {runs of 0.8 um on the two sides of a corner pass} -body {
    measure m1_corner
} -result {0 {}}

test m1-notch {a notch in one shape counts as a space} -body {
    measure m1_notch
} -result {1 {m1_wide 1}}

# ----------------------------------------------------------------------------
# Metal2 to Metal5
# ----------------------------------------------------------------------------

foreach number {2 3 4 5} {
    test m$number-space-0.235 "0.235 um beside a wide Metal$number line fails" -body {
        measure m${number}_space_0_235
    } -result [list 1 [list m${number}_wide 1]]

    test m$number-space-0.245 "0.245 um beside a wide Metal$number line passes" -body {
        measure m${number}_space_0_245
    } -result {0 {}}
}

test m2-run-1.005 {a run of 1.005 um fails} -body {
    measure m2_run_1_005
} -result {1 {m2_wide 1}}

test m2-run-0.995 {a run of 0.995 um passes} -body {
    measure m2_run_0_995
} -result {0 {}}

test m2-slanted {0.198 um beside a wide 45-degree line fails} -body {
    measure m2_slanted
} -result {1 {m2_wide 1}}

test m2-slanted-mirrored {the same pair mirrored fails} -body {
    measure m2_slanted_mirrored
} -result {1 {m2_wide 1}}

# Known miss: a 45-degree gap is judged edge by edge, so a jogged neighbour
# whose steps are each shorter than 1 um passes.
test m2-slanted-jogged {a jogged neighbour of a 45-degree line is one run} -constraints knownBug -body {
    measure m2_slanted_jogged
} -result {1 {m2_wide 1}}

test m2-width-0.390 {a line 0.390 um wide is not wide} -body {
    measure m2_width_0_390
} -result {0 {}}

test m2-width-0.395 {a line 0.395 um wide is wide} -body {
    measure m2_width_0_395
} -result {1 {m2_wide 1}}

# ----------------------------------------------------------------------------
# Lines and runs over 10 um
# ----------------------------------------------------------------------------

test m1-10um-0.595 {0.595 um beside a 10 um line over 10 um fails} -body {
    measure m1_huge_0_595
} -result {1 {m1_wide_10um 1}}

test m1-10um-0.605 {0.605 um beside a 10 um line over 10 um passes} -body {
    measure m1_huge_0_605
} -result {0 {}}

test m1-10um-run-9.995 {a run of 9.995 um beside a 10 um line passes} -body {
    measure m1_huge_run_9_995
} -result {0 {}}

test m1-10um-width-10.000 {a line 10.000 um wide is not over 10 um} -body {
    measure m1_huge_width_10_000
} -result {0 {}}

test m4-10um-0.595 {0.595 um beside a 10 um Metal4 line fails} -body {
    measure m4_huge_0_595
} -result {1 {m4_wide_10um 1}}

test m4-10um-0.605 {0.605 um beside a 10 um Metal4 line passes} -body {
    measure m4_huge_0_605
} -result {0 {}}

# ----------------------------------------------------------------------------
# TopMetal2
# ----------------------------------------------------------------------------

test tm2-space-4.995 {4.995 um beside a wide TopMetal2 line fails} -body {
    measure tm2_space_4_995
} -result {1 {topmetal2_wide 1}}

test tm2-space-5.005 {5.005 um beside a wide TopMetal2 line passes} -body {
    measure tm2_space_5_005
} -result {0 {}}

test tm2-run-49.995 {a run of 49.995 um passes} -body {
    measure tm2_run_49_995
} -result {0 {}}

test tm2-width-5.000 {a line 5.000 um wide is not wide} -body {
    measure tm2_width_5_000
} -result {0 {}}

# ----------------------------------------------------------------------------
# Whole layouts
# ----------------------------------------------------------------------------

test several {each violation counts once} -body {
    measure several
} -result {1 {lu_b 2 m1_wide 1 m2_wide_10um 1 m3_wide 3 topmetal2_wide 1}}

test several-locations {each violation has its place} -body {
    measure several
    set handle [open [file join $work several.txt]]
    set text [read $handle]
    close $handle
    regexp -all -line {^  m3_wide at x 2[012]0\.400\.\.2[012]0\.635 y 0\.000\.\.2\.000$} $text
} -result 3

test clean {a clean layout passes} -body {
    measure clean
} -result {0 {}}

# ----------------------------------------------------------------------------
# Layouts that must fail
# ----------------------------------------------------------------------------

test fail-missing {a missing layout fails and leaves no report} -body {
    report absent $clean_report
    measure absent
} -result {1 none}

test fail-truncated {a truncated layout fails} -body {
    set handle [open [file join $work several.gds] rb]
    set bytes [read $handle]
    close $handle
    set handle [open [file join $work truncated.gds] wb]
    puts -nonewline $handle [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $handle
    measure truncated
} -result {1 none}

test fail-garbled {a file of text fails} -body {
    set handle [open [file join $work garbled.gds] w]
    puts $handle "not a layout"
    close $handle
    measure garbled
} -result {1 none}

test fail-empty {a layout without a top cell fails} -body {
    measure empty
} -result {1 none}

test fail-two-tops {a layout with two top cells fails} -body {
    measure two_tops
} -result {1 none}

test fail-other-layers {a layout with nothing on the measured layers fails} -body {
    measure other_layers
} -result {1 none}

# ----------------------------------------------------------------------------
# Reports that must fail
# ----------------------------------------------------------------------------

test read-clean {a complete clean report reads as zeros} -body {
    set counts [rules::read [report read_clean $clean_report]]
    list [dict size $counts] [lsort -unique [dict values $counts]]
} -result {12 0}

test read-missing-line {a report without one rule fails} -body {
    rules::read [report read_missing [string map {"m3_wide = 0\n" ""} $clean_report]]
} -returnCodes error -match glob -result {*no count for m3_wide*}

test read-unparsed {a line that does not parse fails} -body {
    rules::read [report read_unparsed [string map {"m4_wide = 0" "m4_wide = none"} $clean_report]]
} -returnCodes error -match glob -result {*cannot read 'm4_wide = none'*}

test read-count-locations {a count without its locations fails} -body {
    rules::read [report read_locations [string map {"lu_b = 0" "lu_b = 1"} $clean_report]]
} -returnCodes error -match glob -result {*lu_b counts 1 with 0 locations*}

test read-twice {a rule given twice fails} -body {
    rules::read [report read_twice "lu_b = 0\n$clean_report"]
} -returnCodes error -match glob -result {*lu_b is given twice*}

test read-unknown {an unknown rule fails} -body {
    rules::read [report read_unknown "m6_wide = 0\n$clean_report"]
} -returnCodes error -match glob -result {*unknown rule m6_wide*}

test read-empty {an empty report fails} -body {
    rules::read [report read_empty ""]
} -returnCodes error -match glob -result {*no count for lu_b*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
