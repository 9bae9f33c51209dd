// ----------------------------------------------------------------------------
// crossings_ripple.v : ripple dividers in both domains
// ----------------------------------------------------------------------------

module ripple (CLK_REF,
    OSC,
    RST_N,
    LATE,
    SYNC,
    SLIP);
 input CLK_REF;
 input OSC;
 input RST_N;
 output LATE;
 output SYNC;
 output SLIP;

 wire [2:0] div;
 wire [2:0] div_low;
 wire div1_buffered;
 wire [1:0] osc_div;
 wire [1:0] osc_div_low;
 wire sync0;
 wire slip_next;

 // reference divider, clocked by flop outputs
 sky130_fd_sc_hd__inv_1 div0_inverter (.A(div[0]),
    .Y(div_low[0]));
 sky130_fd_sc_hd__dfrtn_1 div0_reg (.CLK_N(CLK_REF),
    .D(div_low[0]),
    .RESET_B(RST_N),
    .Q(div[0]));
 sky130_fd_sc_hd__inv_1 div1_inverter (.A(div[1]),
    .Y(div_low[1]));
 sky130_fd_sc_hd__dfrtn_1 div1_reg (.CLK_N(div[0]),
    .D(div_low[1]),
    .RESET_B(RST_N),
    .Q(div[1]));
 sky130_fd_sc_hd__clkbuf_1 div1_buffer (.A(div[1]),
    .X(div1_buffered));
 sky130_fd_sc_hd__inv_1 div2_inverter (.A(div[2]),
    .Y(div_low[2]));
 sky130_fd_sc_hd__dfrtn_1 div2_reg (.CLK_N(div1_buffered),
    .D(div_low[2]),
    .RESET_B(RST_N),
    .Q(div[2]));

 // oscillator divide-by-4
 sky130_fd_sc_hd__inv_1 osc_div0_inverter (.A(osc_div[0]),
    .Y(osc_div_low[0]));
 sky130_fd_sc_hd__dfrtp_1 osc_div0_reg (.CLK(OSC),
    .D(osc_div_low[0]),
    .RESET_B(RST_N),
    .Q(osc_div[0]));
 sky130_fd_sc_hd__inv_1 osc_div1_inverter (.A(osc_div[1]),
    .Y(osc_div_low[1]));
 sky130_fd_sc_hd__dfrtn_1 osc_div1_reg (.CLK_N(osc_div[0]),
    .D(osc_div_low[1]),
    .RESET_B(RST_N),
    .Q(osc_div[1]));

 // divider bit sampled in its own domain
 sky130_fd_sc_hd__dfrtp_1 late_reg (.CLK(CLK_REF),
    .D(div[2]),
    .RESET_B(RST_N),
    .Q(LATE));

 // divider bit synchronised to the divided oscillator
 sky130_fd_sc_hd__dfrtp_1 sync0_reg (.CLK(osc_div[1]),
    .D(div[2]),
    .RESET_B(RST_N),
    .Q(sync0));
 sky130_fd_sc_hd__dfrtp_1 sync1_reg (.CLK(osc_div[1]),
    .D(sync0),
    .RESET_B(RST_N),
    .Q(SYNC));

 // divider bit read through logic by the divided oscillator
 sky130_fd_sc_hd__and2_1 slip_gate (.A(div[1]),
    .B(SYNC),
    .X(slip_next));
 sky130_fd_sc_hd__dfrtp_1 slip_reg (.CLK(osc_div[1]),
    .D(slip_next),
    .RESET_B(RST_N),
    .Q(SLIP));
endmodule
