// ----------------------------------------------------------------------------
// crossings_no_flop.v : logic with no flop
// ----------------------------------------------------------------------------

module no_flop (CLK_REF,
    OSC,
    START,
    START_N);
 input CLK_REF;
 input OSC;
 input START;
 output START_N;

 sky130_fd_sc_hd__inv_1 start_inverter (.A(START),
    .Y(START_N));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
endmodule
