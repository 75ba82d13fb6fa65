# ============================================================================
# stimulus.test  known answers for the stimulus generator and its checks
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stimulus.tcl]
set cases [file join $root tests cases]
set work  [makeDirectory stimulus_work]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# DOUT answers of an ideal macro: each event is {time word {bit delay ...}},
# a bit moving at time plus its own extra delay.
proc answers {file events} {
    set lines {}
    for {set bit 0} {$bit < 16} {incr bit} {
        set level 0
        set points {0 0}
        foreach event $events {
            lassign $event time word late
            set new [expr {($word >> $bit) & 1}]
            if {$new == $level} continue
            set at [expr {$time + ([dict exists $late $bit] ? [dict get $late $bit] : 0.0)}]
            set from [expr {$level ? {{vdd}} : 0}]
            set to   [expr {$new ? {{vdd}} : 0}]
            lappend points [format %.4fn [expr {$at - 0.025}]] $from [format %.4fn [expr {$at + 0.025}]] $to
            set level $new
        }
        lappend lines "vdout$bit dout$bit 0 pwl($points)"
    }
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
}

proc simulate {name program events} {
    global cases work
    set stimulus [file join $work $name.spice]
    set answer   [file join $work $name.answers]
    set deck     [file join $work $name.sp]
    stimulus::run [file join $cases $program] $stimulus
    answers $answer $events
    set handle [open [file join $cases fake_dut.sp]]
    set text [string map [list STIMULUS $stimulus ANSWERS $answer] [read $handle]]
    close $handle
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    catch {exec ngspice -b $deck 2>@1} output
    set figures {}
    foreach {-> figure value} [regexp -all -inline -line {^(\w+)\s*=\s*([-+0-9.eE]+)} $output] {
        dict set figures $figure $value
    }
    return $figures
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.01}
}

# The program writes 0x00FF and 0xFF00, then reads 0, 1, 0 at 25, 35 and 45 ns.
set plain {{26.0 0x00FF {}} {36.0 0xFF00 {}} {46.0 0x00FF {}}}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test access-slowest-last {the slowest bit of the last timed read sets the figure} -body {
    set figures [simulate slow_last timed_read.txt {
        {26.0 0x00FF {}} {36.0 0xFF00 {12 1.5}} {46.0 0x00FF {3 2.0}}}]
    list [near [dict get $figures t_access_ns] 3.0] [near [dict get $figures bit_errors] 0]
} -result {1 1}

test access-slowest-first {the order of the two timed reads does not matter} -body {
    set figures [simulate slow_first timed_read.txt {
        {26.0 0x00FF {}} {36.0 0xFF00 {12 2.0}} {46.0 0x00FF {3 1.5}}}]
    list [near [dict get $figures t_access_ns] 3.0] [near [dict get $figures bit_errors] 0]
} -result {1 1}

test access-plain {one nanosecond answers give one nanosecond} -body {
    set figures [simulate plain timed_read.txt $plain]
    near [dict get $figures t_access_ns] 1.0
} -result 1

test errors-one-bit {a bit that never moves is one error} -body {
    set figures [simulate one_bit timed_read.txt {
        {26.0 0x00FF {}} {36.0 0xFF00 {}} {46.0 0x00DF {}}}]
    near [dict get $figures bit_errors] 1
} -result 1

test errors-swapped-words {words read in the wrong order are all wrong} -body {
    set figures [simulate swapped timed_read.txt {
        {26.0 0xFF00 {}} {36.0 0x00FF {}} {46.0 0xFF00 {}}}]
    near [dict get $figures bit_errors] 48
} -result 1

# The program reads 0x00FF at 25 ns, keeps it from 34.8 ns and reads 0xFF00 at 45 ns.
test keep-held {a word held through its window gives no error} -body {
    set figures [simulate held kept_word.txt {{26.0 0x00FF {}} {46.0 0xFF00 {}}}]
    list [near [dict get $figures keep_errors] 0] [expr {[dict get $figures keep_droop_mv] < 1.0}] \
        [near [dict get $figures bit_errors] 0]
} -result {1 1 1}

