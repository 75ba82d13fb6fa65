#!/usr/bin/env tclsh
# ============================================================================
# wordline_check.tcl  model and macro access with a slowed wordline
# ============================================================================
#
# tclsh scripts/wordline_check.tcl BASE_RUN SLOW_RUN

set corners {tt ss_cold ff_hot sf_cold fs_hot}

proc fail {message} {
    puts stderr "wordline_check: $message"
    exit 1
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/wordline_check.tcl BASE_RUN SLOW_RUN"
    exit 2
}
lassign $argv base slow

# ----------------------------------------------------------------------------
# Figures of one model bench run
# ----------------------------------------------------------------------------

# Each figure stands exactly once in the command's log, and the wordline
# delay once in the parameter file.
proc figures {run corner} {
    set folder [file join $run spec model $corner]
    set result {}
    foreach {file names} {command.log {model_access_ns macro_access_ns}
                          model.params {t_wle_wl_ns t_sae_dout_ns}} {
        set path [file join $folder $file]
        if {[catch {open $path} channel]} {
            fail "cannot read $path"
        }
        set text [read $channel]
        close $channel
        foreach name $names {
            set found [regexp -all -line -inline "^\\s*$name\\s*=?\\s+(\[-+0-9.eE\]+)" $text]
            if {[llength $found] != 2} {
                fail "$path holds [expr {[llength $found] / 2}] values of $name, not one"
            }
            dict set result $name [lindex $found 1]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

puts [format "%-8s %9s %9s %9s %9s %9s %9s %9s" corner wl_ps dout_ps \
          model_ns macro_ns model_ps macro_ps same]
set moved 0
foreach corner $corners {
    set before [figures $base $corner]
    set after  [figures $slow $corner]
    set delta {}
    foreach name {t_wle_wl_ns t_sae_dout_ns model_access_ns macro_access_ns} {
        dict set delta $name [expr {1000.0 * ([dict get $after $name] - [dict get $before $name])}]
    }
    set model_ps [dict get $delta model_access_ns]
    set macro_ps [dict get $delta macro_access_ns]
    set same [expr {$model_ps * $macro_ps > 0 ? "yes" : "no"}]
    if {$same eq "yes"} { incr moved }
    puts [format "%-8s %9.1f %9.1f %9.4f %9.4f %9.1f %9.1f %9s" $corner \
              [dict get $delta t_wle_wl_ns] [dict get $delta t_sae_dout_ns] \
              [dict get $after model_access_ns] [dict get $after macro_access_ns] \
              $model_ps $macro_ps $same]
}
puts "corners where the model moves with the transistors = $moved"
