// ----------------------------------------------------------------------------
// crossings_no_clock.v : flops outside the named clock domains
// ----------------------------------------------------------------------------

module no_clock (CLK_REF,
    OSC,
    RST_N,
    SEL,
    START,
    Q_RESET,
    Q_MUXED,
    Q_TIED,
    Q_LATE);
 input CLK_REF;
 input OSC;
 input RST_N;
 input SEL;
 input START;
 output Q_RESET;
 output Q_MUXED;
 output Q_TIED;
 output Q_LATE;

 wire clock_muxed;
 wire tie_high;
 wire tie_low;

 // clock from an input that is no named clock
 sky130_fd_sc_hd__dfxtp_1 reset_clocked_reg (.CLK(RST_N),
    .D(START),
    .Q(Q_RESET));

 // clock from both named clocks
 sky130_fd_sc_hd__mux2_1 clock_mux (.A0(CLK_REF),
    .A1(OSC),
    .S(SEL),
    .X(clock_muxed));
 sky130_fd_sc_hd__dfxtp_1 muxed_reg (.CLK(clock_muxed),
    .D(START),
    .Q(Q_MUXED));

 // clock tied high
 sky130_fd_sc_hd__conb_1 tie (.HI(tie_high),
    .LO(tie_low));
 sky130_fd_sc_hd__dfxtp_1 tied_reg (.CLK(tie_high),
    .D(START),
    .Q(Q_TIED));

 // a named domain, sampling a flop of no domain
 sky130_fd_sc_hd__dfxtp_1 late_reg (.CLK(CLK_REF),
    .D(Q_RESET),
    .Q(Q_LATE));
endmodule
