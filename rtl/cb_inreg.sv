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
    // Data register, loaded only for an accepted write
    // ------------------------------------------------------------------------

    // The flops run on CLK itself, like the address: a gated clock reached
    // them about 0.3 ns late at ss_cold, and DIN moving at the hold limit
    // was written into the word before it.
    always_ff @(posedge CLK or posedge CLEAR) begin
        if (CLEAR)     DINQ <= '0;
        else if (LOAD) DINQ <= DIN;
    end

endmodule
