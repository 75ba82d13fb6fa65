// ============================================================================
// cb_logic.sv  always-on control logic of the macro
// ============================================================================

module cb_logic (
    input  logic CLK,
    input  logic CE,
    input  logic WE,
    input  logic SLEEP,
    input  logic DWL,
    output logic PRE,
    output logic PRE_b,
    output logic PEN_b,
    output logic WLE,
    output logic SAE_EN,
    output logic WEN,
    output logic BOOST,
    output logic SLP,
    output logic READY,
    output logic CLEAR,
    output logic LOAD
);

    // The input register, cb_inreg, is placed beside this block on VDDP and
    // takes CLEAR and LOAD from it.
    cb_sequencer sequencer (
        .clk             (CLK),
        .chip_enable     (CE),
        .write_enable    (WE),
        .sleep           (SLEEP),
        .dummy_wordline  (DWL),
        .clear           (CLEAR),
        .precharge       (PRE),
        .precharge_b     (PRE_b),
        .pair_enable_b   (PEN_b),
        .wordline_enable (WLE),
        .sense_enable    (SAE_EN),
        .write_drive     (WEN),
        .boost           (BOOST),
        .sleep_state     (SLP),
        .ready           (READY),
        .write_accept    (LOAD)
    );

endmodule
