// case of python -m keffaudit nets --cases, alone:
// python -m keffaudit nets --kind line --fanout 1 --seed 47005 --driver sky130_fd_sc_hd__dfxtp_1
// driver sky130_fd_sc_hd__dfxtp_1, receivers sky130_fd_sc_hd__dfxtp_1
module line1_s47005 (u0_CLK, u0_D, u1_CLK, u1_Q);
  input u0_CLK;
  input u0_D;
  input u1_CLK;
  output u1_Q;
  wire line1_s47005;
  sky130_fd_sc_hd__dfxtp_1 u0 (.CLK(u0_CLK), .D(u0_D), .Q(line1_s47005));
  sky130_fd_sc_hd__dfxtp_1 u1 (.CLK(u1_CLK), .D(line1_s47005), .Q(u1_Q));
endmodule
