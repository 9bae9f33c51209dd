// ----------------------------------------------------------------------------
// sunchill_ctrl_cosim.v : vector ports of sunchill_ctrl for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sunchill_ctrl_cosim (
    input  [7:0]  in_bits,
    output [18:0] out_bits
);

    sunchill_ctrl ctrl (
        .CLK_REF  (in_bits[7]),
        .RST_N    (in_bits[6]),
        .START    (in_bits[5]),
        .WINDOW   (in_bits[4:1]),
        .OSC      (in_bits[0]),
        .COUNT    (out_bits[15:0]),
        .DONE     (out_bits[16]),
        .OVERFLOW (out_bits[17]),
        .NOOSC    (out_bits[18])
    );

endmodule
