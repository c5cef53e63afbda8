// Three flops on two nets for the SPEF tests: din reaches one D pin, and that flop's Q two more
module two_nets (clk, din);
  input clk, din;
  wire launch_q;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(din), .Q(launch_q));
  sky130_fd_sc_hd__dfxtp_1 near (.CLK(clk), .D(launch_q), .Q());
  sky130_fd_sc_hd__dfxtp_1 far (.CLK(clk), .D(launch_q), .Q());
endmodule
