#!/usr/bin/env tclsh
# ============================================================================
# plot_access.tcl  read access per corner from a sign-off run
# ============================================================================
#
# tclsh scripts/plot_access.tcl VALUES_CSV RUN
#
# RUN names the run that left VALUES_CSV and its netlist, for the title.

set root   [file normalize [file join [file dirname [info script]] ..]]
set table  [file join $root doc plots access_time.csv]
set plot   [file join $root doc plots access_time.png]
set work   [file join $root build plots]
set limits [file join $root signoff sram.limits.toml]

proc fail {message} {
    puts stderr "plot_access: $message"
    exit 1
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plot_access.tcl VALUES_CSV RUN"
    exit 2
}
lassign $argv values run
set values [file normalize $values]
if {![regexp {\S} $run]} {
    fail "no run named for the title (make plots ACCESS_RUN=...)"
}
if {![regexp {schematic|extracted|model} $run]} {
    fail "the run '$run' does not say schematic, extracted or model"
}

source [file join $root scripts plotting.tcl]

# Fields of one CSV line; a quoted field may hold commas and doubled quotes.
proc fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields [string map {{""} {"}} $field]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields $field
        } else {
            return {}
        }
        if {$separator eq ""} { return $fields }
    }
}

proc number {word where} {
    if {![string is double -strict $word]} { fail "'$word' is not a number in $where" }
    return $word
}

# ----------------------------------------------------------------------------
# Limit of the read access row
# ----------------------------------------------------------------------------

set limit [row_limit $limits read_access max]

# ----------------------------------------------------------------------------
# Nominal runs from the values, samples from their run logs
# ----------------------------------------------------------------------------

# values.csv holds t_access_ns only for the nominal runs (row read_access).
# The samples' access times are printed in their run logs, beside it under
# access/, and the rows of read_mismatch say which samples ran.
set lines [split [string trim [slurp $values]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$values does not start with the header of a sign-off values.csv"
}
set corners {}
set samples {}
foreach line [lrange $lines 1 end] {
    set fields [fields $line]
    if {[llength $fields] != 5} { fail "garbled line in $values: $line" }
    lassign $fields row where value unit netlist
    if {$row eq "read_access"} {
        if {$unit ne "ns"} { fail "read_access in $unit, not ns, in $values" }
        if {[dict exists $corners $where]} { fail "read_access at $where twice in $values" }
        dict set corners $where [number $value $values]
    } elseif {$row eq "read_mismatch"} {
        if {![regexp {^([a-z_]+) sample ([0-9]+)$} $where -> corner sample]} {
            fail "read_mismatch at '$where' in $values names no sample"
        }
        dict lappend samples $corner $sample
    }
}
if {[dict size $corners] == 0} { fail "no read_access row in $values" }

proc access_time {log} {
    set found [regexp -all -inline -line {^t_access_ns\s*=\s*(\S+)$} [slurp $log]]
    if {[llength $found] != 2} { fail "no single t_access_ns in $log" }
    return [number [lindex $found 1] $log]
}

set records {}
set folder [file join [file dirname $values] access]
dict for {corner nominal} $corners {
    lappend records [list $corner nominal $nominal]
    if {![dict exists $samples $corner]} { fail "no mismatch samples at $corner in $values" }
    foreach sample [lsort -integer [dict get $samples $corner]] {
        set time [access_time [file join $folder ${corner}_sample_$sample run.log]]
        lappend records [list $corner "sample $sample" $time]
    }
}
foreach corner [dict keys $samples] {
    if {![dict exists $corners $corner]} { fail "samples at $corner but no nominal run in $values" }
}

# ----------------------------------------------------------------------------
# Table beside the plot
# ----------------------------------------------------------------------------

file mkdir [file dirname $table] $work
set handle [open $table w]
puts $handle "# access_time.csv  typed out by scripts/plot_access.tcl; do not edit"
puts $handle "# $run"
puts $handle "# Nominal runs from values.csv, samples from the access run logs beside it."
puts $handle "corner,run,t_access_ns"
foreach record $records { puts $handle [join $record ,] }
close $handle

puts [format "%-8s %10s %10s %10s %8s" corner nominal_ns least_ns most_ns samples]
# Samples are spread across their corner in the order of their numbers, so
# that a tenth of a nanosecond between them stays visible.
set index 0
set ticks {}
set lowest $limit
set nominal_data [open [file join $work access_nominal.dat] w]
set sample_data  [open [file join $work access_samples.dat] w]
dict for {corner nominal} $corners {
    incr index
    lappend ticks "'$corner' $index"
    puts $nominal_data "$index $nominal 0.35"
    set times {}
    foreach record $records {
        lassign $record where kind time
        if {$where eq $corner && $kind ne "nominal"} { lappend times $time }
    }
    set step [expr {0.6 / max([llength $times], 1)}]
    set offset [expr {-0.3 + $step / 2}]
    foreach time $times {
        puts $sample_data "[expr {$index + $offset}] $time"
        set offset [expr {$offset + $step}]
    }
    set lowest [expr {min($lowest, $nominal, [tcl::mathfunc::min {*}$times])}]
    set times [lsort -real $times]
    puts [format "%-8s %10.3f %10.3f %10.3f %8d" $corner $nominal [lindex $times 0] \
            [lindex $times end] [llength $times]]
}
close $nominal_data
close $sample_data

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

set counts [lsort -unique -integer [lmap {corner list} $samples {llength $list}]]
if {[llength $counts] == 1} {
    set count [lindex $counts 0]
} else {
    set count "[lindex $counts 0] to [lindex $counts end]"
}
set title [string map {\" '} "Read access per corner, nominal run and $count mismatch samples a corner\\n$run"]
set script [join [list \
    "set terminal pngcairo size 640,420 noenhanced font ',10'" \
    "set output '$plot'" \
    "set title \"$title\"" \
    "set ylabel 't_access_ns (ns)'" \
    "set xrange \[0.5:[expr {$index + 0.5}]\]" \
    "set yrange \[[expr {floor($lowest)}]:[expr {1.1 * $limit}]\]" \
    "set xtics ([join $ticks {, }])" \
    "set key bottom right" \
    "set grid ytics" \
    "plot '[file join $work access_samples.dat]' using 1:2 with points pt 7 ps 0.5 title 'samples', \\" \
    "     '[file join $work access_nominal.dat]' using 1:2:3 with xerrorbars pt 0 lw 2 title 'nominal', \\" \
    "     $limit with lines dt 3 lw 2 lc 'red' title 'limit $limit ns'"] \n]
if {[catch {exec gnuplot << $script} message]} { fail "gnuplot: $message" }
puts "plot: $plot"
puts "table: $table"
