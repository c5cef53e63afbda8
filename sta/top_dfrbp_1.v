// One sg13g2_dfrbp_1 between ports, for table look-up checks in OpenSTA.
module top (clk, d, reset_b, q, q_n);
  input clk, d, reset_b;
  output q, q_n;
  sg13g2_dfrbp_1 flop (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q), .Q_N(q_n));
endmodule
