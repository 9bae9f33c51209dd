// ----------------------------------------------------------------------------
// sunchill_reset_tb.sv : unknown inputs before reset, known outputs after
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sunchill_reset_tb;

    localparam real CLK_REF_HALF_NS = 15258.789;
    localparam real OSC_HALF_NS     = 21617.0;
    localparam real TIME_LIMIT_NS   = 2.0e7;
    localparam real RESET_SETTLE_NS = 20.0;

    // ------------------------------------------------------------------------
    // Control alone and inside the model
    // ------------------------------------------------------------------------

    // Every input starts unknown. The control alone also gets an unknown
    // OSC, which the model cannot give since its oscillator starts at 0.
    logic        CLK_REF  = 1'bx;
    logic        RST_N    = 1'bx;
    logic        START    = 1'bx;
    logic [3:0]  WINDOW   = 4'bxxxx;
    logic        OSC      = 1'bx;
    logic        EN       = 1'bx;
    real         temp_c   = 27.0;

    logic [15:0] ctrl_count;
    logic        ctrl_done;
    logic        ctrl_overflow;
    logic        ctrl_noosc;
    logic [15:0] model_count;
    logic        model_done;
    logic        model_overflow;
    logic        model_noosc;
    logic        model_osc;

    sunchill_ctrl ctrl (
        .CLK_REF  (CLK_REF),
        .RST_N    (RST_N),
        .START    (START),
        .WINDOW   (WINDOW),
        .OSC      (OSC),
        .COUNT    (ctrl_count),
        .DONE     (ctrl_done),
        .OVERFLOW (ctrl_overflow),
        .NOOSC    (ctrl_noosc)
    );

    sunchill_model model (
        .TEMP_C   (temp_c),
        .EN       (EN),
        .CLK_REF  (CLK_REF),
        .RST_N    (RST_N),
        .START    (START),
        .WINDOW   (WINDOW),
        .OSC      (model_osc),
        .COUNT    (model_count),
        .DONE     (model_done),
        .OVERFLOW (model_overflow),
        .NOOSC    (model_noosc)
    );

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------

    int  unknowns = 0;
    int  samples  = 0;
    bit  judging  = 1'b0;
    int  dones    = 0;

    logic [39:0] outputs;
    assign outputs = {ctrl_count, ctrl_done, ctrl_overflow, ctrl_noosc,
                      model_count, model_done, model_overflow, model_noosc, model_osc};

    task automatic sample();
        samples++;
        if ($isunknown(outputs)) begin
            if (unknowns < 10) $display("%t  unknown output: %b", $realtime, outputs);
            unknowns++;
        end
    endtask

    always @(posedge CLK_REF or negedge CLK_REF or posedge OSC or negedge OSC
             or posedge model_osc or outputs)
        if (judging) begin
            #0.001;
            sample();
        end

    always @(posedge ctrl_done) if (judging) dones++;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // unknown everywhere, clocks included
        #100000.0;

        // Reset asserted with every other input still unknown. The routed
        // netlist's unit delays take a few gate delays to clear the outputs.
        RST_N = 1'b0;
        #(RESET_SETTLE_NS);
        judging = 1'b1;
        sample();
        #100000.0;

        // clocks start while the other inputs stay unknown
        fork
            begin
                CLK_REF = 1'b0;
                forever #(CLK_REF_HALF_NS) CLK_REF = ~CLK_REF;
            end
            begin
                #5000.0;
                OSC = 1'b0;
                forever #(OSC_HALF_NS) OSC = ~OSC;
            end
            run();
        join_any
    end

    task automatic run();
        repeat (10) @(posedge CLK_REF);

        // known inputs, then release
        @(negedge CLK_REF);
        START  = 1'b0;
        WINDOW = 4'd3;
        EN     = 1'b1;
        #3000.0;
        RST_N = 1'b1;
        repeat (100) @(posedge CLK_REF);

        // one conversion, outputs judged throughout
        @(negedge CLK_REF);
        START = 1'b1;
        repeat (3) @(negedge CLK_REF);
        START = 1'b0;
        repeat (300) @(posedge CLK_REF);

        // the conversion must have finished, or the outputs were never exercised
        if (dones == 0) begin
            $display("FAIL the conversion after reset did not finish");
            unknowns++;
        end
        if (model_done !== 1'b1) begin
            $display("FAIL the model's conversion after reset did not finish");
            unknowns++;
        end
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    endtask

    // Every check must have run before a zero can be printed.
    initial begin
        #(TIME_LIMIT_NS);
        $display("FAIL simulation time limit of %0.0f ns reached", TIME_LIMIT_NS);
        $display("reset_unknowns = %0d", unknowns + 1);
        $finish;
    end

endmodule
