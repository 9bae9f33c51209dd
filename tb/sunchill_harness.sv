// ----------------------------------------------------------------------------
// sunchill_harness.sv : model, stimulus and checks for the logic bench
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sunchill_harness #(
    parameter bit  FAST_OSC      = 1'b0,
    parameter real TIME_LIMIT_NS = 2.0e9
);

    localparam real CLK_REF_HALF_NS = 15258.789;
    localparam real CLK_REF_NS      = 2.0 * CLK_REF_HALF_NS;

    // ------------------------------------------------------------------------
    // Model and reference
    // ------------------------------------------------------------------------

    real         temp_c;
    logic        CLK_REF;
    logic        RST_N;
    logic        START;
    logic [3:0]  WINDOW;
    logic        OSC;
    logic [15:0] COUNT;
    logic        DONE;
    logic        OVERFLOW;

    // The fast instance gives a period near 4 ns, so a window of 64 cycles
    // holds over 100,000 divided edges. Only the parameters that set the
    // period are overridden.
    if (FAST_OSC) begin : g_fast
        sunchill_model #(
            .I0_REF    (100.0e-6),
            .TAU_FIXED (0.0),
            .T_PULSE   (1.0e-9)
        ) model (
            .TEMP_C (temp_c), .CLK_REF (CLK_REF), .RST_N (RST_N), .START (START),
            .WINDOW (WINDOW), .OSC (OSC), .COUNT (COUNT), .DONE (DONE),
            .OVERFLOW (OVERFLOW)
        );
    end else begin : g_nominal
        sunchill_model model (
            .TEMP_C (temp_c), .CLK_REF (CLK_REF), .RST_N (RST_N), .START (START),
            .WINDOW (WINDOW), .OSC (OSC), .COUNT (COUNT), .DONE (DONE),
            .OVERFLOW (OVERFLOW)
        );
    end

    conversion_reference reference (
        .CLK_REF  (CLK_REF),
        .RST_N    (RST_N),
        .START    (START),
        .WINDOW   (WINDOW),
        .OSC      (OSC),
        .count    (),
        .done     (),
        .overflow ()
    );

    // ------------------------------------------------------------------------
    // Clock and inputs
    // ------------------------------------------------------------------------

    initial begin
        temp_c  = 27.0;
        CLK_REF = 1'b0;
        RST_N   = 1'b0;
        START   = 1'b0;
        WINDOW  = 4'd6;
        forever #(CLK_REF_HALF_NS) CLK_REF = ~CLK_REF;
    end

    // ------------------------------------------------------------------------
    // Observation
    // ------------------------------------------------------------------------

    int      errors;
    int      checks;
    int      mismatches;
    realtime dut_first_change;
    realtime dut_last_change;
    realtime ref_first_change;
    realtime ref_last_change;
    realtime dut_done_time;
    realtime osc_last_rise;
    realtime osc_period;

    initial begin
        errors     = 0;
        checks     = 0;
        mismatches = 0;
        osc_last_rise = -1.0;
        osc_period    = -1.0;
    end

    always @(posedge OSC) begin
        if (osc_last_rise >= 0.0) osc_period = $realtime - osc_last_rise;
        osc_last_rise = $realtime;
    end

    always @(COUNT)
        if (RST_N === 1'b1) begin
            if (dut_first_change < 0.0) dut_first_change = $realtime;
            dut_last_change = $realtime;
        end

    always @(reference.count)
        if (RST_N === 1'b1) begin
            if (ref_first_change < 0.0) ref_first_change = $realtime;
            ref_last_change = $realtime;
        end

    always @(posedge DONE) dut_done_time = $realtime;

    // outputs against the reference just after every edge
    always @(posedge CLK_REF or posedge OSC or RST_N) begin
        #0.001;
        if (COUNT !== reference.count || DONE !== reference.done
                || OVERFLOW !== reference.overflow) begin
            if (mismatches < 5)
                $display("%t  mismatch: COUNT %0d DONE %b OVERFLOW %b, reference %0d %b %b",
                         $realtime, COUNT, DONE, OVERFLOW, reference.count,
                         reference.done, reference.overflow);
            mismatches++;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    string case_name;

    task automatic check(input string what, input bit passed);
        checks++;
        if (!passed) begin
            errors++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    // Every check must have run before a zero can be printed, so the time
    // limit reports one error more than were found.
    initial begin
        #(TIME_LIMIT_NS);
        $display("FAIL simulation time limit of %0.0f ns reached", TIME_LIMIT_NS);
        $display("bench_errors = %0d", errors + 1);
        $finish;
    end

    task automatic finish();
        check("no divided OSC edge coincides with a CLK_REF edge",
              reference.coincidences == 0);
        $display("bench_checks = %0d", checks);
        $display("bench_errors = %0d", errors);
        $finish;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Inputs change away from the rising CLK_REF edge at which they are sampled.
    task automatic after_falling_edge(input real delay_ns);
        @(negedge CLK_REF);
        #(delay_ns);
    endtask

    task automatic begin_case(input string name);
        case_name        = name;
        mismatches       = 0;
        dut_first_change = -1.0;
        dut_last_change  = -1.0;
        ref_first_change = -1.0;
        ref_last_change  = -1.0;
        dut_done_time    = -1.0;
    endtask

    task automatic release_reset();
        after_falling_edge(4321.0);
        RST_N = 1'b1;
        repeat (4) @(posedge CLK_REF);
    endtask

    task automatic pulse_start();
        after_falling_edge(1234.0);
        START = 1'b1;
        repeat (3) @(negedge CLK_REF);
        START = 1'b0;
    endtask

    task automatic wait_done(input int window);
        realtime deadline;
        deadline = $realtime + ((2.0 ** window) + 400.0) * CLK_REF_NS;
        while (reference.done !== 1'b1 && $realtime < deadline) @(posedge CLK_REF);
        repeat (2) @(posedge CLK_REF);
    endtask

    // Judge a finished conversion. The count must also lie within one of the
    // window length times f/4, which holds for any window and needs no model
    // of the control.
    task automatic end_case(input int window);
        real expected;
        real window_ns;

        check("reference conversion finished", reference.done === 1'b1);
        check("DONE asserted", DONE === 1'b1);
        check("DONE rises at the predicted CLK_REF edge",
              dut_done_time == reference.done_time);
        check("COUNT equals the reference", COUNT === reference.count);
        check("OVERFLOW equals the reference", OVERFLOW === reference.overflow);
        check("first count change at the predicted divided edge",
              dut_first_change == ref_first_change);
        check("last count change at the predicted divided edge",
              dut_last_change == ref_last_change);
        check("outputs follow the reference at every edge", mismatches == 0);

        window_ns = reference.close_time - reference.open_time;
        expected  = window_ns / (4.0 * osc_period);
        if (!reference.overflow)
            check("COUNT within one of the window length times f/4",
                  (COUNT - expected) <= 1.0 && (expected - COUNT) <= 1.0);

        $display("%-28s  T %6.1f C  WINDOW %2d  window %5d cycles  COUNT %5d  reference %5d  f/4 estimate %10.2f  OVERFLOW %b",
                 case_name, temp_c, window, reference.close_edge - reference.open_edge,
                 COUNT, reference.count, expected, OVERFLOW);
    endtask

    task automatic convert(input string name, input real temperature, input int window);
        temp_c = temperature;
        WINDOW = window;
        begin_case(name);
        pulse_start();
        wait_done(window);
        end_case(window);
    endtask

    // A second START after the given number of CLK_REF cycles. The control
    // must see it in the given phase, or the case does not test what it names.
    task automatic restart(input string name, input real temperature, input int window,
                           input int delay_cycles, input string phase);
        temp_c = temperature;
        WINDOW = window;
        begin_case(name);
        pulse_start();
        repeat (delay_cycles - 4) @(negedge CLK_REF);
        begin_case(name);
        pulse_start();
        wait_done(window);
        check($sformatf("second START seen in %s, not %s", phase, reference.start_seen_in),
              reference.start_seen_in == phase);
        end_case(window);
    endtask

    // RST_N asserted the given number of cycles into a conversion, then a
    // clean conversion.
    task automatic reset_during(input string name, input real temperature, input int window,
                                input int delay_cycles);
        temp_c = temperature;
        WINDOW = window;
        begin_case(name);
        pulse_start();
        repeat (delay_cycles - 4) @(negedge CLK_REF);
        #(7777.0);
        RST_N = 1'b0;
        #1.0;
        check("outputs cleared at once by RST_N",
              COUNT === 16'd0 && DONE === 1'b0 && OVERFLOW === 1'b0);
        repeat (3) @(posedge CLK_REF);
        release_reset();
        repeat (200) @(posedge CLK_REF);
        check("idle after reset, no count and no DONE",
              COUNT === 16'd0 && DONE === 1'b0 && OVERFLOW === 1'b0);
        check("outputs follow the reference through reset", mismatches == 0);
        convert({name, ", after"}, temperature, window);
    endtask

endmodule
