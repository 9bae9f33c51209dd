// ----------------------------------------------------------------------------
// conversion_reference.sv : edge-exact reference of the conversion control
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module conversion_reference (
    input  logic        CLK_REF,
    input  logic        RST_N,
    input  logic        START,
    input  logic [3:0]  WINDOW,
    input  logic        OSC,
    output logic [15:0] count,
    output logic        done,
    output logic        overflow
);

    typedef enum {IDLE, WITHDRAW, FLUSH, OPEN, CLOSING} phase_t;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    // reference clock domain
    int          ref_release;
    logic [2:0]  start_samples;
    logic [1:0]  ack_samples;
    phase_t      phase;
    logic        window_open;
    logic [15:0] window_falls;
    int          ref_edge;

    // oscillator domain
    int          osc_release;
    int          osc_phase;
    logic [2:0]  window_samples;
    logic        counting;

    // window and done, for the checks
    int          open_edge;
    int          close_edge;
    realtime     open_time;
    realtime     close_time;
    realtime     done_time;

    // where the last START met the sequence
    string       start_seen_in;

    // a divided edge at the same instant as a rising CLK_REF edge is a race
    // in zero-delay simulation, so the reference cannot predict it
    int          coincidences;
    realtime     last_ref_rise;
    realtime     last_divided;

    task automatic clear();
        ref_release    = 0;
        start_samples  = 3'b000;
        ack_samples    = 2'b00;
        phase          = IDLE;
        window_open    = 1'b0;
        window_falls   = 16'd0;
        osc_release    = 0;
        osc_phase      = 0;
        window_samples = 3'b000;
        counting       = 1'b0;
        count          = 16'd0;
        done           = 1'b0;
        overflow       = 1'b0;
    endtask

    initial begin
        clear();
        ref_edge      = 0;
        coincidences  = 0;
        open_edge     = -1;
        close_edge    = -1;
        open_time     = -1.0;
        close_time    = -1.0;
        done_time     = -1.0;
        last_ref_rise = -1.0;
        last_divided  = -1.0;
    end

    // asynchronous reset of both domains
    always @(RST_N)
        if (RST_N !== 1'b1) clear();

    // ------------------------------------------------------------------------
    // Reference clock domain
    // ------------------------------------------------------------------------

    task automatic close_window();
        window_open  = 1'b0;
        window_falls = 16'd0;
        close_edge   = ref_edge;
        close_time   = $realtime;
    endtask

    task automatic open_window();
        window_open = 1'b1;
        open_edge   = ref_edge;
        open_time   = $realtime;
        close_edge  = -1;
        close_time  = -1.0;
    endtask

    always @(posedge CLK_REF) begin
        logic start_seen;
        logic ack;
        logic window_end;

        ref_edge++;
        last_ref_rise = $realtime;
        if ($realtime == last_divided) coincidences++;

        // The control leaves reset on the third rising edge after RST_N.
        if (RST_N === 1'b1 && ref_release >= 2) begin
            start_seen = start_samples[1] && !start_samples[2];
            ack        = ack_samples[1];
            window_end = window_falls[WINDOW];

            if (start_seen) begin
                start_seen_in = $sformatf("%s, ack %b", phase.name(), ack);
                done  = 1'b0;
                if (window_open && !ack) begin
                    phase = WITHDRAW;
                end else begin
                    if (window_open) close_window();
                    phase = FLUSH;
                end
            end else begin
                case (phase)
                    WITHDRAW:
                        if (ack) begin
                            close_window();
                            phase = FLUSH;
                        end
                    FLUSH:
                        if (!ack) begin
                            open_window();
                            phase = OPEN;
                        end
                    OPEN:
                        if (window_end && ack) begin
                            close_window();
                            phase = CLOSING;
                        end
                    CLOSING:
                        if (!ack) begin
                            done      = 1'b1;
                            done_time = $realtime;
                            phase     = IDLE;
                        end
                    default: ;
                endcase
            end

            start_samples = {start_samples[1:0], START};
            ack_samples   = {ack_samples[0], counting};
        end

        if (RST_N === 1'b1 && ref_release < 2) ref_release++;
    end

    // window length in falling edges, bit WINDOW ends the window
    always @(negedge CLK_REF)
        if (window_open) window_falls++;

    // ------------------------------------------------------------------------
    // Oscillator domain
    // ------------------------------------------------------------------------

    // The counter sees the window through two divided edges of latency. It
    // counts every divided edge whose window sample two edges earlier was
    // open, and restarts at one on the first of them.
    task automatic divided_edge();
        logic enabled;
        logic was_counting;

        last_divided = $realtime;
        if ($realtime == last_ref_rise) coincidences++;

        enabled      = window_samples[1];
        was_counting = window_samples[2];

        if (enabled && !was_counting) begin
            count    = 16'd1;
            overflow = 1'b0;
        end else if (enabled) begin
            if (count == 16'hffff) overflow = 1'b1;
            else                   count    = count + 16'd1;
        end

        counting       = enabled;
        window_samples = {window_samples[1:0], window_open};
    endtask

    // The divider leaves reset on the third rising OSC edge after RST_N, and
    // its output rises on every fourth rising edge from the second active one.
    always @(posedge OSC)
        if (RST_N === 1'b1) begin
            if (osc_release >= 2) begin
                osc_phase = (osc_phase + 1) % 4;
                if (osc_phase == 2) divided_edge();
            end else begin
                osc_release++;
            end
        end

endmodule
