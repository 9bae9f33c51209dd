// ----------------------------------------------------------------------------
// sunchill_overflow_tb.sv : logic bench, saturation with a fast oscillator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sunchill_overflow_tb;

    sunchill_harness #(.FAST_OSC (1'b1), .TIME_LIMIT_NS (5.0e7)) harness ();

    initial begin
        harness.release_reset();

        harness.convert("fast, below saturation", 27.0, 3);
        check_overflow(1'b0);

        harness.convert("fast, saturated", 27.0, 6);
        check_overflow(1'b1);
        harness.check("COUNT held at full scale", harness.COUNT === 16'hffff);

        // a new conversion clears OVERFLOW
        harness.convert("fast, after saturation", 27.0, 2);
        check_overflow(1'b0);

        harness.restart("fast, restart when saturated", 27.0, 6, 50, "OPEN, ack 1");
        check_overflow(1'b1);

        harness.finish();
    end

    // The bench itself must reach saturation, or the case proves nothing.
    task automatic check_overflow(input bit expected);
        harness.check($sformatf("reference OVERFLOW is %b", expected),
                      harness.reference.overflow === expected);
    endtask

endmodule
