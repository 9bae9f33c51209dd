// ----------------------------------------------------------------------------
// crossings_count_enable.v : count enable ignores the window synchroniser
// ----------------------------------------------------------------------------

module clean (CLK_REF,
    OSC,
    RST_N,
    START,
    DONE,
    COUNT);
 input CLK_REF;
 input OSC;
 input RST_N;
 input START;
 output DONE;
 output [1:0] COUNT;

 wire window_open;
 wire window_buffered;
 wire open_next;
 wire \window_sync[0] ;
 wire window_sync_buffered;
 wire \window_sync[1] ;
 wire enable;
 wire counting;
 wire count_next;
 wire \ack_sync[0] ;
 wire \ack_sync[1] ;
 wire ack_low;
 wire done_next;

 // reference domain
 sky130_fd_sc_hd__inv_1 ack_inverter (.A(\ack_sync[1] ),
    .Y(ack_low));
 sky130_fd_sc_hd__and2_1 open_gate (.A(START),
    .B(ack_low),
    .X(open_next));
 sky130_fd_sc_hd__dfrtp_1 window_open_reg (.CLK(CLK_REF),
    .D(open_next),
    .RESET_B(RST_N),
    .Q(window_open));
 sky130_fd_sc_hd__buf_1 window_buffer (.A(window_open),
    .X(window_buffered));

 // window into the oscillator domain, buffered on both sides
 sky130_fd_sc_hd__dfrtp_1 window_sync0_reg (.CLK(OSC),
    .D(window_buffered),
    .RESET_B(RST_N),
    .Q(\window_sync[0] ));
 sky130_fd_sc_hd__diode_2 window_sync0_diode (.DIODE(\window_sync[0] ));
 sky130_fd_sc_hd__dlygate4sd3_1 window_sync0_delay (.A(\window_sync[0] ),
    .X(window_sync_buffered));
 sky130_fd_sc_hd__dfrtp_1 window_sync1_reg (.CLK(OSC),
    .D(window_sync_buffered),
    .RESET_B(RST_N),
    .Q(\window_sync[1] ));
 assign enable = window_open;

 // oscillator domain
 sky130_fd_sc_hd__dfrtp_1 counting_reg (.CLK(OSC),
    .D(\window_sync[1] ),
    .RESET_B(RST_N),
    .Q(counting));
 sky130_fd_sc_hd__xor2_1 count_adder (.A(COUNT[0]),
    .B(enable),
    .X(count_next));
 sky130_fd_sc_hd__dfrtp_1 \count_reg[0]  (.CLK(OSC),
    .D(count_next),
    .RESET_B(RST_N),
    .Q(COUNT[0]));
 sky130_fd_sc_hd__dfrtp_1 \count_reg[1]  (.CLK(OSC),
    .D(COUNT[0]),
    .RESET_B(RST_N),
    .Q(COUNT[1]));

 // acknowledge into the reference domain
 sky130_fd_sc_hd__dfrtp_1 ack_sync0_reg (.CLK(CLK_REF),
    .D(counting),
    .RESET_B(RST_N),
    .Q(\ack_sync[0] ));
 sky130_fd_sc_hd__dfrtp_1 ack_sync1_reg (.CLK(CLK_REF),
    .D(\ack_sync[0] ),
    .RESET_B(RST_N),
    .Q(\ack_sync[1] ));
 sky130_fd_sc_hd__and2_1 done_gate (.A(\ack_sync[1] ),
    .B(window_open),
    .X(done_next));
 sky130_fd_sc_hd__dfrtp_1 done_reg (.CLK(CLK_REF),
    .D(done_next),
    .RESET_B(RST_N),
    .Q(DONE));

 // physical cells
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0 ();
 sky130_fd_sc_hd__decap_3 FILLER_1 ();
endmodule
