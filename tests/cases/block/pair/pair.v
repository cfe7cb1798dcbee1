// two INV_X2 in series
module pair (a, y);
  input a;
  output y;
  wire n;

  INV_X2 u0 (.A(a), .Y(n));
  INV_X2 u1 (.A(n), .Y(y));
endmodule
