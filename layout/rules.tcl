# ============================================================================
# rules.tcl  runs rules.drc on a layout and judges the counts
# ============================================================================

namespace eval rules {
    variable script [file join [file dirname [file normalize [info script]]] rules.drc]
    variable names {
        lu_b
        m1_wide  m1_wide_10um
        m2_wide  m2_wide_10um
        m3_wide  m3_wide_10um
        m4_wide  m4_wide_10um
        m5_wide  m5_wide_10um
        topmetal2_wide
    }
}

proc rules::fail {message} {
    return -code error "rules: $message"
}

# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

# Returns a dictionary of counts. Every rule must appear once, with as many
# location lines as its count.
proc rules::read {report} {
    variable names
    if {![file isfile $report]} {
        fail "no report $report"
    }
    set handle [open $report]
    set text [::read $handle]
    close $handle

    set counts    {}
    set locations {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string match #* $line]} continue
        if {[regexp {^(\w+) = (\d+)$} $line -> name count]} {
            if {[dict exists $counts $name]} {
                fail "$report:$number: $name is given twice"
            }
            dict set counts $name $count
            dict set locations $name 0
        } elseif {[regexp {^  (\w+) at x \S+\.\.\S+ y \S+\.\.\S+$} $line -> name]
                  && [dict exists $locations $name]} {
            dict incr locations $name
        } else {
            fail "$report:$number: cannot read '$line'"
        }
    }

    foreach name $names {
        if {![dict exists $counts $name]} {
            fail "$report: no count for $name"
        }
        if {[dict get $locations $name] != [dict get $counts $name]} {
            fail "$report: $name counts [dict get $counts $name] with [dict get $locations $name] locations"
        }
    }
    foreach name [dict keys $counts] {
        if {$name ni $names} {
            fail "$report: unknown rule $name"
        }
    }
    return $counts
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc rules::run {layout report} {
    variable script
    file delete -force $report
    if {[catch {exec klayout -b -r $script -rd input=$layout -rd report=$report 2>@1} output]} {
        file delete -force $report
        fail "klayout failed on $layout\n$output"
    }
    return [read $report]
}

if {[info exists argv0] && [file tail $argv0] eq "rules.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/rules.tcl GDS REPORT"
        exit 2
    }
    if {[catch {rules::run {*}$argv} counts]} {
        puts stderr $counts
        exit 1
    }
    set total 0
    foreach name $rules::names {
        set count [dict get $counts $name]
        puts [format "%-16s %d" $name $count]
        incr total $count
    }
    if {$total > 0} {
        puts "rules: $total violations, see [lindex $argv 1]"
        exit 1
    }
    puts "rules: clean"
}
