# ============================================================================
# params.tcl  block runs and model parameters at the corner
# ============================================================================

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc model_params::fail {message} {
    puts stderr "model: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# ngspice start-up
# ----------------------------------------------------------------------------

proc model_params::spiceinit {dir} {
    set kit $::env(PDK_ROOT)/ihp-sg13g2
    set init [open $dir/.spiceinit w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $init "osdi $kit/libs.tech/ngspice/osdi/$model.osdi"
    }
    close $init
    set ::env(SPICE_USERINIT_DIR) $dir
}

# ----------------------------------------------------------------------------
# One block run: the corner, the cells and the deck, then its figures
# ----------------------------------------------------------------------------

# Each run writes its own deck around the committed one and returns a dict of
# the figures named in WANTED; a missing or failed measure stops the bench.
# A run that may read wrong data leaves out what it could not measure, and
# the caller decides. OPTIONAL names figures that a run may leave out, such
# as a measured trip or its lower bound; a failed measure of one of them is
# no fault of the run.
proc model_params::simulate {dir name deck wanted {lenient 0} {optional {}}} {
    variable root
    set kit $::env(PDK_ROOT)/ihp-sg13g2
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
        if {[regexp -nocase {timestep too small|fatal} $line]} {
            fail "$name: $line"
        }
        if {$lenient || ![regexp -nocase {\merror\M|\mfailed\M} $line]} {
            continue
        }
        # ngspice reports a failed measure in three lines of its own
        if {!([regexp {^Error: measure\s+(\S+)\s} $line -> measure]
              || [regexp -nocase {^\s*\.meas\S*\s+tran\s+(\S+)\s.*failed!\s*$} $line -> measure]
              || [regexp {^\s*(\S+)\s*=\s*failed\s*$} $line -> measure])
            || $measure ni $optional} {
            fail "$name: $line"
        }
    }
    set figures {}
    foreach figure [concat $wanted $optional] {
        # A measure in a control block prints its figure and the deck may
        # print it again; two different values are a fault of the deck.
        set values [lsort -unique -real [lmap {line value space} \
            [regexp -all -line -inline "^\\s*$figure\\s*=\\s*(\[-+0-9.eE\]+)(\\s|$)" $log] {set value}]]
        if {[llength $values] > 1} {
            fail "$name printed $figure with different values: $values"
        }
        if {[llength $values] == 1} {
            dict set figures $figure [lindex $values 0]
        } elseif {!$lenient && $figure in $wanted} {
            fail "$name printed no $figure"
        }
    }
    return $figures
}

# Exactly one of the two names, the measured figure or its lower bound
proc model_params::either {run figures measured bound} {
    set has_measured [dict exists $figures $measured]
    set has_bound    [dict exists $figures $bound]
    if {$has_measured == $has_bound} {
        fail "$run printed [expr {$has_measured ? {both} : {neither}}] of $measured and $bound"
    }
    if {$has_measured} {
        return [list [dict get $figures $measured] measured]
    }
    return [list [dict get $figures $bound] "lower bound"]
}

# ----------------------------------------------------------------------------
# Block runs and the parameter file
# ----------------------------------------------------------------------------

# Runs every block deck at the corner that signoff set, writes DIR/model.params
# and returns the block figures as a dict of dicts.
proc model_params::write {dir} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set vdd    $::env(SIGNOFF_VDD)
    spiceinit $dir

    set control [simulate $dir control benches/model/control.sp \
        {t_clk_wle_ns t_clk_wle_fall_ns t_wle_wl_ns t_wle_wl_fall_ns t_chain_ns q_control_pc}]
    set column [simulate $dir column benches/model/column.sp \
        {t_write_ns t_split_ns t_wl_sae_ns split_sae_mv q_column_pc q_dout_pc q_rail_pc} 0 \
        {dout_a_at dout_b_at t_dout_a_ns t_dout_b_ns}]
    set pair [simulate $dir pair benches/model/pair.sp {i_line_na i_precharged_na release_ns split_end_mv} 0 \
        {trip_offset_ns trip_offset_bound_ns trip_leak_ns trip_leak_bound_ns}]
    set wake [simulate $dir wake benches/model/wake.sp {t_vddp_ns t_rail_ns rail_v}]
    set sleep [simulate $dir sleep benches/model/sleep.sp \
        {i_column_na i_latch1_na i_latch0_na i_logic_na i_header_na i_rail_na i_decoder_na slp_v}]

    # The column run's SAE-to-DOUT holds only at the split that the macro's
    # own chain leaves, so its wordline-to-SAE time must be the control
    # run's within a tenth.
    set sae_after_wl [expr {[dict get $control t_chain_ns] - [dict get $control t_wle_wl_ns]}]
    set column_after_wl [dict get $column t_wl_sae_ns]
    if {abs($column_after_wl - $sae_after_wl) > 0.1 * abs($sae_after_wl)} {
        fail [format "the column run fires SAE %.4f ns after its wordline, the control run %.4f ns" \
                  $column_after_wl $sae_after_wl]
    }

    # The two columns read opposite data with the same amplifier, so a chain
    # that fires before the lines split turns over one DOUT at most; the
    # model's own rule then misreads, and SAE to DOUT comes from the column
    # that read right.
    set dout_times [lmap name {t_dout_a_ns t_dout_b_ns} {
        expr {[dict exists $column $name] ? [dict get $column $name] : [continue]}
    }]
    set column_errors [expr {2 - [llength $dout_times]}]
    if {$column_errors == 2} {
        fail "neither column of the column run turned its DOUT over"
    }
    dict set column column_bit_errors $column_errors
    dict set column t_sae_dout_ns [tcl::mathfunc::max {*}$dout_times]
    set dout_source [format "column run, at %.0f mV of split" [dict get $column split_sae_mv]]
    if {$column_errors > 0} {
        append dout_source ", one column misread"
    }

    # The trip with the pair's offset counts; leakage alone trips later.
    lassign [either pair $pair trip_offset_ns trip_offset_bound_ns] trip trip_kind

    # Sixteen columns and output latches share one decoder, sense chain,
    # logic, header and rail generator. Setup and hold are the datasheet's,
    # since no block run characterises the input register: 1.0 ns of setup
    # covers the flop and the data multiplexer in the kit's slow Liberty, and
    # 0.3 ns of hold is where the march moves every input.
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
        t_sae_dout_ns     [dict get $column t_sae_dout_ns]      $dout_source \
        t_write_ns        [dict get $column t_write_ns]         "column run" \
        t_trip_ns         $trip                                 "pair run with a 3 sigma offset, $trip_kind" \
        t_setup_ns        $setup_ns                             "datasheet" \
        t_hold_ns         $hold_ns                              "datasheet" \
        t_vddp_ns         [dict get $wake t_vddp_ns]            "wake run" \
        i_precharged_na   [dict get $pair i_precharged_na]      "pair run, one precharged column" \
        i_sleep_na        $i_sleep                              "sleep run, sum of parts" \
        q_read_pc         $q_read                               "control and column runs"]

    set file [open $dir/model.params w]
    puts $file "# Model parameters at $corner, written by benches/model/params.tcl"
    foreach {name value source} $parameters {
        puts $file [format "%-18s %-14.6g # %s" $name $value $source]
    }
    close $file

    return [dict create control $control column $column pair $pair wake $wake sleep $sleep]
}
