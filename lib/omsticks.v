// omsticks row cells: behavioural models (written by omsticks.verilog)
`timescale 1ns/1ps
module om_buf_1 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule

module om_buf_2 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule

module om_buf_4 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule

module om_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

module om_inv_2 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

module om_inv_4 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
