module tied (a, y, z);
  input a;
  output y, z;
  wire n1;
  NAND2xp5_ASAP7_75t_R u1 (.A(1'b1), .B(a), .Y(n1));
  NAND2xp5_ASAP7_75t_R u2 (.A(n1), .B(1'b0), .Y(y));
  INVx1_ASAP7_75t_R u3 (.A(n1), .Y(z));
endmodule
