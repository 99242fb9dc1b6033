// case of python -m keffaudit nets --cases, alone:
// python -m keffaudit nets --kind fanout --fanout 3 --seed 20007 --driver sky130_fd_sc_hd__dfrtp_4
// driver sky130_fd_sc_hd__dfrtp_4, receivers sky130_fd_sc_hd__sdfxtp_2 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dfxtp_1
module fanout3_s20007 (u0_CLK, u0_D, u0_RESET_B, u1_CLK, u1_Q, u1_SCD, u1_SCE, u2_GATE, u2_Q, u3_CLK, u3_Q);
  input u0_CLK;
  input u0_D;
  input u0_RESET_B;
  input u1_CLK;
  output u1_Q;
  input u1_SCD;
  input u1_SCE;
  input u2_GATE;
  output u2_Q;
  input u3_CLK;
  output u3_Q;
  wire fanout3_s20007;
  sky130_fd_sc_hd__dfrtp_4 u0 (.CLK(u0_CLK), .D(u0_D), .Q(fanout3_s20007), .RESET_B(u0_RESET_B));
  sky130_fd_sc_hd__sdfxtp_2 u1 (.CLK(u1_CLK), .D(fanout3_s20007), .Q(u1_Q), .SCD(u1_SCD), .SCE(u1_SCE));
  sky130_fd_sc_hd__dlxtp_1 u2 (.D(fanout3_s20007), .GATE(u2_GATE), .Q(u2_Q));
  sky130_fd_sc_hd__dfxtp_1 u3 (.CLK(u3_CLK), .D(fanout3_s20007), .Q(u3_Q));
endmodule
