// ----------------------------------------------------------------------------
// crossings_latch.v : latch, which the check does not model
// ----------------------------------------------------------------------------

module latch (CLK_REF,
    OSC,
    START,
    HELD);
 input CLK_REF;
 input OSC;
 input START;
 output HELD;

 sky130_fd_sc_hd__dlxtp_1 held_latch (.D(START),
    .GATE(CLK_REF),
    .Q(HELD));
endmodule
