// case of python -m keffaudit nets --cases, alone:
// python -m keffaudit nets --kind fanout --fanout 3 --seed 20003 --driver sky130_fd_sc_hd__dlclkp_4
// driver sky130_fd_sc_hd__dlclkp_4, receivers sky130_fd_sc_hd__sdfxtp_2 sky130_fd_sc_hd__sdfxtp_2 sky130_fd_sc_hd__dfrtp_4
module fanout3_s20003 (u0_CLK, u0_GATE, u1_CLK, u1_Q, u1_SCD, u1_SCE, u2_CLK, u2_Q, u2_SCD, u2_SCE, u3_CLK, u3_Q, u3_RESET_B);
  input u0_CLK;
  input u0_GATE;
  input u1_CLK;
  output u1_Q;
  input u1_SCD;
  input u1_SCE;
  input u2_CLK;
  output u2_Q;
  input u2_SCD;
  input u2_SCE;
  input u3_CLK;
  output u3_Q;
  input u3_RESET_B;
  wire fanout3_s20003;
  sky130_fd_sc_hd__dlclkp_4 u0 (.CLK(u0_CLK), .GATE(u0_GATE), .GCLK(fanout3_s20003));
  sky130_fd_sc_hd__sdfxtp_2 u1 (.CLK(u1_CLK), .D(fanout3_s20003), .Q(u1_Q), .SCD(u1_SCD), .SCE(u1_SCE));
  sky130_fd_sc_hd__sdfxtp_2 u2 (.CLK(u2_CLK), .D(fanout3_s20003), .Q(u2_Q), .SCD(u2_SCD), .SCE(u2_SCE));
  sky130_fd_sc_hd__dfrtp_4 u3 (.CLK(u3_CLK), .D(fanout3_s20003), .Q(u3_Q), .RESET_B(u3_RESET_B));
endmodule
