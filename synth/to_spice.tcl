# ============================================================================
# to_spice.tcl  gate netlist of one block to a SPICE subcircuit
# ============================================================================

set kit      $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set cells    $kit/spice/sg13g2_stdcell.spice
set liberty  $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set supplies {VDD VSS}

# Ports of each subcircuit, in the order the levels above use
set order {
    cb_logic {CLK CE WE SLEEP DWL PRE PRE_b PEN_b WLE SAE_EN WEN BOOST SLP READY CLEAR LOAD}
    cb_inreg {CLK CLEAR LOAD {A 4} {DIN 16} {AQ 4} {DINQ 16}}
}

proc fail {message} {
    puts stderr "to_spice: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh to_spice.tcl TOP NETLIST.v OUTPUT.spice"
}
lassign $argv top source target
if {![dict exists $order $top]} {
    fail "no port order is known for $top"
}
set ports {}
foreach entry [dict get $order $top] {
    lassign $entry name count
    if {$count eq ""} {
        lappend ports $name
        continue
    }
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend ports $name$bit
    }
}
lappend ports {*}$supplies

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Kit cells: pin order from SPICE, pin direction from Liberty
# ----------------------------------------------------------------------------

foreach line [split [slurp $cells] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        set pinorder($name) [regexp -all -inline {\S+} $pins]
    }
}

set cell ""
set pin  ""
foreach line [split [slurp $liberty] \n] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> cell]} {
        set pin ""
    } elseif {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> pin]} {
    } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> sense]} {
        set pindir($cell,$pin) $sense
    }
}

# ----------------------------------------------------------------------------
# Tokens of the Yosys netlist
# ----------------------------------------------------------------------------

