# cb_logic.sdc  stand-in for the constraints in the flow bench tests
current_design cb_logic
create_clock -name CLK -period 10.0 -waveform {0.0 5.0} [get_ports CLK]
set_input_delay  1.0 -clock CLK [get_ports CE]
set_output_delay 1.0 -clock CLK [get_ports READY]
