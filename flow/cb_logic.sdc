# ============================================================================
# cb_logic.sdc  timing constraints of the macro's sequencer
# ============================================================================

current_design cb_logic

# ----------------------------------------------------------------------------
# Clock and derate
# ----------------------------------------------------------------------------

create_clock -name CLK -period 10.0 -waveform {0.0 5.0} [get_ports CLK]
set period [get_property [get_clocks CLK] period]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

# CLK comes from the macro's buf_1 clock buffer on VDD, which drives the
# sequencer alone. The host's drivers of CE, WE and SLEEP are unknown, so a
# buf_1 stands in for them and for the dummy wordline driver.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {CE WE SLEEP DWL}]

# Loads in pF: the input of each line driver or block plus a few fF of wire.
# BOOST drives 8.5 um of gate in the rail generator, LOAD the selects of the
# 16 data multiplexers of cb_inreg, and READY the host (20 fF, as a DOUT pin).
set_load 0.006 [get_ports {PRE SLP WEN}]
set_load 0.005 [get_ports {PRE_b PEN_b CLEAR}]
set_load 0.010 [get_ports WLE]
set_load 0.003 [get_ports SAE_EN]
set_load 0.015 [get_ports BOOST]
set_load 0.020 [get_ports READY]
set_load 0.090 [get_ports LOAD]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The host launches CE and WE at a rising edge and gets half the period. Every
# input holds 0.3 ns after the edge, the hold time of the macro's pins.
set_input_delay -clock CLK -max 5.0 [get_ports {CE WE}]
set_input_delay -clock CLK -min 0.3 [get_ports {CE WE SLEEP}]

# SLEEP is also sampled at the falling edge and releases the asynchronous
# clear, so it gets a quarter period.
set_input_delay -clock CLK -max 2.5 [get_ports SLEEP]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# Each control line moves at the edge that starts its phase and must settle
# within 2 ns, so the other 3 ns of the phase remain for the wordline pulse
# and sensing, or for precharge. Output delays on both edges give that bound
# from either edge. No output may change before the edge that moves it, so
# every minimum output delay is 0.
set settle     2.0
set lines      [get_ports {PRE PRE_b PEN_b WLE SAE_EN WEN BOOST SLP READY CLEAR}]
set line_delay [expr {$period / 2 - $settle}]
set_output_delay -clock CLK -max $line_delay $lines
set_output_delay -clock CLK -max $line_delay -clock_fall -add_delay $lines
set_output_delay -clock CLK -min 0.0 $lines
set_output_delay -clock CLK -min 0.0 -clock_fall -add_delay $lines

# LOAD selects cb_inreg's data multiplexers ahead of its flops. Select to
# setup takes 0.41 ns at the slow corner (OpenSTA on the Yosys netlist of
# cb_inreg with the slow Liberty and ideal edges).
set_output_delay -clock CLK -max 0.5 [get_ports LOAD]
set_output_delay -clock CLK -min 0.0 [get_ports LOAD]

# ----------------------------------------------------------------------------
# Dummy wordline
# ----------------------------------------------------------------------------

# DWL returns from the decoder and turns precharge on without a clock, so it
# has no input delay. Its fall must reach PRE and PRE_b within 1 ns, a fifth
# of the low phase. OpenSTA subtracts an output port's delay from a max delay,
# so that delay is added to the bound. DWL is not clocked and has no hold check.
set_max_delay [expr {$line_delay + 1.0}] -from [get_ports DWL] -to [get_ports {PRE PRE_b}]
set_false_path -hold -from [get_ports DWL]
