// ============================================================================
// cb_inreg.sv  address and data input register on VDDP
// ============================================================================

module cb_inreg (
    input  logic        CLK,
    input  logic        CLEAR,
    input  logic        LOAD,
    input  logic [3:0]  A,
    input  logic [15:0] DIN,
    output logic [3:0]  AQ,
    output logic [15:0] DINQ
);

    // Inputs are held only about the rising edge, so nothing an input does
    // later reaches an open wordline or an enabled write driver. The register
    // sits on VDDP: its state is not needed in sleep, and the first access
    // after wake-up loads it before any wordline or write driver opens.
    always_ff @(posedge CLK or posedge CLEAR) begin
        if (CLEAR) AQ <= '0;
        else       AQ <= A;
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
        if (CLEAR)     load_latched = 1'b0;
        else if (!CLK) load_latched = LOAD;
    end

    assign data_clock = CLK & load_latched;

    always_ff @(posedge data_clock or posedge CLEAR) begin
        if (CLEAR) DINQ <= '0;
        else       DINQ <= DIN;
    end

endmodule
