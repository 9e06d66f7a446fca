// The Lab 6 capstone, A·(B + C + D·E) + F·G(H + I) (the seed paper's notation), read by hand
// into Verilog operators: the reference that omsticks.views.stdmap's parser is checked against.
module capstone (A, B, C, D, E, F, G, H, I, OUT);
  input A, B, C, D, E, F, G, H, I;
  output OUT;
  assign OUT = (A & (B | C | (D & E))) | (F & G & (H | I));
endmodule
