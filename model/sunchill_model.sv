// ----------------------------------------------------------------------------
// sunchill_model.sv : SUNCHILL real-number model of the whole sensor
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sunchill_model #(
    // converter, I0(T) = I0_REF (T/T_REF) / (1 + A1 dT + A2 dT^2)
    parameter real T_REF     = 300.15,
    parameter real I0_REF    = 10.0e-9,
    parameter real A1        = 5.0e-4,
    parameter real A2        = 0.0,

    // capacitance charged on RAMP, reference and output mirror
    parameter real C0        = 1.0e-12,
    parameter real VREF      = 0.4,
    parameter real P         = 1.0,

    // loop delay DELAY_A + DELAY_B/I0(T), fixed part in s and mirrored part in C
    parameter real DELAY_A   = 0.2e-6,
    parameter real DELAY_B   = 17.0e-15,

    // width of the reset pulse on OSC
    parameter real T_PULSE   = 1.0e-6
) (
    input  real         TEMP_C,
    input  logic        EN,
    input  logic        CLK_REF,
    input  logic        RST_N,
    input  logic        START,
    input  logic [3:0]  WINDOW,
    output logic        OSC,
    output logic [15:0] COUNT,
    output logic        DONE,
    output logic        OVERFLOW,
    output logic        NOOSC
);

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------

    function automatic real i0(input real temp_k);
        real dt;
        dt = temp_k - T_REF;
        return I0_REF * (temp_k / T_REF) / (1.0 + A1 * dt + A2 * dt * dt);
    endfunction

    function automatic real period(input real temp_k);
        real current;
        current = i0(temp_k);
        return C0 * VREF / (P * current) + DELAY_A + DELAY_B / current;
    endfunction

    // The period is read again at every cycle, so a change of TEMP_C takes
    // effect at the next reset pulse. EN low holds OSC low, as the loop's
    // enable does, and a ramp under way when it falls gives no pulse.
    real period_s;

    initial begin
        OSC = 1'b0;
        #1;
        forever begin
            wait (EN === 1'b1);
            period_s = period(TEMP_C + 273.15);
            #((period_s - T_PULSE) * 1.0e9);
            if (EN === 1'b1) begin
                OSC = 1'b1;
                #(T_PULSE * 1.0e9) OSC = 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Divider and window counter
    // ------------------------------------------------------------------------

    sunchill_ctrl ctrl (
        .CLK_REF  (CLK_REF),
        .RST_N    (RST_N),
        .START    (START),
        .WINDOW   (WINDOW),
        .OSC      (OSC),
        .COUNT    (COUNT),
        .DONE     (DONE),
        .OVERFLOW (OVERFLOW),
        .NOOSC    (NOOSC)
    );

endmodule
