// ============================================================================
// reset_tb.sv  sleep clear of cb_logic from every power-up state
// ============================================================================

`timescale 1ns/1ps

// Compiled with NETLIST defined against the gate netlist, whose flops start
// unknown; otherwise against the RTL, whose six flops are deposited in each
// binary combination and once left unknown.
module reset_tb;

`ifdef NETLIST
    localparam int    STATES = 1;
    localparam string VIEW   = "netlist";
`else
    localparam int    STATES = 65;
    localparam string VIEW   = "RTL";
`endif

    // Inputs from the host are defined at power-up, so CE, WE and DWL take
    // each level.
    localparam int INPUTS  = 8;
    localparam int OUTPUTS = 11;

    string names [OUTPUTS] = '{"PRE", "PRE_b", "PEN_b", "WLE", "SAE_EN", "WEN",
                               "BOOST", "SLP", "READY", "CLEAR", "LOAD"};
    localparam logic [OUTPUTS-1:0] ASLEEP = 11'b01100001010;

    wire [OUTPUTS-1:0] settled [STATES * INPUTS];

    logic clk   = 1'b0;
    logic sleep = 1'b0;

    for (genvar state = 0; state < STATES; state++) begin : power_up
        for (genvar input_set = 0; input_set < INPUTS; input_set++) begin : host

            wire [OUTPUTS-1:0] outputs;

            assign settled[state * INPUTS + input_set] = outputs;

            cb_logic unit (
                .CLK    (clk),
                .CE     (input_set[0] ? 1'b1 : 1'b0),
                .WE     (input_set[1] ? 1'b1 : 1'b0),
                .SLEEP  (sleep),
                .DWL    (input_set[2] ? 1'b1 : 1'b0),
                .PRE    (outputs[10]),
                .PRE_b  (outputs[9]),
                .PEN_b  (outputs[8]),
                .WLE    (outputs[7]),
                .SAE_EN (outputs[6]),
                .WEN    (outputs[5]),
                .BOOST  (outputs[4]),
                .SLP    (outputs[3]),
                .READY  (outputs[2]),
                .CLEAR  (outputs[1]),
                .LOAD   (outputs[0])
            );

`ifndef NETLIST
            // Flops in the order sleep_q, sleep_seen, read_rise, read_fall,
            // write_rise, write_fall; state 64 stays unknown.
            if (state < 64) begin : deposit
                localparam logic [5:0] FLOPS = state;
                initial begin
                    unit.sequencer.sleep_q    = FLOPS[0];
                    unit.sequencer.sleep_seen = FLOPS[1];
                    unit.sequencer.read_rise  = FLOPS[2];
                    unit.sequencer.read_fall  = FLOPS[3];
                    unit.sequencer.write_rise = FLOPS[4];
                    unit.sequencer.write_fall = FLOPS[5];
                    #0.5;
                    if ({unit.sequencer.write_fall, unit.sequencer.write_rise,
                         unit.sequencer.read_fall, unit.sequencer.read_rise,
                         unit.sequencer.sleep_seen, unit.sequencer.sleep_q} !== FLOPS)
                        $fatal(1, "reset_tb: power-up state %0d did not hold until SLEEP", state);
                end
            end
`endif
        end
    end

    // ------------------------------------------------------------------------
    // SLEEP with the clock held low
    // ------------------------------------------------------------------------

    int unknowns = 0;

    task judge(input int state, input int input_set, input logic [OUTPUTS-1:0] outputs);
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            if (outputs[bit_index] !== ASLEEP[bit_index]) begin
                unknowns++;
                $display("reset_tb: %s state %0d, CE WE DWL %03b: %s is %b, not %b", VIEW, state,
                         {input_set[0], input_set[1], input_set[2]},
                         names[OUTPUTS - 1 - bit_index], outputs[bit_index], ASLEEP[bit_index]);
            end
        end
    endtask

    initial begin
        #1.0 sleep = 1'b1;
        #1.0;
        for (int state = 0; state < STATES; state++)
            for (int input_set = 0; input_set < INPUTS; input_set++)
                judge(state, input_set, settled[state * INPUTS + input_set]);
        $display("reset_tb: %s, %0d power-up states, %0d input sets", VIEW, STATES, INPUTS);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
