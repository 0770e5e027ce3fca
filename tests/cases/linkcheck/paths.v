module paths (a, b, c, y);
  input a;
  input b;
  input c;
  output y;
  wire n0;
  wire n1;
  wire n2;
  sg13g2_inv_1 u0 (.A(a), .Y(n0));
  sg13g2_nand2_1 u1 (.A(n0), .B(b), .Y(n1));
  sg13g2_xor2_1 u2 (.A(n1), .B(c), .X(n2));
  sg13g2_inv_1 u3 (.A(n2), .Y(y));
endmodule
