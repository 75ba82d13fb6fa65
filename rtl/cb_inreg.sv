// ============================================================================
// cb_inreg.sv  address and data input register
// ============================================================================

module cb_inreg (
    input  logic        clk,
    input  logic        clear,
    input  logic [3:0]  address,
    input  logic [15:0] data,
    output logic [3:0]  address_q,
    output logic [15:0] data_q
);

    // Inputs are held only about the rising edge, so nothing an input does
    // later reaches an open wordline or an enabled write driver.
    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            address_q <= '0;
            data_q    <= '0;
        end else begin
            address_q <= address;
            data_q    <= data;
        end
    end

endmodule
