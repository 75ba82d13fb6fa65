#!/usr/bin/env tclsh
# ============================================================================
# plot_sleep.tcl  sleep current against temperature, ff_hot and tt
# ============================================================================
#
# tclsh scripts/plot_sleep.tcl RUN_FOLDER

set root         [file normalize [file join [file dirname [info script]] ..]]
set plot         [file join $root doc plots sleep_current.png]
set limits       [file join $root signoff sram.limits.toml]
set corners      {ff_hot tt}
set temperatures {0 25 50 70}

proc fail {message} {
    puts stderr "plot_sleep: $message"
    exit 1
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/plot_sleep.tcl RUN_FOLDER"
    exit 2
}
set out [file normalize [lindex $argv 0]]
cd $root

source [file join $root scripts plotting.tcl]

# ----------------------------------------------------------------------------
# Limit of the sleep current row, and the run's name
# ----------------------------------------------------------------------------

set limit [row_limit $limits sleep_current max]

set run [run_name $root]

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

exec signoff sim -j 3 --out $out --samples 0 --corner [join $corners ,] \
    --at temp=[join $temperatures ,] signoff/sram.toml sleep >@ stdout 2>@ stderr

# ----------------------------------------------------------------------------
# Figures per corner and temperature
# ----------------------------------------------------------------------------

proc figure {text name log} {
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)(\\s.*)?\$" $text]
    if {[llength $found] != 3 || ![string is double -strict [lindex $found 1]]} {
        fail "no single $name in $log"
    }
    return [lindex $found 1]
}

# The deck of each run must carry its temperature: a sweep that left it at
# the corner's own would plot one point four times.
puts [format "%-8s %6s %12s %12s %10s" corner temp_c i_sleep_na i_early_na drift_pct]
set series {}
foreach corner $corners {
    set data [file join $out $corner.dat]
    set handle [open $data w]
    foreach temperature $temperatures {
        set folder [file join $out spec sleep [format "%s_temp_%.1f" $corner $temperature]]
        set deck [slurp [file join $folder run.sp]]
        if {![regexp -line {^\* cb_column, extracted by Magic$} [slurp [file join $folder cells.spice]]]} {
            fail "the column in $folder is not the extracted one"
        }
        if {![regexp -line {^\.temp ([0-9.]+)$} $deck -> set_to] || $set_to != $temperature} {
            fail "the deck in $folder is not at $temperature C"
        }
        set log  [file join $folder run.log]
        set text [slurp $log]
        set sleep [figure $text i_sleep_na $log]
        set early [figure $text i_early_na $log]
        set drift [figure $text drift_pct $log]
        puts $handle "$temperature $sleep $early"
        puts [format "%-8s %6d %12.2f %12.2f %10.1f" $corner $temperature $sleep $early $drift]
    }
    close $handle
    lappend series "'$data' using 1:2 with linespoints lw 2 pt 7 title '$corner, 250 to 400 ns'" \
                   "'$data' using 1:3 with linespoints dt 2 pt 6 title '$corner, 100 to 250 ns'"
}

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

# Both windows of the bench are drawn. Where they differ the current has not
# settled in the run, which is the case at low leakage.
set title "Sleep current against temperature, extracted column, schematic periphery\\nsignoff sim\
 signoff/sram.toml sleep --at temp=[join $temperatures ,]\\n$run"
set script [join [list \
    "set terminal pngcairo size 640,420 noenhanced font ',10'" \
    "set output '$plot'" \
    "set title \"$title\"" \
    "set xlabel 'temperature (C)'" \
    "set ylabel 'i_sleep_na (nA)'" \
    "set xrange \[-5:75\]" \
    "set yrange \[*:[expr {1.6 * $limit}]\]" \
    "set key top left" \
    "set grid" \
    "plot [join $series {, }], $limit with lines dt 3 lw 2 lc 'red' title 'limit $limit nA'"] \n]
if {[catch {exec gnuplot << $script} message]} { fail "gnuplot: $message" }
puts "plot: $plot"