set text [slurp $source]
regsub -all {/\*.*?\*/} $text " " text
regsub -all -line {//.*$} $text " " text

set tokens [regexp -all -inline {\\\S+|[A-Za-z_$][A-Za-z0-9_$]*|[0-9]+'[bhdoBHDO][0-9a-fA-FxXzZ_]+|[0-9]+|[()\[\]:;,.={}]} $text]
set position 0

proc peek {} {
    global tokens position
    return [lindex $tokens $position]
}

proc next {} {
    global tokens position
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc expect {want} {
    set token [next]
    if {$token ne $want} {
        fail "expected '$want', found '$token'"
    }
}

proc unescape {name} {
    return [string trimleft $name \\]
}

# A net is one bit: NAME or NAME[INDEX]. Constants and concatenations are
# left to the tie cells in synthesis, so they fail here.
proc net {} {
    set token [next]
    if {[regexp {^[0-9]+'} $token] || $token eq "\{"} {
        fail "constant or concatenation '$token' in a connection"
    }
    set name [unescape $token]
    if {[peek] eq "\["} {
        next
        set index [next]
        expect "\]"
        return "$name\[$index\]"
    }
    return $name
}

# ----------------------------------------------------------------------------
# Module, declarations and instances
# ----------------------------------------------------------------------------

expect module
set module [unescape [next]]
if {$module ne $top} {
    fail "module is '$module', not '$top'"
}
while {[next] ne ";"} {}

array set width {}
array set direction {}
set instances {}
set joins     {}

while {[set keyword [next]] ne "endmodule"} {
    if {$keyword eq ""} {
        fail "netlist ends without endmodule"
    }
    switch -- $keyword {
        input - output - inout - wire {
            set msb ""
            if {[peek] eq "\["} {
                next
                set msb [next]
                expect :
                set lsb [next]
                expect "\]"
            }
            while 1 {
                set name [unescape [next]]
                if {$msb ne ""} {
                    set width($name) [list $msb $lsb]
                }
                if {$keyword ne "wire"} {
                    set direction($name) $keyword
                }
                if {[next] eq ";"} break
            }
        }
        assign {
            set left [net]
            expect =
            set right [net]
            expect ";"
            lappend joins [list $left $right]
        }
        default {
            set type     $keyword
            set instance [unescape [next]]
            if {![info exists pinorder($type)]} {
                fail "cell $type ($instance) is not in [file tail $cells]"
            }
            expect (
            set connections {}
            while {[peek] ne ")"} {
                expect .
                set pin [next]
                expect (
                if {[peek] eq ")"} {
                    set bit ""
                } else {
                    set bit [net]
                }
                expect )
                if {[lsearch -exact $pinorder($type) $pin] < 0} {
                    fail "pin $pin of $type ($instance) has no place in its subcircuit"
                }
                dict set connections $pin $bit
                if {[peek] eq ","} next
            }
            expect )
            expect ";"
            lappend instances [list $instance $type $connections]
        }
    }
}

# ----------------------------------------------------------------------------
# Port names: bus bits become NAME and index, upper case
# ----------------------------------------------------------------------------

proc portname {name index} {
    return [string toupper $name]$index
}

array set spicename {}
set modulebits {}
foreach name [array names direction] {
    if {[info exists width($name)]} {
        lassign $width($name) msb lsb
        set low  [expr {min($msb, $lsb)}]
        set high [expr {max($msb, $lsb)}]
        for {set index $low} {$index <= $high} {incr index} {
            set spicename($name\[$index\]) [portname $name $index]
            lappend modulebits $name\[$index\]
        }
    } else {
        set spicename($name) $name
        lappend modulebits $name
    }
}

foreach bit $modulebits {
    if {[lsearch -exact $ports $spicename($bit)] < 0} {
        fail "module port $bit ($spicename($bit)) is not a port of the subcircuit"
    }
}
foreach port $ports {
    if {$port in $supplies} continue
    set found 0
    foreach bit $modulebits {
        if {$spicename($bit) eq $port} {
            set found 1
        }
    }
    if {!$found} {
        fail "port $port is missing from the netlist"
    }
}

# ----------------------------------------------------------------------------
# Nets joined by assign statements
# ----------------------------------------------------------------------------

# The flow writes an assign where it has removed a buffer before an output.
# Both sides become one node, named after the port if one side is a port.
# Two ports joined in this way would need a buffer between them.
array set same {}
proc joined {bit} {
    global same
    while {[info exists same($bit)]} {
        set bit $same($bit)
    }
    return $bit
}

foreach pair $joins {
    lassign $pair left right
    set left  [joined $left]
    set right [joined $right]
    if {$left eq $right} continue
    set leftport  [expr {[lsearch -exact $modulebits $left] >= 0}]
    set rightport [expr {[lsearch -exact $modulebits $right] >= 0}]
    if {$leftport && $rightport} {
        fail "ports $left and $right are joined by an assign statement: the flow must buffer them"
    }
    if {$leftport} {
        set same($right) $left
    } else {
        set same($left) $right
    }
}

# ----------------------------------------------------------------------------
# Internal nets: legal SPICE names, one driver each
# ----------------------------------------------------------------------------

array set taken {}
foreach port $ports {
    set taken([string tolower $port]) 1
}

proc internal {bit} {
    global spicename taken
    if {[info exists spicename($bit)]} {
        return $spicename($bit)
    }
    regsub -all {[^A-Za-z0-9]+} $bit _ stem
    set name n_[string trim $stem _]
    set candidate $name
    set count 1
    while {[info exists taken([string tolower $candidate])]} {
        set candidate ${name}_$count
        incr count
    }
    set taken([string tolower $candidate]) 1
    set spicename($bit) $candidate
    return $candidate
}

array set labels {}
array set drivers {}
array set readers {}
proc base {bit} {
    return [lindex [split $bit \[] 0]
}

foreach bit $modulebits {
    if {$direction([base $bit]) eq "input"} {
        set drivers($bit) "port"
    }
}

set lines {}
foreach item $instances {
    lassign $item instance type connections
    regsub -all {[^A-Za-z0-9]+} $instance _ stem
    set label X[string trim $stem _]
    if {[info exists labels($label)]} {
        fail "instances $labels($label) and $instance share the name $label"
    }
    set labels($label) $instance
    set line [list $label]
    foreach pin $pinorder($type) {
        if {$pin in $supplies} {
            lappend line $pin
            continue
        }
        if {![info exists pindir($type,$pin)]} {
            fail "pin $pin of $type has no direction in [file tail $liberty]"
        }
        set bit ""
        if {[dict exists $connections $pin]} {
            set bit [dict get $connections $pin]
        }
        if {$bit ne ""} {
            set bit [joined $bit]
        }
        if {$bit eq ""} {
            if {$pindir($type,$pin) eq "input"} {
                fail "input $pin of $type ($instance) is not connected"
            }
            lappend line [internal "nc $instance $pin"]
            continue
        }
        if {$pindir($type,$pin) eq "output"} {
            if {[info exists drivers($bit)]} {
                fail "net $bit has two drivers ($drivers($bit) and $instance)"
            }
            set drivers($bit) $instance
        } else {
            set readers($bit) $instance
        }
        lappend line [internal $bit]
    }
    lappend line $type
    lappend lines $line
}

foreach bit [array names readers] {
    if {![info exists drivers($bit)]} {
        fail "net $bit drives $readers($bit) but has no driver"
    }
}
foreach bit $modulebits {
    if {![info exists drivers($bit)] && ![info exists readers($bit)]} {
        fail "port $spicename($bit) is not connected to any cell"
    }
    if {$direction([base $bit]) eq "output" && ![info exists drivers($bit)]} {
        fail "output $spicename($bit) has no driver"
    }
}

# ----------------------------------------------------------------------------
# Write the subcircuit, columns aligned
# ----------------------------------------------------------------------------

# Every kit cell ends in VDD VSS, so the signal pins are padded to the widest
# cell and the supplies and cell names line up.
set columns 0
foreach line $lines {
    set columns [expr {max($columns, [llength $line] - 3)}]
}
set widths [lrepeat $columns 0]
foreach line $lines {
    set column 0
    foreach field [lrange $line 0 end-3] {
        lset widths $column [expr {max([lindex $widths $column], [string length $field])}]
        incr column
    }
}

set rule [string repeat = 76]
set out  [list "* $rule" "* [file tail $target]  $top in sg13g2 cells, from [file tail $source]" "* $rule" ""]

set header ".subckt $top"
foreach port $ports {
    if {[string length "$header $port"] > 100} {
        lappend out $header
        set header "+"
    }
    append header " $port"
}
lappend out $header

foreach line $lines {
    set text ""
    set fields [lrange $line 0 end-3]
    for {set column 0} {$column < $columns} {incr column} {
        append text [format "%-*s  " [lindex $widths $column] [lindex $fields $column]]
    }
    append text [join [lrange $line end-2 end] "  "]
    lappend out $text
}
lappend out ".ends $top"

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel [join $out \n]
close $channel
puts "to_spice: [llength $lines] cells written to $target"
