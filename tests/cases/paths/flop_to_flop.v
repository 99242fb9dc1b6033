// two dfxtp_1 flops on one clock: the capture flop's D is an endpoint with setup and hold
module flop_to_flop (clk, d, q);
  input clk;
  input d;
  output q;
  wire launched;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launched));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(launched), .Q(q));
endmodule
