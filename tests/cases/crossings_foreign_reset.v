// ----------------------------------------------------------------------------
// crossings_foreign_reset.v : set and reset from the other domain
// ----------------------------------------------------------------------------

module foreign_reset (CLK_REF,
    OSC,
    RST_N,
    START,
    CLEARED,
    PRESET,
    DIVIDED);
 input CLK_REF;
 input OSC;
 input RST_N;
 input START;
 output CLEARED;
 output PRESET;
 output DIVIDED;

 wire window_open;
 wire clear_n;
 wire set_n;
 wire divided_low;

 sky130_fd_sc_hd__dfrtp_1 window_open_reg (.CLK(CLK_REF),
    .D(START),
    .RESET_B(RST_N),
    .Q(window_open));

 // reset of an oscillator flop through an inverter
 sky130_fd_sc_hd__inv_1 clear_inverter (.A(window_open),
    .Y(clear_n));
 sky130_fd_sc_hd__dfrtp_1 cleared_reg (.CLK(OSC),
    .D(START),
    .RESET_B(clear_n),
    .Q(CLEARED));

 // set of an oscillator flop through a buffer
 sky130_fd_sc_hd__buf_1 set_buffer (.A(window_open),
    .X(set_n));
 sky130_fd_sc_hd__dfstp_1 preset_reg (.CLK(OSC),
    .D(START),
    .SET_B(set_n),
    .Q(PRESET));

 // reset within its own domain
 sky130_fd_sc_hd__inv_1 divided_inverter (.A(DIVIDED),
    .Y(divided_low));
 sky130_fd_sc_hd__dfrtn_1 divided_reg (.CLK_N(CLK_REF),
    .D(divided_low),
    .RESET_B(window_open),
    .Q(DIVIDED));
endmodule
