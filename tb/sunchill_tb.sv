// ----------------------------------------------------------------------------
// sunchill_tb.sv : logic bench, conversions with the nominal oscillator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sunchill_tb;

    sunchill_harness #(.FAST_OSC (1'b0), .TIME_LIMIT_NS (2.0e9)) harness ();

    real temperatures [4] = '{-40.0, 0.0, 27.0, 40.0};
    int  windows      [4] = '{0, 1, 3, 6};

    initial begin
        harness.release_reset();

        // temperature and window grid
        foreach (temperatures[i])
            foreach (windows[j])
                harness.convert($sformatf("grid %0.0f C, window %0d", temperatures[i], windows[j]),
                                temperatures[i], windows[j]);

        // product window, 1 s
        harness.convert("product window", 27.0, 15);

        // restarts before and after the acknowledge
        harness.restart("restart before acknowledge", 27.0, 6, 9, "OPEN, ack 0");
        harness.restart("restart before acknowledge", -40.0, 6, 5, "OPEN, ack 0");
        harness.restart("restart in the window", 27.0, 6, 40, "OPEN, ack 1");
        harness.restart("restart while closing", 40.0, 3, 20, "CLOSING, ack 1");

        // reset while counting and while flushing
        harness.reset_during("reset while counting", 0.0, 6, 40);
        harness.reset_during("reset before acknowledge", 27.0, 6, 6);

        harness.finish();
    end

endmodule
