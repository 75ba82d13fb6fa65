# ============================================================================
# run.tcl  model bench: block runs, parameters, model and macro read
# ============================================================================

source [file join [file dirname [info script]] params.tcl]

proc fail {message} {
    model_params::fail $message
}

foreach name {SIGNOFF_DIR PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set dir  $::env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Block runs and parameters
# ----------------------------------------------------------------------------

set blocks  [model_params::write $dir]
set control [dict get $blocks control]
set column  [dict get $blocks column]
set pair    [dict get $blocks pair]
set wake    [dict get $blocks wake]

# ----------------------------------------------------------------------------
# Model: timed read, wake-up and currents
# ----------------------------------------------------------------------------

set build $dir/model
file mkdir $build
set sources [list $root/model/cbsram16x16.sv $root/rtl/cb_logic.sv $root/rtl/cb_sequencer.sv \
                 $root/rtl/cb_inreg.sv $root/benches/model/read_tb.sv]
if {[catch {exec iverilog -g2012 -I $root/benches/include -o $build/read_tb.vvp {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $build/read_tb.vvp +params=$dir/model.params 2>@1} output]} {
    fail "vvp: $output"
}
set handle [open $dir/model.log w]
puts $handle $output
close $handle
# A model read of wrong bits prints no access or wake-up time.
set model {}
foreach figure {model_access_ns model_bit_errors model_wake_ns model_sleep_na model_read_ua model_trip_ratio} {
    if {[regexp -line "^\\s*$figure\\s*=\\s*(\[-+0-9.eE\]+)\\s*$" $output -> value]} {
        dict set model $figure $value
    }
}
foreach figure {model_bit_errors model_sleep_na model_read_ua model_trip_ratio} {
    if {![dict exists $model $figure]} {
        fail "the model printed no $figure (see $dir/model.log)"
    }
}
if {[dict get $model model_bit_errors] == 0
    && !([dict exists $model model_access_ns] && [dict exists $model model_wake_ns])} {
    fail "the model read every bit but printed no access or wake-up time (see $dir/model.log)"
}

# The column run misreads only where its chain fires before the split, and
# the model's own rule must then misread too; a model that reads every bit
# on a misreading column lacks the cause.
if {[dict get $column column_bit_errors] > 0 && [dict get $model model_bit_errors] == 0} {
    fail "the column run misread [dict get $column column_bit_errors] bits, yet the model read every bit"
}

# ----------------------------------------------------------------------------
# Transistors: the macro's timed read at the same corner
# ----------------------------------------------------------------------------

# A read with wrong bits has no access time, and the agreement row then has
# no figure. After a model misread the macro is not run; after a macro
# misread its errors are printed instead of a time.
set figures {}
if {[dict exists $model model_access_ns]} {
    set macro [model_params::simulate $dir macro benches/access.sp {bit_errors t_access_ns} 1]
    if {![dict exists $macro bit_errors]} {
        fail "the macro's read printed no bit_errors (see $dir/macro.log)"
    }
    if {[dict get $macro bit_errors] == 0} {
        if {![dict exists $macro t_access_ns]} {
            fail "the macro read every bit but printed no t_access_ns (see $dir/macro.log)"
        }
        set macro_ns [dict get $macro t_access_ns]
        set model_ns [dict get $model model_access_ns]
        lappend figures macro_access_ns $macro_ns \
            access_error_pct [expr {100.0 * abs($model_ns - $macro_ns) / $macro_ns}]
    } else {
        lappend figures macro_bit_errors [dict get $macro bit_errors]
    }
} else {
    puts stderr "model: the model misread [dict get $model model_bit_errors] bits, so the macro's read is not run"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Sense chain past the wordline and the split that the amplifier needs
set chain_margin [expr {[dict get $control t_chain_ns] - [dict get $control t_wle_wl_ns]
                        - [dict get $column t_split_ns]}]
foreach name {model_access_ns model_bit_errors model_wake_ns model_sleep_na model_read_ua model_trip_ratio} {
    if {[dict exists $model $name]} {
        puts [format "%s = %.6g" $name [dict get $model $name]]
    }
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
puts [format "chain_margin_ns = %.6g" $chain_margin]
puts [format "split_sae_mv = %.6g" [dict get $column split_sae_mv]]

# Pair trip with the 3 sigma offset, or the window it outlasted, the
# leakage of one precharged column and of its lines, and the column run's
# misread bits
foreach name {trip_offset_ns trip_offset_bound_ns} {
    if {[dict exists $pair $name]} {
        puts [format "%s = %.6g" $name [dict get $pair $name]]
    }
}
puts [format "line_leak_na = %.6g" [dict get $pair i_line_na]]
puts [format "column_leak_na = %.6g" [dict get $pair i_precharged_na]]
puts [format "column_bit_errors = %d" [dict get $column column_bit_errors]]

# RAIL needs longer than the boost at some corners, yet the first read after
# wake-up is correct in the macro's wake bench, since the pair restores the
# high line from any start; so the model takes no rule from it.
puts [format "rail_recovery_ns = %.6g" [dict get $wake t_rail_ns]]
