# ============================================================================
# stimulus.tcl  macro bench stimulus and read checks from a program
# ============================================================================
#
# tclsh scripts/stimulus.tcl PROGRAM OUTPUT
#
# A program is a Tcl script of these commands:
#   period NS | hold NS | ramp NS     timing (defaults 10, 0.3, 0.05)
#   start NS                          first rising edge; CLK is low and SLEEP high before
#   data VALUE | word ROW VALUE       stored data at time 0, set by .ic
#   dout VALUE                        DOUT latches at time 0, set by .ic
#   sleep LEVEL NS                    SLEEP moves NS after the last rising edge (or time 0)
#   cycle idle|read ROW|write ROW VALUE ?-access NAME? ?-wake NAME?
#   pause NS                          clock held low after the last cycle
#   check NS                          DOUT must hold the last word read, NS after the last edge
#   keep NS                           DOUT must hold the last word read from NS after the last
#                                     edge up to the rising edge of the next read
#   turn                              every later read must turn every DOUT bit
#   copy INSTANCE PREFIX              stored data and DOUT set in a second macro too,
#                                     whose DOUT pins are PREFIX0 to PREFIX15
#   mark NAME                         .param NAME is the time of the last rising edge

namespace eval stimulus {
    variable width 16
    variable rows  16
}

# ----------------------------------------------------------------------------
# Program state
# ----------------------------------------------------------------------------

proc stimulus::reset {} {
    variable state
    array unset state
    array set state {
        period 10.0  hold 0.3  ramp 0.05  start {}  edge {}  next {}
        clk {}  ce {}  we {}  sleep {}  address {}  din {}
        ic {}  checks {}  figures {}  marks {}  last_read {}  last_sleep_fall {}
        sleep_level 1  memory {}  dout {}  pending_address 0  pending_din 0
        keep {}  windows {}  turn 0  copies {}
    }
    set state(memory) [lrepeat 16 {}]
}

proc stimulus::fail {message} {
    return -code error "stimulus: $message"
}

proc stimulus::number {word what} {
    if {![string is double -strict $word] || $word < 0} {
        fail "$what must be a number of ns, not '$word'"
    }
    return [expr {double($word)}]
}

proc stimulus::value {word} {
    variable width
    if {![regexp {^(0x[0-9a-fA-F]+|[0-9]+)$} $word]} {
        fail "'$word' is not a data word"
    }
    set number [expr {$word}]
    if {$number >= (1 << $width)} {
        fail "'$word' is wider than $width bits"
    }
    return $number
}

proc stimulus::row {word} {
    variable rows
    if {![string is integer -strict $word] || $word < 0 || $word >= $rows} {
        fail "row '$word' is outside 0 to [expr {$rows - 1}]"
    }
    return $word
}

# Each signal is a list of {time level} changes, levels 0 or 1.
proc stimulus::change {signal time level} {
    variable state
    set last [lindex $state($signal) end]
    if {[llength $last] && [lindex $last 0] > $time} {
        fail "$signal would move back in time, at $time ns"
    }
    lappend state($signal) [list $time $level]
}

proc stimulus::started {} {
    variable state
    if {$state(start) eq {}} {
        fail "the program needs 'start' before its first cycle"
    }
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

proc stimulus::cmd_period {ns} { variable state; set state(period) [number $ns period] }
proc stimulus::cmd_hold   {ns} { variable state; set state(hold)   [number $ns hold] }
proc stimulus::cmd_ramp   {ns} { variable state; set state(ramp)   [number $ns ramp] }

proc stimulus::cmd_start {ns} {
    variable state
    if {$state(start) ne {}} { fail "'start' is given twice" }
    set state(start) [number $ns start]
    set state(next)  $state(start)
    set state(edge)  0.0
    foreach signal {clk ce we} { change $signal 0 0 }
    change sleep 0 1
}

proc stimulus::cmd_data {word} {
    variable state
    if {[info exists state(initial)]} { fail "'data' comes after the first cycle" }
    set state(memory) [lrepeat 16 [value $word]]
}

proc stimulus::cmd_word {row word} {
    variable state
    if {[info exists state(initial)]} { fail "'word' comes after the first cycle" }
    lset state(memory) [row $row] [value $word]
}

proc stimulus::cmd_dout {word} {
    variable state
    set state(dout) [value $word]
    set state(last_read) $state(dout)
}

proc stimulus::cmd_sleep {level ns} {
    variable state
    started
    if {$level ni {0 1}} { fail "sleep takes 0 or 1, not '$level'" }
    set time [expr {$state(edge) + [number $ns sleep]}]
    change sleep $time $level
    if {$state(sleep_level) == 1 && $level == 0} {
        set state(last_sleep_fall) $time
    }
    set state(sleep_level) $level
}

proc stimulus::cmd_pause {ns} {
    variable state
    started
    set state(next) [expr {$state(next) + [number $ns pause]}]
}

proc stimulus::cmd_mark {name} {
    variable state
    started
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} { fail "'$name' is not a parameter name" }
    lappend state(marks) [list $name $state(edge)]
}

