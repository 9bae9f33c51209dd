// ----------------------------------------------------------------------------
// sunchill_harness.sv : model, stimulus and pin checks for the logic bench
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sunchill_harness #(
    parameter real I0_REF        = 10.0e-9,
    parameter real DELAY_A       = 0.2e-6,
    parameter real DELAY_B       = 17.0e-15,
    parameter real T_PULSE       = 1.0e-6,
    parameter real TIME_LIMIT_NS = 4.0e9
);

    // Pin specification of the conversion. The window is 2^max(WINDOW, 4)
    // reference cycles. DONE rises at most 24 reference cycles plus 64 OSC
    // periods after the window, counted from START or from the first OSC edge
    // after START, whichever is later. An oscillator that never answers ends
    // the conversion within 272 reference cycles, with NOOSC high and COUNT
    // and OVERFLOW low. RST_N clears the outputs within 20 ns, with no clock.
    localparam real CLK_REF_HALF_NS = 15258.789;
    localparam real CLK_REF_NS      = 2.0 * CLK_REF_HALF_NS;
    localparam int  WINDOW_MIN      = 4;
    localparam int  LATENCY_CYCLES  = 24;
    localparam int  LATENCY_PERIODS = 64;
    localparam int  NOOSC_CYCLES    = 272;
    localparam real RESET_SETTLE_NS = 20.0;

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------

    real         temp_c;
    logic        EN;
    logic        CLK_REF;
    logic        RST_N;
    logic        START;
    logic [3:0]  WINDOW;
    logic        OSC;
    logic [15:0] COUNT;
    logic        DONE;
    logic        OVERFLOW;
    logic        NOOSC;

    sunchill_model #(
        .I0_REF    (I0_REF),
        .DELAY_A   (DELAY_A),
        .DELAY_B   (DELAY_B),
        .T_PULSE   (T_PULSE)
    ) model (
        .TEMP_C (temp_c), .EN (EN), .CLK_REF (CLK_REF), .RST_N (RST_N), .START (START),
        .WINDOW (WINDOW), .OSC (OSC), .COUNT (COUNT), .DONE (DONE), .OVERFLOW (OVERFLOW),
        .NOOSC (NOOSC)
    );

    initial begin
        temp_c  = 27.0;
        EN      = 1'b1;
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
    string   case_name;
    realtime start_time;
    realtime done_time;
    realtime osc_first;
    realtime osc_last;
    int      osc_rises;
    int      count_changes_after_done;

    // The request to the oscillator domain is the one inner net that the
    // bench reads, where the view names it (WINDOW_NET). Its last high
    // interval before DONE is the window. The routed netlist need not keep the
    // name, so there the window is judged from COUNT alone, to the cycle in
    // the benches whose oscillator puts several counts in a reference cycle.
    realtime request_rise;
    realtime window_ns;

    initial begin
        errors     = 0;
        checks     = 0;
        done_time  = -1.0;
        window_ns  = -1.0;
        start_time = -1.0;
    end

    always @(posedge DONE) done_time = $realtime;

