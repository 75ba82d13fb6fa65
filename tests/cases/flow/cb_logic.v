// cb_logic.v  stand-in for the Yosys netlist in the flow bench tests
module cb_logic(CE, CLK, READY);
  input CE;
  wire CE;
  input CLK;
  wire CLK;
  output READY;
  wire READY;
  sg13g2_buf_1 ready_buffer (
    .A(CE),
    .X(READY)
  );
endmodule
