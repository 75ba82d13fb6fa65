// ============================================================================
// cb_logic.sv  always-on control logic of the macro
// ============================================================================

module cb_logic (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic        SLEEP,
    input  logic [3:0]  A,
    input  logic [15:0] DIN,
    output logic [3:0]  Aq,
    output logic [15:0] DINq,
    output logic        PRE,
    output logic        PRE_b,
    output logic        PEN_b,
    output logic        WLE,
    output logic        SAE_EN,
    output logic        WEN,
    output logic        BOOST,
    output logic        SLP,
    output logic        READY,
    input  logic        DWL
);

    logic clear;
    logic write_accept;

    cb_sequencer sequencer (
        .clk             (CLK),
        .chip_enable     (CE),
        .write_enable    (WE),
        .sleep           (SLEEP),
        .dummy_wordline  (DWL),
        .clear           (clear),
        .precharge       (PRE),
        .precharge_b     (PRE_b),
        .pair_enable_b   (PEN_b),
        .wordline_enable (WLE),
        .sense_enable    (SAE_EN),
        .write_drive     (WEN),
        .boost           (BOOST),
        .sleep_state     (SLP),
        .ready           (READY),
        .write_accept    (write_accept)
    );

    cb_inreg inreg (
        .clk       (CLK),
        .clear     (clear),
        .load_data (write_accept),
        .address   (A),
        .data      (DIN),
        .address_q (Aq),
        .data_q    (DINq)
    );

endmodule