`ifdef WINDOW_NET
    always @(posedge `WINDOW_NET) request_rise = $realtime;
    always @(negedge `WINDOW_NET)
        if (RST_N === 1'b1 && request_rise > start_time) window_ns = $realtime - request_rise;
`endif

    always @(posedge OSC)
        if (start_time >= 0.0 && $realtime > start_time) begin
            if (osc_rises == 0) osc_first = $realtime;
            osc_last = $realtime;
            osc_rises++;
        end

    always @(COUNT or OVERFLOW or NOOSC)
        if (DONE === 1'b1 && RST_N === 1'b1) count_changes_after_done++;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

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

    task automatic release_reset();
        after_falling_edge(4321.0);
        RST_N = 1'b1;
        repeat (4) @(posedge CLK_REF);
    endtask

    task automatic pulse_start();
        after_falling_edge(1234.0);
        START      = 1'b1;
        start_time = $realtime;
        osc_rises  = 0;
        window_ns  = -1.0;
        count_changes_after_done = 0;
        repeat (3) @(negedge CLK_REF);
        START = 1'b0;
    endtask

    function automatic int window_cycles(input int window);
        return 2 ** ((window < WINDOW_MIN) ? WINDOW_MIN : window);
    endfunction

    // Wait on the design's own DONE, giving up a little after the latency
    // that the pins allow.
    task automatic wait_done(input realtime limit_ns);
        realtime deadline;
        deadline = start_time + limit_ns + 64.0 * CLK_REF_NS;
        while (!(DONE === 1'b1 && done_time > start_time) && $realtime < deadline)
            @(posedge CLK_REF);
        repeat (2) @(posedge CLK_REF);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // One conversion judged from the pins. osc_delay_ns is how long after
    // START the oscillator was held off.
    task automatic judge(input int window, input realtime osc_delay_ns, input real period_ns);
        int      cycles;
        real     expected;
        realtime latency;
        realtime allowed;

        cycles   = window_cycles(window);
        expected = cycles * CLK_REF_NS / (4.0 * period_ns);
        latency  = done_time - start_time;
        allowed  = osc_delay_ns + (cycles + LATENCY_CYCLES) * CLK_REF_NS
                   + LATENCY_PERIODS * period_ns;

        check("DONE rose after START", DONE === 1'b1 && done_time > start_time);
        check($sformatf("DONE latency %0.1f us within %0.1f us", latency / 1e3, allowed / 1e3),
              latency <= allowed);
        check("NOOSC low", NOOSC === 1'b0);
`ifdef WINDOW_NET
        check($sformatf("window of %0.3f cycles is %0d", window_ns / CLK_REF_NS, cycles),
              window_ns > 0.0 && (window_ns / CLK_REF_NS - cycles) < 0.01
              && (cycles - window_ns / CLK_REF_NS) < 0.01);
`endif
        if (expected > 65536.0) begin
            check("OVERFLOW high when f/4 times the window exceeds full scale",
                  OVERFLOW === 1'b1 && COUNT === 16'hffff);
        end else if (expected < 65534.0) begin
            check("OVERFLOW low below full scale", OVERFLOW === 1'b0);
            check($sformatf("COUNT %0d within one of %0.2f", COUNT, expected),
                  !$isunknown(COUNT) && (COUNT - expected) <= 1.0 && (expected - COUNT) <= 1.0);
        end
        check("outputs steady while DONE is high", count_changes_after_done == 0);

        $display("%-36s  T %6.1f C  WINDOW %2d  window %5d cycles  COUNT %5d  f/4 x window %10.2f  OVERFLOW %b  latency %8.1f us",
                 case_name, temp_c, window, cycles, COUNT, expected, OVERFLOW, latency / 1e3);
    endtask

    // The nominal period of the running oscillator, from its edges in the
    // conversion.
    function automatic real measured_period();
        return (osc_rises > 1) ? (osc_last - osc_first) / (osc_rises - 1) : -1.0;
    endfunction

    task automatic convert(input string name, input real temperature, input int window);
        case_name = name;
        temp_c    = temperature;
        WINDOW    = window;
        pulse_start();
        wait_done((window_cycles(window) + LATENCY_CYCLES) * CLK_REF_NS
                  + LATENCY_PERIODS * model.period(temperature + 273.15) * 1e9);
        check("oscillator ran", measured_period() > 0.0);
        judge(window, 0.0, measured_period());
    endtask

    // The oscillator held off from before START until osc_delay_ns after it.
    task automatic convert_late(input string name, input real temperature, input int window,
                                input realtime osc_delay_ns);
        real period_ns;
        case_name = name;
        temp_c    = temperature;
        WINDOW    = window;
        period_ns = model.period(temperature + 273.15) * 1e9;
        after_falling_edge(100.0);
        EN = 1'b0;
        repeat (2) @(posedge CLK_REF);
        fork
            pulse_start();
            begin
                #(osc_delay_ns + 1234.0);
                EN = 1'b1;
            end
        join
        wait_done(osc_delay_ns + period_ns + (window_cycles(window) + LATENCY_CYCLES) * CLK_REF_NS
                  + LATENCY_PERIODS * period_ns);
        check("oscillator ran", measured_period() > 0.0);
        judge(window, osc_delay_ns + period_ns, measured_period());
    endtask

    // No oscillator at all during the conversion.
    task automatic convert_without_oscillator(input string name, input int window);
        realtime latency;
        case_name = name;
        WINDOW    = window;
        after_falling_edge(100.0);
        EN = 1'b0;
        pulse_start();
        wait_done(NOOSC_CYCLES * CLK_REF_NS);
        latency = done_time - start_time;
        check("DONE rose after START", DONE === 1'b1 && done_time > start_time);
        check($sformatf("DONE latency %0.1f us within %0d cycles", latency / 1e3, NOOSC_CYCLES),
              latency <= NOOSC_CYCLES * CLK_REF_NS);
        check("NOOSC high", NOOSC === 1'b1);
        check("COUNT zero", COUNT === 16'd0);
        check("OVERFLOW low", OVERFLOW === 1'b0);
        check("no OSC edge", osc_rises == 0);
        $display("%-36s  WINDOW %2d  COUNT %5d  NOOSC %b  latency %8.1f us",
                 case_name, window, COUNT, NOOSC, latency / 1e3);
        EN = 1'b1;
        repeat (8) @(posedge CLK_REF);
    endtask

    // A second START the given number of CLK_REF cycles after the first. The
    // conversion that follows is judged from the second START.
    task automatic restart(input string name, input real temperature, input int window,
                           input int delay_cycles);
        case_name = name;
        temp_c    = temperature;
        WINDOW    = window;
        pulse_start();
        repeat (delay_cycles - 3) @(negedge CLK_REF);
        convert(name, temperature, window);
    endtask

    // RST_N asserted the given number of cycles into a conversion, then a
    // clean conversion.
    task automatic reset_during(input string name, input real temperature, input int window,
                                input int delay_cycles);
        case_name = name;
        temp_c    = temperature;
        WINDOW    = window;
        pulse_start();
        repeat (delay_cycles - 3) @(negedge CLK_REF);
        #(7777.0);
        RST_N = 1'b0;
        #(RESET_SETTLE_NS);
        check("outputs cleared by RST_N without a clock edge",
              COUNT === 16'd0 && DONE === 1'b0 && OVERFLOW === 1'b0 && NOOSC === 1'b0);
        repeat (3) @(posedge CLK_REF);
        release_reset();
        repeat (300) @(posedge CLK_REF);
        check("idle after reset, no count and no DONE",
              COUNT === 16'd0 && DONE === 1'b0 && OVERFLOW === 1'b0 && NOOSC === 1'b0);
        convert({name, ", after"}, temperature, window);
    endtask

endmodule
