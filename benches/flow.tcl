# ============================================================================
# flow.tcl  violations and corner slack from the flow's reports
# ============================================================================
#
# tclsh benches/flow.tcl WORK   reads the ORFS run in WORK (build/flow)

namespace eval flow {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable design  ihp-sg13g2/cb_logic/base
    variable corners {slow fast}
    variable delays  {max min}

    # flow/corners.tcl asks report_checks for 4 decimals, and the metrics give
    # the same slack to 6, so the two agree within half the report's last
    # digit. The extra 1e-9 keeps an exact half from failing on binary rounding.
    variable row       {^(\S+)\s+(-?[0-9]+\.[0-9]{4})$}
    variable tolerance [expr {0.00005 + 1e-9}]

    variable count  {^[0-9]+$}
    variable number {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
}

proc flow::fail {message} {
    return -code error "flow: $message"
}

proc flow::slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: run make flow"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Metrics
# ----------------------------------------------------------------------------

# ORFS writes its metrics as flat JSON, one key a line. The antenna check runs
# again after the last repair and writes its keys twice; as in JSON, the last
# value counts.
proc flow::metric {path key form} {
    variable $form
    set pattern "\"[string map {. \\.} $key]\"\\s*:\\s*(\[^,\}\\s\]*)"
    set found [regexp -all -inline -- $pattern [slurp $path]]
    if {[llength $found] == 0} {
        fail "no $key in [file tail $path]"
    }
    set value [lindex $found end]
    if {![regexp [set $form] $value]} {
        fail "[file tail $path]: $key is '$value', not a $form"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Slack table of each corner
# ----------------------------------------------------------------------------

# corners.tcl writes a section for each corner and each of setup (max) and
# hold (min): its title, the column heads, a rule and one row for each path
# group. Any other line means a cut or garbled report.
proc flow::sections {path} {
    variable corners
    variable delays
    variable row
    set name [file tail $path]

    set sections [dict create]
    set expect   title
    set number   0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^corner (\S+) (\S+)$} $line -> corner delay]} {
            if {$corner ni $corners || $delay ni $delays} {
                fail "$name:$number: no corner '$corner $delay' in this flow"
            }
            set section "$corner $delay"
            if {[dict exists $sections $section]} {
                fail "$name:$number: a second section for corner $section"
            }
            dict set sections $section [dict create]
            set expect heads
        } elseif {$expect eq "heads" && [regexp {^Group\s+Slack$} $line]} {
            set expect rule
        } elseif {$expect eq "rule" && [regexp {^-+$} $line]} {
            set expect row
        } elseif {$expect eq "row" && [regexp $row $line -> group slack]} {
            if {[dict exists $sections $section $group]} {
                fail "$name:$number: a second row for $group at corner $section"
            }
            dict set sections $section $group $slack
        } else {
            fail "$name:$number: cannot read '$line'"
        }
    }

    # Every section lists the same path groups
    set groups {}
    foreach corner $corners {
        foreach delay $delays {
            if {![dict exists $sections "$corner $delay"]} {
                fail "$name has no section for corner $corner $delay"
            }
            set rows [dict get $sections "$corner $delay"]
            if {[dict size $rows] == 0} {
                fail "$name has no path group at corner $corner $delay"
            }
            foreach group [dict keys $rows] {
                if {$group ni $groups} {
                    lappend groups $group
                }
            }
        }
    }
    foreach section [dict keys $sections] {
        foreach group $groups {
            if {![dict exists $sections $section $group]} {
                fail "$name has no row for $group at corner $section"
            }
        }
    }
    return $sections
}

proc flow::worst {sections corners delays} {
    set slacks {}
    foreach corner $corners {
        foreach delay $delays {
            lappend slacks {*}[dict values [dict get $sections "$corner $delay"]]
        }
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

# netlist and sdc are the project's own inputs of the run in work.
proc flow::figures {work netlist sdc} {
    variable design
    variable corners
    variable delays
    variable tolerance
    if {![file isdirectory $work]} {
        fail "no flow work folder $work: run make flow"
    }
    set results [file join $work results $design]
    set reports [file join $work reports $design]
    set logs    [file join $work logs $design]
    set route   [file join $logs 5_2_route.json]
    set finish  [file join $logs 6_report.json]

    # The reports count only if the flow placed today's Yosys netlist under
    # today's constraints; ORFS keeps its own copies of both.
    foreach {own copy} [list \
            $netlist [file join $results 1_2_yosys.v] \
            $sdc     [file join $results 1_2_yosys.sdc]] {
        if {[slurp $own] ne [slurp $copy]} {
            fail "[file tail $copy] of the flow differs from $own: rerun make flow"
        }
    }
    set final [file join $results 6_final.v]
    if {![file isfile $final] || [file size $final] == 0} {
        fail "the flow wrote no 6_final.v"
    }

    # Router's list against its count
    set listed [regexp -all -line {^violation type:} [slurp [file join $reports 5_route_drc.rpt]]]
    set drc    [metric $route detailedroute__route__drc_errors count]
    if {$listed != $drc} {
        fail "5_route_drc.rpt lists $listed violations, the router counted $drc"
    }

    # Violation counts
    set violations $drc
    incr violations [metric $route detailedroute__antenna__violating__nets count]
    foreach key {max_slew max_cap max_fanout setup_violation_count hold_violation_count} {
        incr violations [metric $finish finish__timing__drv__$key count]
    }

    # Report against the metrics
    set sections [sections [file join $reports 6_corners.rpt]]
    foreach {check delay} {setup max hold min} {
        set report [worst $sections $corners $delay]
        set key    finish__timing__${check}__ws
        set ws     [metric $finish $key number]
        if {abs($ws - $report) > $tolerance} {
            fail "6_corners.rpt gives a worst $check slack of $report ns, $key is $ws ns"
        }
    }

    return [list $violations \
        [worst $sections slow $delays] \
        [worst $sections fast $delays]]
}

proc flow::main {work netlist sdc} {
    if {[catch {figures $work $netlist $sdc} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result violations slow fast
    puts "violations = $violations"
    puts [format "slack_slow_ns = %.4f" $slow]
    puts [format "slack_fast_ns = %.4f" $fast]
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/flow.tcl WORK"
        exit 2
    }
    flow::main [lindex $argv 0] \
        [file join $flow::root build logic cb_logic.v] \
        [file join $flow::root flow cb_logic.sdc]
}