proc stimulus::cmd_check {ns} {
    variable state
    started
    if {$state(last_read) eq {}} { fail "'check' comes before any word was read" }
    lappend state(checks) [list [expr {$state(edge) + [number $ns check]}] $state(last_read)]
}

proc stimulus::cmd_keep {ns} {
    variable state
    started
    if {$state(last_read) eq {}} { fail "'keep' comes before any word was read" }
    if {$state(keep) ne {}} { fail "'keep' is given again before a read ends the last one" }
    set state(keep) [list [expr {$state(edge) + [number $ns keep]}] $state(last_read)]
}

proc stimulus::cmd_copy {instance prefix} {
    variable state
    foreach name [list $instance $prefix] {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} { fail "'$name' is not a node or instance name" }
    }
    if {$instance eq "xmem" || [dict exists $state(copies) $instance]} { fail "copy '$instance' is given twice" }
    dict set state(copies) $instance $prefix
}

proc stimulus::cmd_turn {} {
    variable state
    set state(turn) 1
}

proc stimulus::cmd_cycle {operation args} {
    variable state
    variable width
    started
    set edge   $state(next)
    set inputs [expr {$edge - $state(period) + $state(hold)}]
    if {$inputs < $state(ramp)} { set inputs $state(ramp) }

    if {![info exists state(initial)]} { set state(initial) $state(memory) }

    set options {}
    switch -- $operation {
        idle  { set ce 0; set we 0 }
        read  {
            if {[llength $args] < 1} { fail "read needs a row" }
            set address [row [lindex $args 0]]
            set options [lrange $args 1 end]
            set ce 1; set we 0
        }
        write {
            if {[llength $args] < 2} { fail "write needs a row and a value" }
            set address [row [lindex $args 0]]
            set word    [value [lindex $args 1]]
            set options [lrange $args 2 end]
            set ce 1; set we 1
        }
        default { fail "unknown cycle '$operation'" }
    }
    if {[llength $options] % 2} { fail "options '$options' do not come in pairs" }

    # Inputs move at the hold limit of the edge before.
    change ce $inputs $ce
    change we $inputs $we
    if {[info exists address]} {
        lappend state(address) [list $inputs $address]
    }
    if {$operation eq "write"} {
        lappend state(din) [list $inputs $word]
        lset state(memory) $address $word
    }

    change clk $edge 1
    change clk [expr {$edge + $state(period) / 2.0}] 0
    set state(edge) $edge
    set state(next) [expr {$edge + $state(period)}]

    if {$operation ne "read"} {
        if {[llength $options]} { fail "only a read takes options" }
        return
    }
    set expected [lindex $state(memory) $address]
    if {$expected eq {}} { fail "row $address is read before it holds data" }
    set previous $state(last_read)
    set state(last_read) $expected

    # A read whose amplifier never fires leaves DOUT as it was, so under
    # 'turn' each read must move every bit to be seen at all.
    if {$state(turn)} {
        if {$previous eq {}} { fail "read of row $address at $edge ns: DOUT before it is not known" }
        set turned [expr {$previous ^ $expected}]
        if {$turned != (1 << $width) - 1} {
            set count 0
            for {set bit 0} {$bit < $width} {incr bit} { incr count [expr {($turned >> $bit) & 1}] }
            fail "read of row $address at $edge ns turns $count of $width DOUT bits"
        }
    }

    # A keep window ends at the rising edge of this read.
    if {$state(keep) ne {}} {
        lassign $state(keep) from word
        if {$from >= $edge} { fail "keep window from $from ns ends before it starts, at $edge ns" }
        lappend state(windows) [list $from $edge $word]
        set state(keep) {}
    }

    # Sampled just before the next rising edge
    lappend state(checks) [list [expr {$edge + $state(period) - 0.2}] $expected]

    foreach {option name} $options {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} { fail "'$name' is not a figure name" }
        switch -- $option {
            -access { set reference [list clk rise [expr {$edge - 1.0}]] }
            -wake   {
                if {$state(last_sleep_fall) eq {}} { fail "-wake $name has no SLEEP release before it" }
                set reference [list sleep fall [expr {$state(last_sleep_fall) - 1.0}]]
            }
            default { fail "unknown option '$option'" }
        }
        if {$previous eq {}} { fail "$option $name needs a known DOUT before the read" }
        set toggled [expr {$previous ^ $expected}]
        if {$toggled == 0} { fail "$option $name: no DOUT bit changes, so nothing is timed" }
        lappend state(figures) [list $name $reference $edge $toggled]
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

proc stimulus::pwl {name node changes} {
    variable state
    set ramp   $state(ramp)
    set level  [lindex $changes 0 1]
    set points [list "0 [expr {$level ? {{vdd}} : 0}]"]
    foreach change [lrange $changes 1 end] {
        lassign $change time new
        if {$new == $level} continue
        set before [format %.4f [expr {$time - $ramp / 2.0}]]
        set after  [format %.4f [expr {$time + $ramp / 2.0}]]
        lappend points "${before}n [expr {$level ? {{vdd}} : 0}]" "${after}n [expr {$new ? {{vdd}} : 0}]"
        set level $new
    }
    return "$name $node 0 pwl([join $points { }])"
}

# A bus becomes one 0/1 list per bit.
proc stimulus::bits {changes count} {
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        set list {{0 0}}
        foreach change $changes {
            lappend list [list [lindex $change 0] [expr {([lindex $change 1] >> $bit) & 1}]]
        }
        lappend result $list
    }
    return $result
}

