// ============================================================================
// cb_inreg.sv  address and data input register
// ============================================================================

module cb_inreg (
    input  logic        clk,
    input  logic        clear,
    input  logic        load_data,
    input  logic [3:0]  address,
    input  logic [15:0] data,
    output logic [3:0]  address_q,
    output logic [15:0] data_q
);

    // Inputs are held only about the rising edge, so nothing an input does
    // later reaches an open wordline or an enabled write driver.
    always_ff @(posedge clk or posedge clear) begin
        if (clear) address_q <= '0;
        else       address_q <= address;
    end

    // ------------------------------------------------------------------------
    // Data register, clocked only for an accepted write
    // ------------------------------------------------------------------------

    // The enable is latched while CLK is low, so the gated clock cannot
    // glitch in the high phase. Sixteen flops clocked on every read would
    // cost about 25 uA at 100 MHz.
    logic load_latched;
    logic data_clock;

    always_latch begin
        if (clear)     load_latched = 1'b0;
        else if (!clk) load_latched = load_data;
    end

    assign data_clock = clk & load_latched;

    always_ff @(posedge data_clock or posedge clear) begin
        if (clear) data_q <= '0;
        else       data_q <= data;
    end

endmodule
