# ============================================================================
# run.tcl  model bench: block runs, parameters, model and macro read
# ============================================================================

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root    [pwd]
set dir     $::env(SIGNOFF_DIR)
set kit     $::env(PDK_ROOT)/ihp-sg13g2
set corner  $::env(SIGNOFF_CORNER)
set vdd     $::env(SIGNOFF_VDD)

# ----------------------------------------------------------------------------
# ngspice start-up
# ----------------------------------------------------------------------------

set init [open $dir/.spiceinit w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    puts $init "osdi $kit/libs.tech/ngspice/osdi/$model.osdi"
}
close $init
set ::env(SPICE_USERINIT_DIR) $dir

# ----------------------------------------------------------------------------
# One block run: the corner, the cells and the deck, then its figures
# ----------------------------------------------------------------------------

# Each run writes its own deck around the committed one and returns a dict of
# the figures named in WANTED; a missing or failed measure stops the bench.
# A run that may read wrong data leaves out what it could not measure, and
# the caller decides.
proc simulate {name deck wanted {lenient 0}} {
    global dir kit root
    set path $dir/$name.sp
    set out [open $path w]
    puts $out "* $name  block run of the model bench at the corner"
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    puts $out ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    puts $out ".include [file join $root $deck]"
    puts $out ".end"
    close $out

    if {[catch {exec ngspice -b $path -o $dir/$name.log 2>@1} message]} {
        fail "ngspice stopped on $name: $message (see $dir/$name.log)"
    }
    set handle [open $dir/$name.log]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp -nocase {timestep too small|fatal} $line]
            || (!$lenient && [regexp -nocase {\merror\M|\mfailed\M} $line])} {
            fail "$name: $line"
        }
    }
    set figures {}
    foreach figure $wanted {
        if {[regexp -line "^\\s*$figure\\s*=\\s*(\[-+0-9.eE\]+)(\\s|$)" $log -> value]} {
            dict set figures $figure $value
        } elseif {!$lenient} {
            fail "$name printed no $figure"
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

set control [simulate control benches/model/control.sp \
    {t_clk_wle_ns t_clk_wle_fall_ns t_wle_wl_ns t_wle_wl_fall_ns t_chain_ns q_control_pc}]
set column [simulate column benches/model/column.sp \
    {t_write_ns t_split_ns t_sae_dout_ns q_column_pc q_dout_pc q_rail_pc}]
set wake [simulate wake benches/model/wake.sp {t_vddp_ns t_rail_ns rail_v}]
set sleep [simulate sleep benches/model/sleep.sp \
    {i_column_na i_latch1_na i_latch0_na i_logic_na i_header_na i_rail_na i_decoder_na slp_v}]

# ----------------------------------------------------------------------------
# Parameters of the model
# ----------------------------------------------------------------------------

# Sixteen columns and output latches share one decoder, sense chain, logic,
# header and rail generator. Setup and hold are the datasheet's, since no
# block run characterises the input register: 1.0 ns of setup covers the
# flop and the data multiplexer in the kit's slow Liberty, and 0.3 ns of hold
# is where the march moves every input.
set setup_ns 1.0
set hold_ns  0.3
set i_sleep [expr {16 * [dict get $sleep i_column_na]
                   + 8 * ([dict get $sleep i_latch1_na] + [dict get $sleep i_latch0_na])
                   + [dict get $sleep i_logic_na] + [dict get $sleep i_header_na]
                   + [dict get $sleep i_rail_na] + [dict get $sleep i_decoder_na]}]
set q_read [expr {[dict get $control q_control_pc]
                  + 16 * ([dict get $column q_column_pc] + [dict get $column q_dout_pc])
                  + [dict get $column q_rail_pc]}]

set parameters [list \
    vdd_v             $vdd                                  "corner" \
    t_clk_wle_ns      [dict get $control t_clk_wle_ns]      "control run" \
    t_clk_wle_fall_ns [dict get $control t_clk_wle_fall_ns] "control run" \
    t_wle_wl_ns       [dict get $control t_wle_wl_ns]       "control run" \
    t_wle_wl_fall_ns  [dict get $control t_wle_wl_fall_ns]  "control run" \
    t_chain_ns        [dict get $control t_chain_ns]        "control run" \
    t_split_ns        [dict get $column t_split_ns]         "column run" \
    t_sae_dout_ns     [dict get $column t_sae_dout_ns]      "column run" \
    t_write_ns        [dict get $column t_write_ns]         "column run" \
    t_setup_ns        $setup_ns                             "datasheet" \
    t_hold_ns         $hold_ns                              "datasheet" \
    t_vddp_ns         [dict get $wake t_vddp_ns]            "wake run" \
    i_sleep_na        $i_sleep                              "sleep run, sum of parts" \
    q_read_pc         $q_read                               "control and column runs"]

set file [open $dir/model.params w]
puts $file "# Model parameters at $corner, written by benches/model/run.tcl"
foreach {name value source} $parameters {
    puts $file [format "%-18s %-14.6g # %s" $name $value $source]
}
close $file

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
foreach figure {model_access_ns model_bit_errors model_wake_ns model_sleep_na model_read_ua} {
    if {[regexp -line "^\\s*$figure\\s*=\\s*(\[-+0-9.eE\]+)\\s*$" $output -> value]} {
        dict set model $figure $value
    }
}
foreach figure {model_bit_errors model_sleep_na model_read_ua} {
    if {![dict exists $model $figure]} {
        fail "the model printed no $figure (see $dir/model.log)"
    }
}
if {[dict get $model model_bit_errors] == 0
    && !([dict exists $model model_access_ns] && [dict exists $model model_wake_ns])} {
    fail "the model read every bit but printed no access or wake-up time (see $dir/model.log)"
}

# ----------------------------------------------------------------------------
# Transistors: the macro's timed read at the same corner
# ----------------------------------------------------------------------------

# A read with wrong bits has no access time, and the agreement row then has
# no figure. After a model misread the macro is not run; after a macro
# misread its errors are printed instead of a time.
set figures {}
if {[dict exists $model model_access_ns]} {
    set macro [simulate macro benches/access.sp {bit_errors t_access_ns} 1]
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
foreach name {model_access_ns model_bit_errors model_wake_ns model_sleep_na model_read_ua} {
    if {[dict exists $model $name]} {
        puts [format "%s = %.6g" $name [dict get $model $name]]
    }
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
puts [format "chain_margin_ns = %.6g" $chain_margin]

# RAIL needs longer than the boost at some corners, yet the first read after
# wake-up is correct in the macro's wake bench, since the pair restores the
# high line from any start; so the model takes no rule from it.
puts [format "rail_recovery_ns = %.6g" [dict get $wake t_rail_ns]]