proc stimulus::largest {terms} {
    set result [lindex $terms 0]
    foreach term [lrange $terms 1 end] { set result "max($result,$term)" }
    return $result
}

proc stimulus::emit {output source} {
    variable state
    variable width
    started
    if {$state(keep) ne {}} { fail "the last 'keep' has no read after it" }
    set lines {}
    lappend lines "* ==========================================================================="
    lappend lines "* [file tail $output]  generated by scripts/stimulus.tcl from $source"
    lappend lines "* ==========================================================================="
    lappend lines "* Do not edit: make rebuilds it."
    lappend lines ""

    # Sources and pin buffers
    lappend lines "* Sources and pin buffers"
    lappend lines [pwl vclk_src  clk_src   $state(clk)]
    lappend lines [pwl vce_src   ce_src    $state(ce)]
    lappend lines [pwl vwe_src   we_src    $state(we)]
    lappend lines [pwl vslp_src  sleep_src $state(sleep)]
    set bit 0
    foreach changes [bits $state(address) 4] {
        lappend lines [pwl va${bit}_src a${bit}_src $changes]
        incr bit
    }
    set bit 0
    foreach changes [bits $state(din) $width] {
        lappend lines [pwl vd${bit}_src din${bit}_src $changes]
        incr bit
    }
    lappend lines "xbclk  clk   clk_src   vbench 0 sg13g2_buf_4"
    lappend lines "xbce   ce    ce_src    vbench 0 sg13g2_buf_1"
    lappend lines "xbwe   we    we_src    vbench 0 sg13g2_buf_1"
    lappend lines "xbslp  sleep sleep_src vbench 0 sg13g2_buf_1"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "xba$bit   a$bit    a${bit}_src    vbench 0 sg13g2_buf_1"
    }
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend lines "xbd$bit   din$bit  din${bit}_src  vbench 0 sg13g2_buf_1"
    }
    lappend lines ""

    # Stored data
    # The columns are the flat extraction of the drawn column, whose cell
    # nodes are named XC<row>_Q and XC<row>_QB.
    lappend lines "* Stored data"
    set macros [dict merge [dict create xmem dout] $state(copies)]
    dict for {instance prefix} $macros {
        set row 0
        foreach word [initial_memory] {
            if {$word ne {}} {
                for {set bit 0} {$bit < $width} {incr bit} {
                    set one [expr {($word >> $bit) & 1}]
                    lappend lines [format ".ic v(%s.xcol%d.xc%d_q)=%s v(%s.xcol%d.xc%d_qb)=%s" \
                        $instance $bit $row [expr {$one ? {{vdd}} : 0}] \
                        $instance $bit $row [expr {$one ? 0 : {{vdd}}}]]
                }
            }
            incr row
        }
        if {$state(dout) ne {}} {
            # The latch's own nodes too: DOUT alone lets the keeper settle either way.
            for {set bit 0} {$bit < $width} {incr bit} {
                set one [expr {($state(dout) >> $bit) & 1}]
                set high {{vdd}}
                lappend lines [format ".ic v(%s%d)=%s v(%s.xout%d.keepb)=%s v(%s.xout%d.keep)=%s" \
                    $prefix $bit [expr {$one ? $high : 0}] $instance $bit [expr {$one ? 0 : $high}] \
                    $instance $bit [expr {$one ? $high : 0}]]
            }
        }
    }
    lappend lines ""

    # Read checks
    lappend lines "* Read checks: a bit is wrong when DOUT is on the wrong side of VDD/2"
    set terms {}
    set index 0
    foreach check $state(checks) {
        lassign $check time word
        set errors {}
        for {set bit 0} {$bit < $width} {incr bit} {
            set name s${index}b$bit
            lappend lines [format ".meas tran %s find v(dout%d) at=%.4fn" $name $bit $time]
            if {($word >> $bit) & 1} {
                lappend errors "($name < vdd/2)"
            } else {
                lappend errors "($name > vdd/2)"
            }
        }
        lappend lines ".meas tran e$index param='[join $errors +]'"
        lappend terms e$index
        incr index
    }
    # A program that reads nothing prints no bit_errors, so a row on it fails.
    if {[llength $terms]} {
        lappend lines ".meas tran bit_errors param='[join $terms +]'"
    }
    lappend lines ""

    # Kept words: each bit's worst level over its window
    if {[llength $state(windows)]} {
        lappend lines "* Kept words: a bit is wrong when it crosses VDD/2 inside its window"
        set error_terms {}
        set droop_terms {}
        set index 0
        foreach window $state(windows) {
            lassign $window from to word
            set errors {}
            set droops {}
            for {set bit 0} {$bit < $width} {incr bit} {
                set name k${index}b$bit
                if {($word >> $bit) & 1} {
                    lappend lines [format ".meas tran %s min v(dout%d) from=%.4fn to=%.4fn" $name $bit $from $to]
                    lappend errors "($name < vdd/2)"
                    lappend droops "(vdd-$name)"
                } else {
                    lappend lines [format ".meas tran %s max v(dout%d) from=%.4fn to=%.4fn" $name $bit $from $to]
                    lappend errors "($name > vdd/2)"
                    lappend droops $name
                }
            }
            lappend lines ".meas tran ke$index param='[join $errors +]'"
            lappend lines ".meas tran kd$index param='[largest $droops]'"
            lappend error_terms ke$index
            lappend droop_terms kd$index
            incr index
        }
        lappend lines ".meas tran keep_errors param='[join $error_terms +]'"
        lappend lines ".meas tran keep_droop_mv param='1e3*[largest $droop_terms]'"
        lappend lines ""
    }

    # Timed reads: the last DOUT bit to cross VDD/2 after its reference edge
    set names {}
    foreach figure $state(figures) { lappend names [lindex $figure 0] }
    foreach name [lsort -unique $names] {
        set terms {}
        set index 0
        foreach figure $state(figures) {
            lassign $figure this reference edge toggled
            if {$this ne $name} continue
            lassign $reference node direction after
            set start ${name}_r$index
            lappend lines [format ".meas tran %s when v(%s)='vdd/2' %s=1 td=%.4fn" $start $node $direction $after]
            for {set bit 0} {$bit < $width} {incr bit} {
                if {!(($toggled >> $bit) & 1)} continue
                set cross ${name}_${index}b$bit
                lappend lines [format ".meas tran %s when v(dout%d)='vdd/2' cross=1 td=%.4fn" $cross $bit [expr {$edge - 0.5}]]
                lappend terms "($cross-$start)"
            }
            incr index
        }
        set worst [lindex $terms 0]
        foreach term [lrange $terms 1 end] { set worst "max($worst,$term)" }
        lappend lines ".meas tran $name param='1e9*$worst'"
    }
    lappend lines ""
    lappend lines "* Marked edges"
    foreach mark $state(marks) {
        lappend lines [format ".param %s=%.4fn" {*}$mark]
    }
    lappend lines "* Stimulus ends at [format %.4f $state(next)] ns"
    lappend lines ".param stimulus_end=[format %.4f $state(next)]n"
    return [join $lines \n]\n
}

proc stimulus::initial_memory {} {
    variable state
    return $state(initial)
}

# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

proc stimulus::run {program output} {
    variable state
    reset
    set handle [open $program]
    set text [read $handle]
    close $handle

    # A program is Tcl, so regular sequences can be loops. It runs in a safe
    # interpreter that knows only the commands above.
    set child [interp create -safe]
    foreach command [info commands ::stimulus::cmd_*] {
        interp alias $child [string range [namespace tail $command] 4 end] {} $command
    }
    set failed [catch {interp eval $child $text} message options]
    interp delete $child
    if {$failed} {
        set line [dict get $options -errorinfo]
        regexp {\(line (\d+)\)} $line -> number
        fail "$program[expr {[info exists number] ? ":$number" : ""}]: [regsub {^stimulus: } $message {}]"
    }
    if {![info exists state(initial)]} { set state(initial) $state(memory) }
    set text [emit $output $program]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "stimulus.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/stimulus.tcl PROGRAM OUTPUT"
        exit 2
    }
    if {[catch {stimulus::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
