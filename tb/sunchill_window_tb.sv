// ----------------------------------------------------------------------------
// sunchill_window_tb.sv : logic bench, long windows to the cycle
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sunchill_window_tb;

    // A period near 2 us puts about four counts in each reference cycle and
    // keeps WINDOW = 14 below full scale, so COUNT alone gives each window's
    // length to the cycle.
    sunchill_harness #(.I0_REF (0.22e-6), .T_PULSE (0.2e-6), .TIME_LIMIT_NS (1.5e9)) harness ();

    initial begin
        harness.release_reset();

        for (int window = 9; window < 15; window++)
            harness.convert($sformatf("window %0d", window), 27.0, window);

        harness.finish();
    end

endmodule
