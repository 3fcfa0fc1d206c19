// u1/SN has a function and no timing group in startpoints.lib, so OpenSTA starts paths at it; the path from
// the ports through u1/CON, u2 and u3 is the worst into u4, and the one from u1/SN is not
module cell_pin_start (a, b, c, y);
  input a, b, c;
  output y;
  wire n1, n2, n3, n4;
  FAx1_ASAP7_75t_R u1 (.A(a), .B(b), .CI(c), .CON(n1), .SN(n2));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(n3));
  INVx1_ASAP7_75t_R u3 (.A(n3), .Y(n4));
  NAND2xp5_ASAP7_75t_R u4 (.A(n4), .B(n2), .Y(y));
endmodule

// the same netlist with u1/SN driving nothing and c into u4, so every path starts at a port
module port_starts (a, b, c, y);
  input a, b, c;
  output y;
  wire n1, n2, n3, n4;
  FAx1_ASAP7_75t_R u1 (.A(a), .B(b), .CI(c), .CON(n1), .SN(n2));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(n3));
  INVx1_ASAP7_75t_R u3 (.A(n3), .Y(n4));
  NAND2xp5_ASAP7_75t_R u4 (.A(n4), .B(c), .Y(y));
endmodule
