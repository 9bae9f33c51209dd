// ----------------------------------------------------------------------------
// sunchill_overflow_tb.sv : logic bench, exact windows and saturation
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sunchill_overflow_tb;

    // A period of 40 ns with no loop delay puts about 190 counts in each
    // reference cycle, so COUNT alone gives the window's length to the cycle.
    sunchill_harness #(.I0_REF (10.0e-6), .DELAY_A (0.0), .DELAY_B (0.0), .T_PULSE (5.0e-9),
                       .TIME_LIMIT_NS (2.0e8)) harness ();

    initial begin
        harness.release_reset();

        for (int window = 0; window < 9; window++)
            harness.convert($sformatf("fast, window %0d", window), 27.0, window);

        harness.convert("fast, saturated", 27.0, 9);
        harness.check("COUNT held at full scale", harness.COUNT === 16'hffff);

        // a new conversion clears OVERFLOW
        harness.convert("fast, after saturation", 27.0, 2);
        harness.restart("fast, restart when saturated", 27.0, 9, 450);
        harness.convert("fast, window 4 after restart", 27.0, 4);

        harness.finish();
    end

endmodule
