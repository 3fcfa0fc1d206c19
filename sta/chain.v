module chain (in, b, a2, b1, b2, out);
  input in, b, a2, b1, b2;
  output out;
  wire n1, n2, n3;
  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  NAND2xp5_ASAP7_75t_R u2 (.A(n1), .B(b), .Y(n2));
  OAI22xp5_ASAP7_75t_R u3 (.A1(n2), .A2(a2), .B1(b1), .B2(b2), .Y(n3));
  BUFx8_ASAP7_75t_R u4 (.A(n3), .Y(out));
endmodule
