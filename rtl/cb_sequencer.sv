// ============================================================================
// cb_sequencer.sv  access, precharge and sleep sequencing
// ============================================================================

module cb_sequencer (
    input  logic clk,
    input  logic chip_enable,
    input  logic write_enable,
    input  logic sleep,
    input  logic dummy_wordline,
    output logic clear,
    output logic precharge,
    output logic precharge_b,
    output logic pair_enable_b,
    output logic wordline_enable,
    output logic sense_enable,
    output logic write_drive,
    output logic boost,
    output logic sleep_state,
    output logic ready,
    output logic write_accept
);

    // ------------------------------------------------------------------------
    // Asynchronous sleep clear
    // ------------------------------------------------------------------------

    // SLEEP acts at once only while CLK is low, so an access accepted at a
    // rising edge always finishes its high phase. With the clock held low at
    // power-up, SLEEP alone clears every register, whatever state it woke in.
    assign clear = sleep & ~clk;

    // ------------------------------------------------------------------------
    // Sleep state, sampled at the falling edge
    // ------------------------------------------------------------------------

    logic sleep_q;
    logic sleep_seen;

    always_ff @(negedge clk or posedge clear) begin
        if (clear) sleep_q <= 1'b1;
        else       sleep_q <= sleep;
    end

    always_ff @(posedge clk or posedge clear) begin
        if (clear) sleep_seen <= 1'b1;
        else       sleep_seen <= sleep_q;
    end

    // Boost runs through the low phase after release, up to the first edge
    // that can accept an access.
    assign boost       = sleep_seen & ~sleep_q;
    assign sleep_state = sleep_q;
    assign ready       = ~sleep_q;

    // ------------------------------------------------------------------------
    // Access windows
    // ------------------------------------------------------------------------

    // Each access flips a toggle at the rising edge, and its falling-edge copy
    // follows half a period later; the window is their difference. Reads and
    // writes keep toggles of their own, so a read after a write never sees a
    // glitch on the write enable, nor the other way round.
    logic read_rise, read_fall;
    logic write_rise, write_fall;
    logic accept;

    assign accept       = chip_enable & ready;
    assign write_accept = accept & write_enable;

    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            read_rise  <= 1'b0;
            write_rise <= 1'b0;
        end else if (accept) begin
            read_rise  <= read_rise ^ ~write_enable;
            write_rise <= write_rise ^ write_enable;
        end
    end

    always_ff @(negedge clk or posedge clear) begin
        if (clear) begin
            read_fall  <= 1'b0;
            write_fall <= 1'b0;
        end else begin
            read_fall  <= read_rise;
            write_fall <= write_rise;
        end
    end

    assign sense_enable    = read_rise ^ read_fall;
    assign write_drive     = write_rise ^ write_fall;
    assign wordline_enable = sense_enable | write_drive;

    // ------------------------------------------------------------------------
    // Bit-line conditioning
    // ------------------------------------------------------------------------

    // Precharge waits for the dummy wordline to fall, so it never overlaps a
    // closing wordline. In sleep the lines float.
    assign pair_enable_b = ~wordline_enable;
    assign precharge_b   = wordline_enable | dummy_wordline | sleep_q;
    assign precharge     = ~precharge_b;

endmodule
