# ============================================================================
# synth.tcl  synthesis of cb_logic and cb_inreg to sg13g2 cells
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# The always-on logic and the input register on VDDP are separate netlists.
set designs {
    cb_logic {rtl/cb_sequencer.sv rtl/cb_logic.sv}
    cb_inreg {rtl/cb_inreg.sv}
}

# Decap and fill cells stay out, as decap leaks in sleep; so do delay, hold
# and antenna cells, which abc would otherwise take as slow buffers.
set excluded {sg13g2_decap_* sg13g2_fill_* sg13g2_antennanp sg13g2_sighold sg13g2_dlygate*}
set dont_use {}
foreach cell $excluded {
    lappend dont_use -dont_use $cell
}

foreach {top sources} $designs {

    # ----------------------------------------------------------------------------
    # Read and elaborate
    # ----------------------------------------------------------------------------

    design -reset
    read_liberty -lib $liberty
    read_slang {*}$sources
    synth -top $top -flatten

    # ----------------------------------------------------------------------------
    # Map to the kit's cells
    # ----------------------------------------------------------------------------

    dfflibmap -liberty $liberty {*}$dont_use
    abc -liberty $liberty {*}$dont_use
    # ABC gives each flop its own copy of the sleep clear and of the inverted
    # clock; one copy of each leaks less in sleep.
    opt_merge -share_all
    opt_clean -purge

    # Constants come from tie cells, and outputs that share a net get buffers,
    # so the netlist holds no assign statement.
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    insbuf -buf sg13g2_buf_1 A X
    opt_clean -purge

    # ----------------------------------------------------------------------------
    # Check and write
    # ----------------------------------------------------------------------------

    check -assert
    stat -liberty $liberty
    write_verilog -noattr -noexpr build/logic/$top.v
}
