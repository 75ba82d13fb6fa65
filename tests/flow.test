# ============================================================================
# flow.test  known answers and broken reports for the flow bench
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set bench  [file join $root benches flow.tcl]
set cases  [file join $root tests cases flow]
set work   [makeDirectory flow_work]
set design ihp-sg13g2/cb_logic/base

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Place of each file of a work folder, and the case file that it copies
set places {
    1_2_yosys.v      {results cb_logic.v}
    1_2_yosys.sdc    {results cb_logic.sdc}
    6_final.v        {results cb_logic.v}
    5_route_drc.rpt  {reports 5_route_drc.rpt}
    6_corners.rpt    {reports 6_corners.rpt}
    5_2_route.json   {logs    5_2_route.json}
    6_report.json    {logs    6_report.json}
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc path {folder file} {
    global design places
    file join $folder [lindex [dict get $places $file] 0] $design $file
}

# A work folder in the flow's layout, holding the intact case files
proc folder {name} {
    global work cases places
    set folder [file join $work $name]
    file delete -force $folder
    dict for {file place} $places {
        set target [path $folder $file]
        file mkdir [file dirname $target]
        file copy [file join $cases [lindex $place 1]] $target
    }
    return $folder
}

proc edit {folder file map} {
    set target [path $folder $file]
    write $target [string map $map [slurp $target]]
}

# One row of a slack table, as report_checks aligns it
proc row {group slack} {
    format "%-40s%6s\n" $group $slack
}

# Runs a separate tclsh, as the sign-off does, and gives its exit code,
# stdout and stderr
proc run {args} {
    global work
    set out [file join $work stdout]
    set err [file join $work stderr]
    set code 0
    if {[catch {exec [info nameofexecutable] {*}$args > $out 2> $err} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set code [lindex $status 2]
    }
    list $code [slurp $out] [slurp $err]
}

# The bench on a folder, with the case netlist and constraints as the
# project's own inputs of the run
set driver [file join $work driver.tcl]
write $driver "[list source $bench]\nflow::main {*}\$argv\n"

proc bench {folder} {
    global driver cases
    run $driver $folder [file join $cases cb_logic.v] [file join $cases cb_logic.sdc]
}

proc figures {outcome} {
    lassign $outcome code out err
    if {$code != 0 || $err ne ""} {
        return $outcome
    }
    string trim $out
}

# A failure exits non-zero, prints no figure and gives its reason on stderr
proc rejected {outcome pattern} {
    lassign $outcome code out err
    if {$code != 0 && $out eq "" && [string match $pattern $err]} {
        return 1
    }
    return $outcome
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test intact {the intact run gives its three figures} -body {
    figures [bench [folder intact]]
} -result "violations = 0\nslack_slow_ns = 0.3800\nslack_fast_ns = 0.1512"

test setup-worst {setup in the first group is worst at both corners, fast setup sets the metric} -body {
    set folder [folder setup_worst]
    edit $folder 6_corners.rpt {2.0104 0.2101 2.3164 0.1203}
    edit $folder 6_report.json {0.585225 0.120311}
    figures [bench $folder]
} -result "violations = 0\nslack_slow_ns = 0.2101\nslack_fast_ns = 0.1203"

test hold-worst-slow {hold in the first group is worst at the slow corner and sets the metric} -body {
    set folder [folder hold_worst_slow]
    edit $folder 6_corners.rpt {0.4729 0.0905}
    edit $folder 6_report.json {0.151162 0.090468}
    figures [bench $folder]
} -result "violations = 0\nslack_slow_ns = 0.0905\nslack_fast_ns = 0.1512"

test counts {router violations and limit breaches add up} -body {
    set folder [folder counts]
    write [path $folder 5_route_drc.rpt] "violation type: Short\nviolation type: Cut Spacing\n"
    edit $folder 5_2_route.json {{"detailedroute__route__drc_errors": 0} {"detailedroute__route__drc_errors": 2}}
    edit $folder 6_report.json {{"finish__timing__drv__max_slew": 0} {"finish__timing__drv__max_slew": 3}}
    figures [bench $folder]
} -result "violations = 5\nslack_slow_ns = 0.3800\nslack_fast_ns = 0.1512"

test metric-half-digit {a metric half a digit from the report passes} -body {
    set folder [folder metric_half_digit]
    edit $folder 6_report.json {0.151162 0.15115}
    figures [bench $folder]
} -result "violations = 0\nslack_slow_ns = 0.3800\nslack_fast_ns = 0.1512"

# ----------------------------------------------------------------------------
# Cut and garbled reports
# ----------------------------------------------------------------------------

test cut-digits {a report cut after the first digits of its last row fails} -body {
    set folder [folder cut_digits]
    set target [path $folder 6_corners.rpt]
    set text [slurp $target]
    write $target [string range $text 0 [expr {[string last 0.1512 $text] + 3}]]
    rejected [bench $folder] {flow: 6_corners.rpt:23: cannot read 'CLK * 0.15'*}
} -result 1

test last-row {a report without its last row fails} -body {
    set folder [folder last_row]
    edit $folder 6_corners.rpt [list [row CLK 0.1512] ""]
    rejected [bench $folder] {*no row for CLK at corner fast min*}
} -result 1

test empty-section {a report cut after its last title fails} -body {
    set folder [folder empty_section]
    set target [path $folder 6_corners.rpt]
    set text [slurp $target]
    write $target [string range $text 0 [expr {[string last "corner fast min" $text] + 15}]]
    rejected [bench $folder] {*no path group at corner fast min*}
} -result 1

test section {a report without the slow hold section fails} -body {
    set folder [folder section]
    set target [path $folder 6_corners.rpt]
    write $target [regsub {corner slow min\n.*?\n\n} [slurp $target] ""]
    rejected [bench $folder] {*no section for corner slow min*}
} -result 1

test group {a group missing from one section fails} -body {
    set folder [folder group]
    edit $folder 6_corners.rpt [list [row asynchronous 2.3164] ""]
    rejected [bench $folder] {*no row for asynchronous at corner fast max*}
} -result 1

test second-row {a group listed twice in one section fails} -body {
    set folder [folder second_row]
    edit $folder 6_corners.rpt [list [row CLK 0.5852] "[row CLK 0.5852][row CLK 0.9000]"]
    rejected [bench $folder] {*a second row for CLK at corner slow max*}
} -result 1

test garbled {a garbled slack fails} -body {
    set folder [folder garbled]
    edit $folder 6_corners.rpt {0.1512 0.15x1}
    rejected [bench $folder] {*cannot read 'CLK * 0.15x1'*}
} -result 1

test three-decimals {a slack with three decimals fails} -body {
    set folder [folder three_decimals]
    edit $folder 6_corners.rpt {0.3800 0.380}
    rejected [bench $folder] {*cannot read 'CLK * 0.380'*}
} -result 1

test extra-field {a row with a third field fails} -body {
    set folder [folder extra_field]
    edit $folder 6_corners.rpt {0.8341 {0.8341 MET}}
    rejected [bench $folder] {*cannot read 'CLK * 0.8341 MET'*}
} -result 1

test unknown-line {a line of another form fails} -body {
    set folder [folder unknown_line]
    edit $folder 6_corners.rpt {{corner fast max} "Warning: no paths\ncorner fast max"}
    rejected [bench $folder] {*cannot read 'Warning: no paths'*}
} -result 1

test empty-report {an empty report fails} -body {
    set folder [folder empty_report]
    write [path $folder 6_corners.rpt] ""
    rejected [bench $folder] {*no section for corner slow max*}
} -result 1

test no-report {a missing report fails} -body {
    set folder [folder no_report]
    file delete [path $folder 6_corners.rpt]
    rejected [bench $folder] {*cannot read *6_corners.rpt*}
} -result 1

# ----------------------------------------------------------------------------
# Metrics against the report
# ----------------------------------------------------------------------------

test hold-metric {a hold metric that disagrees with the report fails} -body {
    set folder [folder hold_metric]
    edit $folder 6_report.json {0.151162 0.177400}
    rejected [bench $folder] {*worst hold slack of 0.1512 ns, finish__timing__hold__ws is 0.177400 ns*}
} -result 1

test metric-beyond-digit {a metric just beyond half a digit fails} -body {
    set folder [folder metric_beyond_digit]
    edit $folder 6_report.json {0.151162 0.151149}
    rejected [bench $folder] {*worst hold slack*}
} -result 1

test no-metric {a metrics file without the hold metric fails} -body {
    set folder [folder no_metric]
    edit $folder 6_report.json [list "\t\"finish__timing__hold__ws\": 0.151162,\n" ""]
    rejected [bench $folder] {*no finish__timing__hold__ws in 6_report.json*}
} -result 1

test null-metric {a setup metric that is no number fails} -body {
    set folder [folder null_metric]
    edit $folder 6_report.json {0.585225 null}
    rejected [bench $folder] {*finish__timing__setup__ws is 'null', not a number*}
} -result 1

# ----------------------------------------------------------------------------
# Run and command line
# ----------------------------------------------------------------------------

test netlist {a flow run on another netlist fails} -body {
    set folder [folder netlist]
    edit $folder 1_2_yosys.v {ready_buffer other_buffer}
    rejected [bench $folder] {*1_2_yosys.v of the flow differs*}
} -result 1

test router-list {a router list that disagrees with its count fails} -body {
    set folder [folder router_list]
    write [path $folder 5_route_drc.rpt] "violation type: Short\n"
    rejected [bench $folder] {*lists 1 violations, the router counted 0*}
} -result 1

test no-folder {a missing work folder fails} -body {
    rejected [bench [file join $work absent]] {*no flow work folder*}
} -result 1

test no-argument {the bench without its work folder fails} -body {
    rejected [run $bench] {usage: *}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
