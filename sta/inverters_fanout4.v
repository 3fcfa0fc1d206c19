module inverters_fanout4 (in, out,
    o1_1, o1_2, o1_3, o2_1, o2_2, o2_3, o3_1, o3_2, o3_3, o4_1, o4_2, o4_3,
    o5_1, o5_2, o5_3, o6_1, o6_2, o6_3, o7_1, o7_2, o7_3, o8_1);
  input in;
  output out;
  // the receivers' outputs, with no load
  output o1_1, o1_2, o1_3;
  output o2_1, o2_2, o2_3;
  output o3_1, o3_2, o3_3;
  output o4_1, o4_2, o4_3;
  output o5_1, o5_2, o5_3;
  output o6_1, o6_2, o6_3;
  output o7_1, o7_2, o7_3;
  output o8_1;
  wire n1, n2, n3, n4, n5, n6, n7;

  // chain
  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(n2));
  INVx1_ASAP7_75t_R u3 (.A(n2), .Y(n3));
  INVx1_ASAP7_75t_R u4 (.A(n3), .Y(n4));
  INVx1_ASAP7_75t_R u5 (.A(n4), .Y(n5));
  INVx1_ASAP7_75t_R u6 (.A(n5), .Y(n6));
  INVx1_ASAP7_75t_R u7 (.A(n6), .Y(n7));
  INVx1_ASAP7_75t_R u8 (.A(n7), .Y(out));

  // three more receivers on each net, one on the output
  INVx1_ASAP7_75t_R r1_1 (.A(n1), .Y(o1_1));
  INVx1_ASAP7_75t_R r1_2 (.A(n1), .Y(o1_2));
  INVx1_ASAP7_75t_R r1_3 (.A(n1), .Y(o1_3));
  INVx1_ASAP7_75t_R r2_1 (.A(n2), .Y(o2_1));
  INVx1_ASAP7_75t_R r2_2 (.A(n2), .Y(o2_2));
  INVx1_ASAP7_75t_R r2_3 (.A(n2), .Y(o2_3));
  INVx1_ASAP7_75t_R r3_1 (.A(n3), .Y(o3_1));
  INVx1_ASAP7_75t_R r3_2 (.A(n3), .Y(o3_2));
  INVx1_ASAP7_75t_R r3_3 (.A(n3), .Y(o3_3));
  INVx1_ASAP7_75t_R r4_1 (.A(n4), .Y(o4_1));
  INVx1_ASAP7_75t_R r4_2 (.A(n4), .Y(o4_2));
  INVx1_ASAP7_75t_R r4_3 (.A(n4), .Y(o4_3));
  INVx1_ASAP7_75t_R r5_1 (.A(n5), .Y(o5_1));
  INVx1_ASAP7_75t_R r5_2 (.A(n5), .Y(o5_2));
  INVx1_ASAP7_75t_R r5_3 (.A(n5), .Y(o5_3));
  INVx1_ASAP7_75t_R r6_1 (.A(n6), .Y(o6_1));
  INVx1_ASAP7_75t_R r6_2 (.A(n6), .Y(o6_2));
  INVx1_ASAP7_75t_R r6_3 (.A(n6), .Y(o6_3));
  INVx1_ASAP7_75t_R r7_1 (.A(n7), .Y(o7_1));
  INVx1_ASAP7_75t_R r7_2 (.A(n7), .Y(o7_2));
  INVx1_ASAP7_75t_R r7_3 (.A(n7), .Y(o7_3));
  INVx1_ASAP7_75t_R r8_1 (.A(out), .Y(o8_1));
endmodule
