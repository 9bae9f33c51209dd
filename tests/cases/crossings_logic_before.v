// ----------------------------------------------------------------------------
// crossings_logic_before.v : first stages with logic or buffers before them
// ----------------------------------------------------------------------------

module logic_before (CLK_REF,
    OSC,
    RST_N,
    START,
    SYNC_A,
    SYNC_B,
    SYNC_C,
    SYNC_D);
 input CLK_REF;
 input OSC;
 input RST_N;
 input START;
 output SYNC_A;
 output SYNC_B;
 output SYNC_C;
 output SYNC_D;

 wire window_open;
 wire busy;
 wire window_low;
 wire both;
 wire window_buffered;
 wire window_delayed;
 wire window_selected;
 wire sync_a0;
 wire sync_b0;
 wire sync_c0;
 wire sync_d0;

 // reference domain
 sky130_fd_sc_hd__dfrtp_1 window_open_reg (.CLK(CLK_REF),
    .D(START),
    .RESET_B(RST_N),
    .Q(window_open));
 sky130_fd_sc_hd__dfrtp_1 busy_reg (.CLK(CLK_REF),
    .D(window_open),
    .RESET_B(RST_N),
    .Q(busy));

 // inverter before the first stage
 sky130_fd_sc_hd__inv_1 window_inverter (.A(window_open),
    .Y(window_low));
 sky130_fd_sc_hd__dfrtp_1 sync_a0_reg (.CLK(OSC),
    .D(window_low),
    .RESET_B(RST_N),
    .Q(sync_a0));
 sky130_fd_sc_hd__dfrtp_1 sync_a1_reg (.CLK(OSC),
    .D(sync_a0),
    .RESET_B(RST_N),
    .Q(SYNC_A));

 // two flops of the other domain combined
 sky130_fd_sc_hd__and2_1 window_gate (.A(window_open),
    .B(busy),
    .X(both));
 sky130_fd_sc_hd__dfrtp_1 sync_b0_reg (.CLK(OSC),
    .D(both),
    .RESET_B(RST_N),
    .Q(sync_b0));
 sky130_fd_sc_hd__dfrtp_1 sync_b1_reg (.CLK(OSC),
    .D(sync_b0),
    .RESET_B(RST_N),
    .Q(SYNC_B));

 // two buffers, which are allowed
 sky130_fd_sc_hd__buf_1 window_buffer (.A(window_open),
    .X(window_buffered));
 sky130_fd_sc_hd__clkbuf_2 window_delay (.A(window_buffered),
    .X(window_delayed));
 sky130_fd_sc_hd__dfrtp_1 sync_c0_reg (.CLK(OSC),
    .D(window_delayed),
    .RESET_B(RST_N),
    .Q(sync_c0));
 sky130_fd_sc_hd__dfrtp_1 sync_c1_reg (.CLK(OSC),
    .D(sync_c0),
    .RESET_B(RST_N),
    .Q(SYNC_C));

 // multiplexer with a primary input
 sky130_fd_sc_hd__mux2_1 window_mux (.A0(window_open),
    .A1(START),
    .S(START),
    .X(window_selected));
 sky130_fd_sc_hd__dfrtp_1 sync_d0_reg (.CLK(OSC),
    .D(window_selected),
    .RESET_B(RST_N),
    .Q(sync_d0));
 sky130_fd_sc_hd__dfrtp_1 sync_d1_reg (.CLK(OSC),
    .D(sync_d0),
    .RESET_B(RST_N),
    .Q(SYNC_D));
endmodule