test keep-glitch {a bit that drops inside the window is one error} -body {
    set figures [simulate glitch kept_word.txt {
        {26.0 0x00FF {}} {38.0 0x00FB {}} {40.0 0x00FF {}} {46.0 0xFF00 {}}}]
    list [near [dict get $figures keep_errors] 1] [expr {[dict get $figures keep_droop_mv] > 1100}] \
        [near [dict get $figures bit_errors] 0]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Programs that must fail
# ----------------------------------------------------------------------------

proc program {text} {
    global work
    set file [file join $work program.txt]
    set handle [open $file w]
    puts $handle $text
    close $handle
    return $file
}

test fail-missing {a missing program fails} -body {
    stimulus::run [file join $work absent.txt] [file join $work out.spice]
} -returnCodes error -match glob -result {*absent.txt*}

test fail-unknown {an unknown command fails} -body {
    stimulus::run [program "start 5\ncycel read 0"] [file join $work out.spice]
} -returnCodes error -match glob -result {*cycel*}

test fail-unread {a read of a word never stored fails} -body {
    stimulus::run [program "start 5\ncycle read 3"] [file join $work out.spice]
} -returnCodes error -match glob -result {*row 3 is read before it holds data*}

test fail-garbled-word {a garbled data word fails} -body {
    stimulus::run [program "start 5\ncycle write 3 0x12G4"] [file join $work out.spice]
} -returnCodes error -match glob -result {*not a data word*}

test fail-wide-word {a word wider than sixteen bits fails} -body {
    stimulus::run [program "start 5\ncycle write 3 0x10000"] [file join $work out.spice]
} -returnCodes error -match glob -result {*wider than 16 bits*}

test fail-row {a row outside the array fails} -body {
    stimulus::run [program "start 5\ncycle write 16 0x1"] [file join $work out.spice]
} -returnCodes error -match glob -result {*row '16'*}

test fail-untimed {a timed read that turns no bit fails} -body {
    stimulus::run [program "start 5\ncycle write 0 0x1\ncycle read 0\ncycle read 0 -access t"] [file join $work out.spice]
} -returnCodes error -match glob -result {*no DOUT bit changes*}

test fail-backwards {a sleep change before the last one fails} -body {
    stimulus::run [program "start 20\nsleep 0 4\ncycle idle\nsleep 1 -30"] [file join $work out.spice]
} -returnCodes error -match glob -result {*number of ns*}

test fail-no-start {cycles before start fail} -body {
    stimulus::run [program "cycle idle"] [file join $work out.spice]
} -returnCodes error -match glob -result {*needs 'start'*}

test copy-data {a copy holds the same stored word and DOUT as the macro} -body {
    set output [file join $work copy.spice]
    stimulus::run [program "word 3 0x0001\ndout 0x0002\ncopy xsplit sdout\nstart 5\ncycle idle"] $output
    set handle [open $output]
    set text [read $handle]
    close $handle
    list [regexp {v\(xmem\.xcol0\.xc3_q\)=\{vdd\}} $text] [regexp {v\(xsplit\.xcol0\.xc3_q\)=\{vdd\}} $text] \
        [regexp {v\(sdout1\)=\{vdd\} v\(xsplit\.xout1\.keepb\)=0} $text] [regexp {v\(sdout0\)=0} $text]
} -result {1 1 1 1}

test fail-copy-twice {a copy named twice fails} -body {
    stimulus::run [program "copy xsplit sdout\ncopy xsplit sdout\nstart 5\ncycle idle"] [file join $work out.spice]
} -returnCodes error -match glob -result {*copy 'xsplit' is given twice*}

test fail-half-turn {under turn, a read that leaves a DOUT bit fails} -body {
    stimulus::run [program "dout 0xFF00\nstart 5\nturn\ncycle write 0 0x00FF\ncycle write 1 0xFFFF\ncycle read 0\ncycle read 1"] [file join $work out.spice]
} -returnCodes error -match glob -result {*read of row 1 at 35.0 ns turns 8 of 16 DOUT bits*}

test fail-turn-unknown {under turn, a read with DOUT unknown before it fails} -body {
    stimulus::run [program "start 5\nturn\ncycle write 0 0x00FF\ncycle read 0"] [file join $work out.spice]
} -returnCodes error -match glob -result {*DOUT before it is not known*}

test fail-keep-open {a keep window with no read after it fails} -body {
    stimulus::run [program "dout 0x0000\nstart 5\ncycle write 0 0x00FF\ncycle read 0\nkeep 9.8\ncycle idle"] [file join $work out.spice]
} -returnCodes error -match glob -result {*has no read after it*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
