// Three example cells in a row for the hand check: y = ((a ^ b) nand c) ^ d.
module chain (a, b, c, d, y);
  input a, b, c, d;
  output y;
  wire n1, n2;
  example_xor2 u1 (.A(a), .B(b), .X(n1));
  example_nand2 u2 (.A(n1), .B(c), .Y(n2));
  example_xor2 u3 (.A(n2), .B(d), .X(y));
endmodule
