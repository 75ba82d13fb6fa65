# ============================================================================
# clock.tcl  clock net of cb_logic left without a tree
# ============================================================================

# CLK drives three flops, the clock inverter and the sleep clear, and the
# inverter three more flops, all within the fanout of 8. The macro's buf_4
# drives the pin, so the net needs no tree, and each clock buffer would leak
# in sleep. TritonCTS is told to skip the net. It would otherwise follow the
# clock into the sleep clear and crash at the inverter whose only load is the
# CLEAR port. The clock inverter is kept whole, as a copy of it for each
# falling-edge flop adds two leaking cells.
if {[llength [get_nets -quiet CLK]] != 1} {
    error "clock.tcl: no clock net CLK"
}
set_cts_config -skip_nets CLK

set inverters {}
foreach pin [get_pins -of_objects [get_nets CLK] -filter "direction == input"] {
    set cell [get_cells -of_objects $pin]
    if {[get_property [get_lib_cells -of_objects $cell] is_inverter]} {
        lappend inverters $cell
    }
}
if {[llength $inverters] == 0} {
    error "clock.tcl: no clock inverter on CLK"
}
set_dont_touch $inverters
