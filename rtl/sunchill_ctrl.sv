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
    output logic        OVERFLOW
);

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

    // Window divider. A ripple counter on the falling edge of CLK_REF, held in
    // reset outside the window, so only its first stage sees the clock while
    // idle and its bits have settled half a period before the window logic
    // samples them. Bit WINDOW first rises 2^WINDOW rising edges after the
    // window opens.
    logic        window_open;
    logic [15:0] window_div;

    always_ff @(negedge CLK_REF or negedge window_open)
        if (!window_open) window_div[0] <= 1'b0;
        else              window_div[0] <= ~window_div[0];

    for (genvar i = 1; i < 16; i++) begin : g_window_div
        always_ff @(negedge window_div[i-1] or negedge window_open)
            if (!window_open) window_div[i] <= 1'b0;
            else              window_div[i] <= ~window_div[i];
    end

    logic window_end;
    assign window_end = window_div[WINDOW];

    // conversion sequence
    //   flush   window closed once acknowledged, waiting for the oscillator
    //           domain to stop
    //   open    window open until its end, once counting is acknowledged
    //   closing window closed, waiting for the last count to land
    //
    // A restart keeps a window that is not yet acknowledged open until it is.
    // A gap of one CLK_REF cycle is shorter than a divided OSC period, so the
    // oscillator domain could miss it and carry its count into the new window.
    logic flush;
    logic closing;

    always_ff @(posedge CLK_REF or negedge ref_rst_n)
        if (!ref_rst_n) begin
            flush       <= 1'b0;
            window_open <= 1'b0;
            closing     <= 1'b0;
            DONE        <= 1'b0;
        end else if (start_edge) begin
            flush       <= 1'b1;
            window_open <= window_open && !ack;
            closing     <= 1'b0;
            DONE        <= 1'b0;
        end else if (flush) begin
            if (window_open) begin
                if (ack) window_open <= 1'b0;
            end else if (!ack) begin
                flush       <= 1'b0;
                window_open <= 1'b1;
            end
        end else if (window_open) begin
            if (window_end && ack) begin
                window_open <= 1'b0;
                closing     <= 1'b1;
            end
        end else if (closing) begin
            if (!ack) begin
                closing <= 1'b0;
                DONE    <= 1'b1;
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

    // window from the reference domain
    logic [1:0] window_sync;
    logic       enable;

    always_ff @(posedge osc_div[1] or negedge osc_rst_n)
        if (!osc_rst_n) window_sync <= 2'b00;
        else            window_sync <= {window_sync[0], window_open};

    assign enable = window_sync[1];

    // Saturating counter. The first divided edge of a window restarts it at
    // one, so every divided edge seen with the window open is counted.
    always_ff @(posedge osc_div[1] or negedge osc_rst_n)
        if (!osc_rst_n) begin
            counting <= 1'b0;
            COUNT    <= 16'd0;
            OVERFLOW <= 1'b0;
        end else begin
            counting <= enable;
            if (enable && !counting) begin
                COUNT    <= 16'd1;
                OVERFLOW <= 1'b0;
            end else if (enable) begin
                if (COUNT == 16'hffff) OVERFLOW <= 1'b1;
                else                   COUNT    <= COUNT + 16'd1;
            end
        end

endmodule
