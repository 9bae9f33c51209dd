// ----------------------------------------------------------------------------
// sunchill_tb.sv : logic bench, conversions with the nominal oscillator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sunchill_tb;

    sunchill_harness #(.TIME_LIMIT_NS (5.0e9)) harness ();

    real temperatures [3] = '{-40.0, 0.0, 40.0};
    int  windows      [3] = '{0, 3, 6};
    int  delays       [13] = '{6, 9, 13, 18, 24, 31, 40, 52, 66, 80, 95, 110, 125};

    initial begin
        harness.release_reset();

        // every window at 27 C
        for (int window = 0; window < 16; window++)
            harness.convert($sformatf("window %0d", window), 27.0, window);

        // temperature grid
        foreach (temperatures[i])
            foreach (windows[j])
                harness.convert($sformatf("%0.0f C, window %0d", temperatures[i], windows[j]),
                                temperatures[i], windows[j]);

        // oscillator starting after START, and none at all
        harness.convert_late("oscillator 0.5 ms late", 27.0, 6, 0.5e6);
        harness.convert_late("oscillator 1.0 ms late", 27.0, 6, 1.0e6);
        harness.convert_late("oscillator 2.5 ms late", 27.0, 6, 2.5e6);
        harness.convert_late("oscillator 2.5 ms late, window 0", -40.0, 0, 2.5e6);
        harness.convert_without_oscillator("no oscillator", 6);
        harness.convert("after no oscillator", 27.0, 6);
        harness.convert_without_oscillator("no oscillator, window 15", 15);
        harness.convert("after no oscillator", 27.0, 3);

        // START again during a conversion
        foreach (delays[i])
            harness.restart($sformatf("restart after %0d cycles", delays[i]), 27.0, 6, delays[i]);
        harness.restart("restart after 20 cycles, window 0", -40.0, 0, 20);

        // reset while counting and while waiting for the acknowledge
        harness.reset_during("reset while counting", 0.0, 6, 60);
        harness.reset_during("reset before acknowledge", 27.0, 6, 8);

        harness.finish();
    end

endmodule
