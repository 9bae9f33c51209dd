// ----------------------------------------------------------------------------
// crossings_two_loads.v : first stage feeding two flops
// ----------------------------------------------------------------------------

module two_loads (CLK_REF,
    OSC,
    RST_N,
    START,
    SYNC_A,
    SYNC_B);
 input CLK_REF;
 input OSC;
 input RST_N;
 input START;
 output SYNC_A;
 output SYNC_B;

 wire window_open;
 wire sync0;

 sky130_fd_sc_hd__dfrtp_1 window_open_reg (.CLK(CLK_REF),
    .D(START),
    .RESET_B(RST_N),
    .Q(window_open));
 sky130_fd_sc_hd__dfrtp_1 sync0_reg (.CLK(OSC),
    .D(window_open),
    .RESET_B(RST_N),
    .Q(sync0));
 sky130_fd_sc_hd__dfrtp_1 sync1a_reg (.CLK(OSC),
    .D(sync0),
    .RESET_B(RST_N),
    .Q(SYNC_A));
 sky130_fd_sc_hd__dfrtp_1 sync1b_reg (.CLK(OSC),
    .D(sync0),
    .RESET_B(RST_N),
    .Q(SYNC_B));
endmodule
