// NAND2_X1 is not in the library
module unknown_cell (a, b, y);
  input a, b;
  output y;
  wire n;

  INV_X2 u0 (.A(a), .Y(n));
  NAND2_X1 u1 (.A(n), .B(b), .Y(y));
endmodule
