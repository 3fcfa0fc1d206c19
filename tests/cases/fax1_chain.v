// four FAx1 chained through their inverted carries (each CON into the next CI), so the carry changes polarity
// from stage to stage and s is not an adder's sum; s[i] is SN of stage i through an INVx1, co the last CON
module fax1_chain (a, b, ci, s, co);
  input [3:0] a, b;
  input ci;
  output [3:0] s;
  output co;
  wire [3:1] con;
  wire [3:0] sn;
  FAx1_ASAP7_75t_R u0 (.A(a[0]), .B(b[0]), .CI(ci), .CON(con[1]), .SN(sn[0]));
  FAx1_ASAP7_75t_R u1 (.A(a[1]), .B(b[1]), .CI(con[1]), .CON(con[2]), .SN(sn[1]));
  FAx1_ASAP7_75t_R u2 (.A(a[2]), .B(b[2]), .CI(con[2]), .CON(con[3]), .SN(sn[2]));
  FAx1_ASAP7_75t_R u3 (.A(a[3]), .B(b[3]), .CI(con[3]), .CON(co), .SN(sn[3]));
  INVx1_ASAP7_75t_R v0 (.A(sn[0]), .Y(s[0]));
  INVx1_ASAP7_75t_R v1 (.A(sn[1]), .Y(s[1]));
  INVx1_ASAP7_75t_R v2 (.A(sn[2]), .Y(s[2]));
  INVx1_ASAP7_75t_R v3 (.A(sn[3]), .Y(s[3]));
endmodule
