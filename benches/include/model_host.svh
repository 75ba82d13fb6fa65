// ============================================================================
// model_host.svh  the model's pins and host reference in a testbench
// ============================================================================

// The host's 5 uA reference is off in sleep, as in the macro benches.
logic        clk   = 1'b0;
logic        ce    = 1'b0;
logic        we    = 1'b0;
logic        sleep = 1'b1;
logic [3:0]  a     = '0;
logic [15:0] din   = '0;
real         ibias = 0.0;
wire  [15:0] dout;
wire         ready;
real         i_vdd;

cbsram16x16 macro (
    .CLK   (clk),
    .CE    (ce),
    .WE    (we),
    .SLEEP (sleep),
    .A     (a),
    .DIN   (din),
    .IBIAS (ibias),
    .DOUT  (dout),
    .READY (ready),
    .I_VDD (i_vdd)
);

always @(sleep) ibias = (sleep === 1'b0) ? 5.0e-6 : 0.0;
