# ============================================================================
# flow.tcl  violations and corner slack from the flow's reports
# ============================================================================
#
# tclsh benches/flow.tcl

set root    [file dirname [file dirname [file normalize [info script]]]]
set work    [file join $root build flow]
set design  ihp-sg13g2/cb_logic/base
set results [file join $work results $design]
set reports [file join $work reports $design]
set logs    [file join $work logs $design]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: run make flow"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# The run just made
# ----------------------------------------------------------------------------

# The reports count only if the flow placed today's Yosys netlist under
# today's constraints; ORFS keeps its own copies of both.
foreach {own copy} [list \
        [file join $root build logic cb_logic.v] [file join $results 1_2_yosys.v] \
        [file join $root flow cb_logic.sdc]      [file join $results 1_2_yosys.sdc]] {
    if {[slurp $own] ne [slurp $copy]} {
        fail "[file tail $copy] of the flow differs from $own: rerun make flow"
    }
}
if {![file exists [file join $results 6_final.v]]} {
    fail "the flow wrote no 6_final.v"
}

# ----------------------------------------------------------------------------
# Violation counts
# ----------------------------------------------------------------------------

# ORFS writes its metrics as flat JSON, one key a line. The antenna check runs
# again after the last repair and writes its keys twice; as in JSON, the last
# value counts.
proc count {path key} {
    set pattern "\"[string map {. \\.} $key]\"\\s*:\\s*(\[0-9\]+)\\s*\[,\}\]"
    set found [regexp -all -inline -- $pattern [slurp $path]]
    if {[llength $found] == 0} {
        fail "no count $key in [file tail $path]"
    }
    return [lindex $found end]
}

set route  [file join $logs 5_2_route.json]
set finish [file join $logs 6_report.json]

# The router's report lists each violation that it left; its count must agree
# with the router's own metric.
set listed [regexp -all -line {^violation type:} [slurp [file join $reports 5_route_drc.rpt]]]
set drc    [count $route detailedroute__route__drc_errors]
if {$listed != $drc} {
    fail "5_route_drc.rpt lists $listed violations, the router counted $drc"
}

set violations [expr {$drc
    + [count $route  detailedroute__antenna__violating__nets]
    + [count $finish finish__timing__drv__max_slew]
    + [count $finish finish__timing__drv__max_cap]
    + [count $finish finish__timing__drv__max_fanout]
    + [count $finish finish__timing__drv__setup_violation_count]
    + [count $finish finish__timing__drv__hold_violation_count]}]

# ----------------------------------------------------------------------------
# Worst slack at each corner
# ----------------------------------------------------------------------------

# 6_corners.rpt holds a slack table for each corner and each of setup (max)
# and hold (min), one row for each path group.
array set worst {}
set section ""
foreach line [split [slurp [file join $reports 6_corners.rpt]] \n] {
    set line [string trim $line]
    if {$line eq "" || [string match Group* $line] || [regexp {^-+$} $line]} {
        continue
    }
    if {[regexp {^corner (\S+) (max|min)$} $line -> corner delay]} {
        set section $corner,$delay
        if {[info exists worst($section)]} {
            fail "6_corners.rpt has two sections for $corner $delay"
        }
        set worst($section) ""
        continue
    }
    if {$section eq "" || ![regexp {^\S+\s+(-?[0-9]+\.[0-9]+)$} $line -> slack]} {
        fail "6_corners.rpt: cannot read '$line'"
    }
    if {$worst($section) eq "" || $slack < $worst($section)} {
        set worst($section) $slack
    }
}

foreach corner {slow fast} {
    set slacks {}
    foreach delay {max min} {
        if {![info exists worst($corner,$delay)] || $worst($corner,$delay) eq ""} {
            fail "6_corners.rpt has no $delay slack at the $corner corner"
        }
        lappend slacks $worst($corner,$delay)
    }
    set corner_slack($corner) [tcl::mathfunc::min {*}$slacks]
}

puts "violations = $violations"
puts [format "slack_slow_ns = %.4f" $corner_slack(slow)]
puts [format "slack_fast_ns = %.4f" $corner_slack(fast)]
