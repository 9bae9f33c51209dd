// ----------------------------------------------------------------------------
// sunchill_ctrl.sv : SUNCHILL divide-by-4 and window counter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sunchill_ctrl (
    input  logic        CLK_REF,
    input  logic        RST_N,
    input  logic        START,
    input  logic [3:0]  WINDOW,
    input  logic        OSC,
    output logic [15:0] COUNT,
    output logic        DONE,
    output logic        OVERFLOW,
    output logic        NOOSC
);

    // Windows below 2^WINDOW_MIN cycles (488 us) could fall between two
    // divided edges of a 10 kHz oscillator and never be seen, so they are
    // raised to it. A wait for the oscillator domain gives up after
    // 2^WAIT_BIT cycles (7.8 ms).
    localparam int WINDOW_MIN = 4;
    localparam int WAIT_BIT   = 8;

    // ------------------------------------------------------------------------
    // Reference domain
    // ------------------------------------------------------------------------

    // reset, asserted at once and released on CLK_REF
    logic [1:0] ref_reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge CLK_REF or negedge RST_N)
        if (!RST_N) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];

    // start request
    logic [2:0] start_sync;
    logic       start_edge;

    always_ff @(posedge CLK_REF or negedge ref_rst_n)
        if (!ref_rst_n) start_sync <= 3'b000;
        else            start_sync <= {start_sync[1:0], START};

    assign start_edge = start_sync[1] & ~start_sync[2];

    // counting acknowledge from the oscillator domain
    logic [1:0] ack_sync;
    logic       counting;
    logic       ack;

    always_ff @(posedge CLK_REF or negedge ref_rst_n)
        if (!ref_rst_n) ack_sync <= 2'b00;
        else            ack_sync <= {ack_sync[0], counting};

    assign ack = ack_sync[1];

    // Timer, a ripple counter on the falling edge of CLK_REF held in reset
    // while timer_run is low, so it draws nothing between conversions and its
    // bits have settled half a period before they are sampled. Released on
    // the rising edge that opens the window, bit n first rises 2^n rising
    // edges later.
    logic        timer_run;
    logic [15:0] timer;

    always_ff @(negedge CLK_REF or negedge timer_run)
        if (!timer_run) timer[0] <= 1'b0;
        else            timer[0] <= ~timer[0];

    for (genvar i = 1; i < 16; i++) begin : g_timer
        always_ff @(negedge timer[i-1] or negedge timer_run)
            if (!timer_run) timer[i] <= 1'b0;
            else            timer[i] <= ~timer[i];
    end

    logic window_end;
    logic wait_over;

    assign window_end = (WINDOW < WINDOW_MIN) ? timer[WINDOW_MIN] : timer[WINDOW];
    assign wait_over  = timer[WAIT_BIT];

    // Conversion sequence. The request to the oscillator domain follows a
    // four-phase handshake, so it changes only once the acknowledge has
    // followed its last change, except at the end of the window, which is
    // never moved.
    //   PROBE    request raised, waiting for the oscillator domain to answer
    //   FLUSH    request dropped, waiting for the oscillator domain to stop
    //   ARM      one idle cycle, so that the window and the timer start together
    //   OPEN     window of 2^WINDOW cycles
    //   CLOSING  waiting for the last count to land
    typedef enum logic [2:0] {IDLE, PROBE, FLUSH, ARM, OPEN, CLOSING} state_t;

    state_t state;
    state_t state_next;
    logic   request;
    logic   request_next;
    logic   acked;
    logic   finish;
    logic   give_up;

    always_comb begin
        state_next   = state;
        request_next = request;
        finish       = 1'b0;
        give_up      = 1'b0;

        // A restart never raises the request while an acknowledge is still up.
        if (start_edge) begin
            if (request || !ack) begin
                state_next   = PROBE;
                request_next = 1'b1;
            end else begin
                state_next   = FLUSH;
                request_next = 1'b0;
            end
        end else begin
            case (state)
                PROBE:
                    if (ack) begin
                        state_next   = FLUSH;
                        request_next = 1'b0;
                    end else if (wait_over) begin
                        give_up = 1'b1;
                    end
                FLUSH:
                    if (!ack)           state_next = ARM;
                    else if (wait_over) give_up    = 1'b1;
                ARM: begin
                    state_next   = OPEN;
                    request_next = 1'b1;
                end
                OPEN:
                    if (window_end) begin
                        state_next   = CLOSING;
                        request_next = 1'b0;
                    end
                CLOSING:
                    if (acked && !ack)  finish  = 1'b1;
                    else if (wait_over) give_up = 1'b1;
                default: ;
            endcase
        end

        if (finish || give_up) begin
            state_next   = IDLE;
            request_next = 1'b0;
        end
    end

    always_ff @(posedge CLK_REF or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state     <= IDLE;
            request   <= 1'b0;
            timer_run <= 1'b0;
            acked     <= 1'b0;
            DONE      <= 1'b0;
            NOOSC     <= 1'b0;
        end else begin
            state   <= state_next;
            request <= request_next;

            // the timer restarts with every state and runs through the window and the waits
            timer_run <= !start_edge && (state_next == OPEN
                         || (state_next == state
                             && (state == PROBE || state == FLUSH || state == CLOSING)));

            if (state == ARM)                                acked <= 1'b0;
            else if ((state == OPEN || state == CLOSING) && ack) acked <= 1'b1;

            if (start_edge) begin
                DONE  <= 1'b0;
                NOOSC <= 1'b0;
            end else if (finish || give_up) begin
                DONE  <= 1'b1;
                NOOSC <= give_up;
            end
        end

    // ------------------------------------------------------------------------
    // Oscillator domain
    // ------------------------------------------------------------------------

    // reset, asserted at once and released on OSC
    logic [1:0] osc_reset_sync;
    logic       osc_rst_n;

    always_ff @(posedge OSC or negedge RST_N)
        if (!RST_N) osc_reset_sync <= 2'b00;
        else        osc_reset_sync <= {osc_reset_sync[0], 1'b1};

    assign osc_rst_n = osc_reset_sync[1];

    // Divide-by-4 as a two-stage ripple counter. The counter below runs on the
    // rising edge of its second stage, once every four OSC periods.
    logic [1:0] osc_div;

    always_ff @(posedge OSC or negedge osc_rst_n)
        if (!osc_rst_n) osc_div[0] <= 1'b0;
        else            osc_div[0] <= ~osc_div[0];

    always_ff @(negedge osc_div[0] or negedge osc_rst_n)
        if (!osc_rst_n) osc_div[1] <= 1'b0;
        else            osc_div[1] <= ~osc_div[1];

    // request from the reference domain
    logic [1:0] window_sync;
    logic       enable;

    always_ff @(posedge osc_div[1] or negedge osc_rst_n)
        if (!osc_rst_n) window_sync <= 2'b00;
        else            window_sync <= {window_sync[0], request};

    assign enable = window_sync[1];

    // Saturating counter. The first divided edge of a request restarts it at
    // one, so every divided edge seen with the request up is counted.
    logic [15:0] count;
    logic        overflow;

    always_ff @(posedge osc_div[1] or negedge osc_rst_n)
        if (!osc_rst_n) begin
            counting <= 1'b0;
            count    <= 16'd0;
            overflow <= 1'b0;
        end else begin
            counting <= enable;
            if (enable && !counting) begin
                count    <= 16'd1;
                overflow <= 1'b0;
            end else if (enable) begin
                if (count == 16'hffff) overflow <= 1'b1;
                else                   count    <= count + 16'd1;
            end
        end

    // A conversion that gave up reads zero, whatever the counter holds.
    assign COUNT    = NOOSC ? 16'd0 : count;
    assign OVERFLOW = overflow & ~NOOSC;

endmodule
