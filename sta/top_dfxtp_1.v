// One sky130_fd_sc_hd__dfxtp_1 between ports, for table look-up checks in OpenSTA.
module top (clk, d, q);
  input clk, d;
  output q;
  sky130_fd_sc_hd__dfxtp_1 flop (.CLK(clk), .D(d), .Q(q));
endmodule
