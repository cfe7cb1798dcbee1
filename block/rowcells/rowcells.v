// six chains of ten INV_X2, port a<k> to port y<k>; y0 and y5 go through
// two TGPL_X1 each and y2 through two CP3L_X1 on the clock ck to q0, q5 and
// q2; a PGEN_X2 on ck drives an INV_X2 from each of its pulses
module rowcells (a0, a1, a2, a3, a4, a5, ck, y0, y1, y2, y3, y4, y5, q0, q2, q5, pr, pf);
  input a0, a1, a2, a3, a4, a5, ck;
  output y0, y1, y2, y3, y4, y5, q0, q2, q5, pr, pf;
  wire r0, r2, r5, cpr, cpfn;

  wire c0_1, c0_2, c0_3, c0_4, c0_5, c0_6, c0_7, c0_8, c0_9;
  wire c1_1, c1_2, c1_3, c1_4, c1_5, c1_6, c1_7, c1_8, c1_9;
  wire c2_1, c2_2, c2_3, c2_4, c2_5, c2_6, c2_7, c2_8, c2_9;
  wire c3_1, c3_2, c3_3, c3_4, c3_5, c3_6, c3_7, c3_8, c3_9;
  wire c4_1, c4_2, c4_3, c4_4, c4_5, c4_6, c4_7, c4_8, c4_9;
  wire c5_1, c5_2, c5_3, c5_4, c5_5, c5_6, c5_7, c5_8, c5_9;

  INV_X2 u0_0 (.A(a0), .Y(c0_1));
  INV_X2 u0_1 (.A(c0_1), .Y(c0_2));
  INV_X2 u0_2 (.A(c0_2), .Y(c0_3));
  INV_X2 u0_3 (.A(c0_3), .Y(c0_4));
  INV_X2 u0_4 (.A(c0_4), .Y(c0_5));
  INV_X2 u0_5 (.A(c0_5), .Y(c0_6));
  INV_X2 u0_6 (.A(c0_6), .Y(c0_7));
  INV_X2 u0_7 (.A(c0_7), .Y(c0_8));
  INV_X2 u0_8 (.A(c0_8), .Y(c0_9));
  INV_X2 u0_9 (.A(c0_9), .Y(y0));

  INV_X2 u1_0 (.A(a1), .Y(c1_1));
  INV_X2 u1_1 (.A(c1_1), .Y(c1_2));
  INV_X2 u1_2 (.A(c1_2), .Y(c1_3));
  INV_X2 u1_3 (.A(c1_3), .Y(c1_4));
  INV_X2 u1_4 (.A(c1_4), .Y(c1_5));
  INV_X2 u1_5 (.A(c1_5), .Y(c1_6));
  INV_X2 u1_6 (.A(c1_6), .Y(c1_7));
  INV_X2 u1_7 (.A(c1_7), .Y(c1_8));
  INV_X2 u1_8 (.A(c1_8), .Y(c1_9));
  INV_X2 u1_9 (.A(c1_9), .Y(y1));

  INV_X2 u2_0 (.A(a2), .Y(c2_1));
  INV_X2 u2_1 (.A(c2_1), .Y(c2_2));
  INV_X2 u2_2 (.A(c2_2), .Y(c2_3));
  INV_X2 u2_3 (.A(c2_3), .Y(c2_4));
  INV_X2 u2_4 (.A(c2_4), .Y(c2_5));
  INV_X2 u2_5 (.A(c2_5), .Y(c2_6));
  INV_X2 u2_6 (.A(c2_6), .Y(c2_7));
  INV_X2 u2_7 (.A(c2_7), .Y(c2_8));
  INV_X2 u2_8 (.A(c2_8), .Y(c2_9));
  INV_X2 u2_9 (.A(c2_9), .Y(y2));

  INV_X2 u3_0 (.A(a3), .Y(c3_1));
  INV_X2 u3_1 (.A(c3_1), .Y(c3_2));
  INV_X2 u3_2 (.A(c3_2), .Y(c3_3));
  INV_X2 u3_3 (.A(c3_3), .Y(c3_4));
  INV_X2 u3_4 (.A(c3_4), .Y(c3_5));
  INV_X2 u3_5 (.A(c3_5), .Y(c3_6));
  INV_X2 u3_6 (.A(c3_6), .Y(c3_7));
  INV_X2 u3_7 (.A(c3_7), .Y(c3_8));
  INV_X2 u3_8 (.A(c3_8), .Y(c3_9));
  INV_X2 u3_9 (.A(c3_9), .Y(y3));

  INV_X2 u4_0 (.A(a4), .Y(c4_1));
  INV_X2 u4_1 (.A(c4_1), .Y(c4_2));
  INV_X2 u4_2 (.A(c4_2), .Y(c4_3));
  INV_X2 u4_3 (.A(c4_3), .Y(c4_4));
  INV_X2 u4_4 (.A(c4_4), .Y(c4_5));
  INV_X2 u4_5 (.A(c4_5), .Y(c4_6));
  INV_X2 u4_6 (.A(c4_6), .Y(c4_7));
  INV_X2 u4_7 (.A(c4_7), .Y(c4_8));
  INV_X2 u4_8 (.A(c4_8), .Y(c4_9));
  INV_X2 u4_9 (.A(c4_9), .Y(y4));

  INV_X2 u5_0 (.A(a5), .Y(c5_1));
  INV_X2 u5_1 (.A(c5_1), .Y(c5_2));
  INV_X2 u5_2 (.A(c5_2), .Y(c5_3));
  INV_X2 u5_3 (.A(c5_3), .Y(c5_4));
  INV_X2 u5_4 (.A(c5_4), .Y(c5_5));
  INV_X2 u5_5 (.A(c5_5), .Y(c5_6));
  INV_X2 u5_6 (.A(c5_6), .Y(c5_7));
  INV_X2 u5_7 (.A(c5_7), .Y(c5_8));
  INV_X2 u5_8 (.A(c5_8), .Y(c5_9));
  INV_X2 u5_9 (.A(c5_9), .Y(y5));

  TGPL_X1 l0_0 (.D(y0), .CK(ck), .Q(r0));
  TGPL_X1 l0_1 (.D(r0), .CK(ck), .Q(q0));
  TGPL_X1 l5_0 (.D(y5), .CK(ck), .Q(r5));
  TGPL_X1 l5_1 (.D(r5), .CK(ck), .Q(q5));
  CP3L_X1 p2_0 (.D(y2), .CK(ck), .Q(r2));
  CP3L_X1 p2_1 (.D(r2), .CK(ck), .Q(q2));

  PGEN_X2 g0 (.CK(ck), .CPR(cpr), .CPFN(cpfn));
  INV_X2 v0 (.A(cpr), .Y(pr));
  INV_X2 v1 (.A(cpfn), .Y(pf));

endmodule
