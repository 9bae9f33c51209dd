// ----------------------------------------------------------------------------
// crossings_gate_load.v : first stages feeding a gate and a port
// ----------------------------------------------------------------------------

module gate_load (CLK_REF,
    OSC,
    RST_N,
    START,
    EARLY,
    ACK,
    ACK_EARLY);
 input CLK_REF;
 input OSC;
 input RST_N;
 input START;
 output EARLY;
 output ACK;
 output ACK_EARLY;

 wire window_open;
 wire sync0;
 wire sync0_buffered;
 wire sync0_low;
 wire sync1;
 wire counting;

 // window, whose first stage also drives an inverter
 sky130_fd_sc_hd__dfrtp_1 window_open_reg (.CLK(CLK_REF),
    .D(START),
    .RESET_B(RST_N),
    .Q(window_open));
 sky130_fd_sc_hd__dfrtp_1 sync0_reg (.CLK(OSC),
    .D(window_open),
    .RESET_B(RST_N),
    .Q(sync0));
 sky130_fd_sc_hd__buf_1 sync0_buffer (.A(sync0),
    .X(sync0_buffered));
 sky130_fd_sc_hd__dfrtp_1 sync1_reg (.CLK(OSC),
    .D(sync0_buffered),
    .RESET_B(RST_N),
    .Q(sync1));
 sky130_fd_sc_hd__inv_1 sync0_inverter (.A(sync0_buffered),
    .Y(sync0_low));
 sky130_fd_sc_hd__dfrtp_1 early_reg (.CLK(OSC),
    .D(sync0_low),
    .RESET_B(RST_N),
    .Q(EARLY));

 // acknowledge, whose first stage also drives a port
 sky130_fd_sc_hd__dfrtp_1 counting_reg (.CLK(OSC),
    .D(sync1),
    .RESET_B(RST_N),
    .Q(counting));
 sky130_fd_sc_hd__dfrtp_1 ack0_reg (.CLK(CLK_REF),
    .D(counting),
    .RESET_B(RST_N),
    .Q(ACK_EARLY));
 sky130_fd_sc_hd__dfrtp_1 ack1_reg (.CLK(CLK_REF),
    .D(ACK_EARLY),
    .RESET_B(RST_N),
    .Q(ACK));
endmodule
