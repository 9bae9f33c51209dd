// ----------------------------------------------------------------------------
// sunchill_range_tb.sv : logic bench at either end of the counter range
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sunchill_range_tb #(
    parameter real I0_REF = 4.1784e-9
);

    sunchill_harness #(.I0_REF (I0_REF), .TIME_LIMIT_NS (1.0e9)) harness ();

    initial begin
        harness.release_reset();

        for (int window = 0; window < 10; window++)
            harness.convert($sformatf("window %0d", window), 27.0, window);

        harness.convert_late("oscillator 1.0 ms late", 27.0, 4, 1.0e6);
        harness.restart("restart after 10 cycles", 27.0, 4, 10);
        harness.restart("restart after 30 cycles", 27.0, 4, 30);
        harness.restart("restart after 60 cycles", 27.0, 4, 60);

        harness.finish();
    end

endmodule
