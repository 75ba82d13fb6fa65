* fake_dut.sp  ideal stand-in for the macro, for the stimulus tests
.param vdd=1.2
.subckt sg13g2_buf_1 Y A VDD VSS
r1 Y A 1
.ends
.subckt sg13g2_buf_4 Y A VDD VSS
r1 Y A 1
.ends
vbench vbench 0 {vdd}
.include STIMULUS
.include ANSWERS
.tran 50p 60n
.end
