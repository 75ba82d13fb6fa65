// ============================================================================
// logic_tb.sv  random accesses and sleep phases around the model
// ============================================================================

`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD   = 10.0;
    localparam real HALF     = PERIOD / 2.0;
    localparam real SAMPLE   = 0.2;
    localparam int  SEED     = 1;
    localparam int  SHOWN    = 20;

    // ------------------------------------------------------------------------
    // Macro and host reference
    // ------------------------------------------------------------------------

    `include "model_host.svh"

    always @(posedge clk) clk <= #(HALF) 1'b0;

    // ------------------------------------------------------------------------
    // Failures
    // ------------------------------------------------------------------------

    int failures = 0;

    task fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("logic_tb: %s at %.3f ns", what, $realtime);
    endtask

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------

    logic [15:0] stored [16];
    logic [15:0] expected_dout;
    logic        expect_read  = 1'b0;
    logic        expect_write = 1'b0;
    int          cycles = 0, reads = 0, writes = 0, refused = 0, entries = 0;

    // The sequencer's outputs are compared below at every change, READY and
    // the access enables included, so only DOUT is sampled here.
    always @(posedge clk) begin
        #(PERIOD - SAMPLE);
        if (dout !== expected_dout)
            fail($sformatf("DOUT %h, expected %h", dout, expected_dout));
    end

    // ------------------------------------------------------------------------
    // Sequencer reference
    // ------------------------------------------------------------------------

    // SLEEP high with CLK low puts the macro to sleep at once and ends the
    // boost; otherwise the falling edge samples SLEEP. A release sampled
    // there boosts the low phase up to the next rising edge.
    logic asleep   = 1'b1;
    logic boosting = 1'b0;
    logic reading  = 1'b0;
    logic writing  = 1'b0;

    always @(posedge clk) begin
        reading  = !asleep && ce === 1'b1 && we === 1'b0;
        writing  = !asleep && ce === 1'b1 && we === 1'b1;
        boosting = 1'b0;
    end

    always @(negedge clk) begin
        reading  = 1'b0;
        writing  = 1'b0;
        boosting = asleep && sleep === 1'b0;
        asleep   = sleep;
    end

    always @(sleep, clk)
        if (sleep === 1'b1 && clk === 1'b0) begin
            asleep   = 1'b1;
            boosting = 1'b0;
            reading  = 1'b0;
            writing  = 1'b0;
        end

    // Precharge waits for the dummy wordline of the model to fall.
    logic accessing, precharging;

    assign accessing   = reading | writing;
    assign precharging = !asleep && !accessing && macro.dwl === 1'b0;

    // ------------------------------------------------------------------------
    // Sequencer outputs against the reference
    // ------------------------------------------------------------------------

    localparam int OUTPUTS = 9;

    string output_names [OUTPUTS] = '{"PRE", "PRE_b", "PEN_b", "WLE", "SAE_EN", "WEN",
                                      "BOOST", "SLP", "READY"};

    wire [0:OUTPUTS-1] observed  = {macro.control.PRE,   macro.control.PRE_b,  macro.control.PEN_b,
                                    macro.control.WLE,   macro.control.SAE_EN, macro.control.WEN,
                                    macro.control.BOOST, macro.control.SLP,    macro.control.READY};
    wire [0:OUTPUTS-1] reference = {precharging,         !precharging,         !accessing,
                                    accessing,           reading,              writing,
                                    boosting,            asleep,               !asleep};

    // The RTL has no delays, so an output and its reference may pass through
    // different values within one time step. The strobe comes 0.4 ps after
    // any change of either. The model, the RTL and the stimulus move only on
    // the 1 ps grid, so it always finds both sides settled, and a failure
    // line still shows the picosecond of the change.
    wire strobe;

    logic_tb_strobe #(.WIDTH(2 * OUTPUTS)) settle (.watched({observed, reference}), .strobe(strobe));

    // A difference counts once, when it begins, however long it lasts.
    logic [0:OUTPUTS-1] differing = '0;

    always @(strobe)
        for (int i = 0; i < OUTPUTS; i++) begin
            if (observed[i] !== reference[i] && !differing[i])
                fail($sformatf("%s %b, expected %b", output_names[i], observed[i], reference[i]));
            differing[i] = observed[i] !== reference[i];
        end

    // ------------------------------------------------------------------------
    // SLEEP changes, one waiting at a time
    // ------------------------------------------------------------------------

    real  sleep_change_time;
    logic sleep_change_level;
    logic sleep_change_waiting = 1'b0;
    event sleep_change;

    task sleep_at(input logic level, input real at);
        if (sleep_change_waiting)
            $fatal(1, "logic_tb: a SLEEP change is requested while another waits");
        if (at < $realtime)
            $fatal(1, "logic_tb: a SLEEP change at %.3f ns is already past", at);
        sleep_change_time    = at;
        sleep_change_level   = level;
        sleep_change_waiting = 1'b1;
        -> sleep_change;
    endtask

    always @(sleep_change) begin
        #(sleep_change_time - $realtime);
        sleep                = sleep_change_level;
        sleep_change_waiting = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Cycles
    // ------------------------------------------------------------------------

    int   seed = SEED;
    real  edge_time = 0.0, next_edge = 0.0;
    real  earliest, latest;

    function automatic int below(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // Inputs move anywhere between the hold and setup limits of the model,
    // on a 10 ps grid.
    function automatic real input_offset();
        int steps;
        steps = int'((latest - earliest) * 100.0);
        return earliest + 0.01 * below(steps + 1);
    endfunction

    localparam int IDLE  = 0;
    localparam int READ  = 1;
    localparam int WRITE = 2;

    task cycle(input int operation, input logic [3:0] row, input logic [15:0] word);
        logic accepted;
        real  inputs;
        inputs = next_edge - PERIOD + input_offset();
        if (inputs < $realtime) inputs = $realtime;
        #(inputs - $realtime);
        ce = operation != IDLE;
        we = (operation == WRITE) ? 1'b1 : (operation == IDLE ? below(2) : 1'b0);
        a  = row;
        din = word;

        // The scoreboard follows the reference READY, so a request that the
        // sequencer takes or drops wrongly shows up in the data as well.
        #(next_edge - $realtime);
        accepted     = !asleep && ce === 1'b1;
        expect_read  = accepted && we === 1'b0;
        expect_write = accepted && we === 1'b1;
        if (expect_read) begin
            expected_dout = stored[row];
            reads++;
        end
        if (expect_write) begin
            stored[row] = word;
            writes++;
        end
        if (ce === 1'b1 && !accepted) refused++;

        clk       = 1'b1;
        edge_time = next_edge;
        next_edge = next_edge + PERIOD;
        cycles++;
    endtask

    task random_cycle();
        int draw;
        draw = below(10);
        cycle(draw < 4 ? READ : (draw < 7 ? WRITE : IDLE), below(16), below(65536));
    endtask

    task pause(input real ns);
        next_edge = next_edge + ns;
    endtask

    // ------------------------------------------------------------------------
    // Sleep episodes
    // ------------------------------------------------------------------------

    localparam int AFTER_RISE   = 0;
    localparam int AFTER_FALL   = 1;
    localparam int HIGH_PHASE   = 2;
    localparam int LOW_PHASE    = 3;
    localparam int CLOCK_PAUSED = 4;

    // SLEEP rises the given offset after the edge of an accepted access. The
    // clock then runs or stops for a while, and SLEEP falls at the phase
    // given.
    task episode(input real offset, input int release_phase, input logic stopped);
        real released;

        cycle(below(2) ? READ : WRITE, below(16), below(65536));
        if (!(expect_read || expect_write))
            $fatal(1, "logic_tb: the access before a sleep entry was not accepted");
        sleep_at(1'b1, edge_time + offset);
        entries++;

        // A release while the clock is stopped falls halfway through the pause.
        if (stopped) begin
            pause(20.0 + below(281));
            if (release_phase == CLOCK_PAUSED) begin
                wait (!sleep_change_waiting);
                sleep_at(1'b0, next_edge - (next_edge - edge_time - PERIOD) / 2.0);
            end
        end
        for (int count = 1 + below(4); count > 0; count--)
            random_cycle();

        case (release_phase)
            AFTER_RISE: released = edge_time + earliest;
            AFTER_FALL: released = edge_time + HALF + 0.2;
            HIGH_PHASE: released = edge_time + HALF / 2.0;
            LOW_PHASE:  released = edge_time + HALF + HALF / 2.0;
            default:    released = -1.0;
        endcase
        if (released >= 0.0) begin
            wait (!sleep_change_waiting);
            sleep_at(1'b0, released);
        end
    endtask

    // ------------------------------------------------------------------------
    // Program
    // ------------------------------------------------------------------------

    real entry_offsets [10];

    initial begin
        wait (macro.loaded);
        earliest = macro.t_hold + 0.01;
        latest   = PERIOD - macro.t_setup - 0.01;

        // SLEEP rises at the hold limit after the access, inside the high
        // phase, around the falling edge and while the wordline closes, in
        // the low phase and at the setup limit of the next edge.
        entry_offsets = '{macro.t_hold, 1.0, 2.5, HALF - 0.2, HALF + 0.05, HALF + 0.3,
                          HALF + 0.6, HALF + 1.0, HALF + 2.5, PERIOD - macro.t_setup - 0.01};

        for (int row = 0; row < 16; row++) begin
            stored[row] = below(65536);
            macro.load_word(row, stored[row]);
        end
        expected_dout = below(65536);
        macro.load_dout(expected_dout);

        // Power-up as in the macro benches
        next_edge = 5.0;
        sleep_at(1'b0, 4.0);

        for (int round = 0; round < 2; round++)
            foreach (entry_offsets[entry])
                for (int phase = AFTER_RISE; phase <= CLOCK_PAUSED; phase++)
                    for (int stopped = 0; stopped < 2; stopped++) begin
                        if (phase == CLOCK_PAUSED && !stopped) continue;
                        if (phase == HIGH_PHASE && stopped) continue;
                        if (phase == LOW_PHASE && stopped) continue;
                        for (int count = 10 + below(41); count > 0; count--)
                            random_cycle();
                        episode(entry_offsets[entry], phase, stopped);
                    end

        // Every word read back at the end
        for (int count = 0; count < 4; count++)
            random_cycle();
        for (int row = 0; row < 16; row++)
            cycle(READ, row, below(65536));
        cycle(IDLE, 4'd0, 16'd0);
        #(next_edge - $realtime);

        $display("logic_tb: %0d cycles, %0d reads, %0d writes, %0d requests refused, %0d sleep entries, %0d model rule lines",
                 cycles, reads, writes, refused, entries, macro.rule_count);
        if (reads == 0 || writes == 0 || refused == 0 || entries == 0)
            $fatal(1, "logic_tb: the program exercised too little to judge");
        $display("failures = %0d", failures + macro.rule_count);
        $finish;
    end

endmodule

// ============================================================================
// Strobe between the picoseconds of a change
// ============================================================================

`timescale 1ns/100fs

module logic_tb_strobe #(
    parameter int WIDTH = 1
) (
    input  logic [WIDTH-1:0] watched,
    output logic             strobe = 1'b0
);

    // Changes within one time step all send the same level, so they give a
    // single strobe.
    always @(watched) strobe <= #(0.0004) ~strobe;

endmodule
