# ============================================================================
# run.tcl  Icarus runs of the logic bench and reset test
# ============================================================================
#
# tclsh benches/logic/run.tcl   works in $SIGNOFF_DIR/logic

namespace eval logic_run {
    variable root    [file normalize [file join [file dirname [info script]] .. ..]]
    variable netlist build/flow/results/ihp-sg13g2/cb_logic/base/6_final.v
}

source [file join $logic_run::root benches model params.tcl]

proc logic_run::fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# A compile or run that exits non-zero stops the bench; its log stays.
proc logic_run::step {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed, see $log: [lindex [split $message \n] 0]"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# The figure line must stand exactly once in a run's log.
proc logic_run::figure {text name log} {
    set found [regexp -all -line -inline "^$name = (\[0-9\]+)\$" $text]
    if {[llength $found] != 2} {
        fail "$log holds [expr {[llength $found] / 2}] lines '$name = N', not one"
    }
    return [lindex $found 1]
}

# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq {}} {
    logic_run::fail "SIGNOFF_DIR is not set"
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
    logic_run::fail "PDK_ROOT is not set"
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq {}} { logic_run::fail "$tool is not installed" }
}

set root    $logic_run::root
set work    [file join $::env(SIGNOFF_DIR) logic]
set cells   [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set rtl     [lmap name {cb_logic cb_sequencer cb_inreg} { file join $root rtl $name.sv }]
set netlist [file join $root $logic_run::netlist]

foreach file [list {*}$rtl [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]] {
    if {![file readable $file]} { logic_run::fail "cannot read $file" }
}
if {![file readable $netlist]} {
    logic_run::fail "no flow netlist $logic_run::netlist: run the flow of cb_logic first"
}
file mkdir $work

# ----------------------------------------------------------------------------
# Model parameters from the block runs at the corner
# ----------------------------------------------------------------------------

# The same block runs as the model bench's, at the typical corner that
# signoff sets for this bench's rows, so the model times the sequencer's
# neighbours as the transistors do there.
model_params::write $work
set params [file join $work model.params]

# ----------------------------------------------------------------------------
# Bench around the model
# ----------------------------------------------------------------------------

set log [file join $work logic_tb.log]
logic_run::step [file join $work logic_tb.compile.log] iverilog -g2012 \
    -I [file join $root benches include] -o [file join $work logic_tb.vvp] \
    [file join $root benches logic logic_tb.sv] [file join $root model cbsram16x16.sv] {*}$rtl
set text [logic_run::step $log vvp -n [file join $work logic_tb.vvp] +params=$params]
set failures [logic_run::figure $text failures $log]

# The bench adds the model's rule lines to its failures, so it can never
# report fewer than the log holds.
set rules [regexp -all -line {^cbsram16x16 rule } $text]
if {$failures < $rules} {
    logic_run::fail "$log holds $rules model rule lines but reports $failures failures"
}

# ----------------------------------------------------------------------------
# Reset test, RTL and flow netlist
# ----------------------------------------------------------------------------

set unknowns 0
foreach {view defines sources} [list \
        rtl     {}          [lrange $rtl 0 1] \
        netlist {-DNETLIST} [list $netlist [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]] {
    set log [file join $work reset_$view.log]
    logic_run::step [file join $work reset_$view.compile.log] iverilog -g2012 {*}$defines \
        -o [file join $work reset_$view.vvp] [file join $root benches logic reset_tb.sv] {*}$sources
    set text [logic_run::step $log vvp -n [file join $work reset_$view.vvp]]
    incr unknowns [logic_run::figure $text reset_unknowns $log]
}

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
