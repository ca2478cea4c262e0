module par_met1_s2_l400_a1 (clk, tie_drv_V_D, tie_drv_V_RESET_B, tie_rcv_V_SCD, tie_rcv_V_SCE, tie_drv_A1_D, tie_drv_A1_SCD, tie_drv_A1_SCE, tie_rcv_A1_SCE);
  input clk;
  input tie_drv_V_D;
  input tie_drv_V_RESET_B;
  input tie_rcv_V_SCD;
  input tie_rcv_V_SCE;
  input tie_drv_A1_D;
  input tie_drv_A1_SCD;
  input tie_drv_A1_SCE;
  input tie_rcv_A1_SCE;
  wire V;
  wire A1;

  sky130_fd_sc_hd__dfrtp_4 drv_V (
    .CLK(clk),
    .D(tie_drv_V_D),
    .Q(V),
    .RESET_B(tie_drv_V_RESET_B)
  );
  sky130_fd_sc_hd__sdfxbp_1 rcv_V (
    .CLK(clk),
    .D(V),
    .Q(),
    .Q_N(),
    .SCD(tie_rcv_V_SCD),
    .SCE(tie_rcv_V_SCE)
  );
  sky130_fd_sc_hd__sdfxbp_1 drv_A1 (
    .CLK(clk),
    .D(tie_drv_A1_D),
    .Q(A1),
    .Q_N(),
    .SCD(tie_drv_A1_SCD),
    .SCE(tie_drv_A1_SCE)
  );
  sky130_fd_sc_hd__sdlclkp_4 rcv_A1 (
    .CLK(clk),
    .GATE(A1),
    .GCLK(),
    .SCE(tie_rcv_A1_SCE)
  );
endmodule
