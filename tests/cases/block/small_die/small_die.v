// twelve INV_X2, more than one row of 40 sites holds
module small_die (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11;

  INV_X2 u0 (.A(a), .Y(n1));
  INV_X2 u1 (.A(n1), .Y(n2));
  INV_X2 u2 (.A(n2), .Y(n3));
  INV_X2 u3 (.A(n3), .Y(n4));
  INV_X2 u4 (.A(n4), .Y(n5));
  INV_X2 u5 (.A(n5), .Y(n6));
  INV_X2 u6 (.A(n6), .Y(n7));
  INV_X2 u7 (.A(n7), .Y(n8));
  INV_X2 u8 (.A(n8), .Y(n9));
  INV_X2 u9 (.A(n9), .Y(n10));
  INV_X2 u10 (.A(n10), .Y(n11));
  INV_X2 u11 (.A(n11), .Y(y));
endmodule
