// Real-number model of the Artsig modulator around the project's own logic.
`timescale 1ns / 1ps

module artsig_model #(
    parameter real    B1                = 0.3,   // V of y1 per V of vin - VMID
    parameter real    A1                = 0.3,   // times VREF
    parameter real    C1                = 0.5,   // y1 to y2
    parameter real    A2                = 0.3,   // times VREF
    parameter real    LEAK1             = 0.0,
    parameter real    LEAK2             = 0.0,
    parameter real    STEP1             = 0.0,   // V a cycle
    parameter real    STEP2             = 0.0,   // V a cycle
    parameter real    RESET1            = 0.0,   // V after p1r
    parameter real    RESET2            = 0.0,   // V after p1r
    parameter real    COMPARATOR_OFFSET = 0.0,   // V of y2
    parameter real    NOISE_SAMPLE      = 0.0,   // V rms at the input, every sample
    parameter real    NOISE_CONVERSION  = 0.0,   // V rms at the input, held from p1r
    parameter integer SEED              = 1,
    parameter real    VREF              = 1.5,
    parameter real    VMID              = 0.85
) (
    input  real                vin,
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic signed [16:0] offset,
    input  logic        [15:0] gain,
    output logic signed [16:0] result,
    output logic               done,
    output logic               busy,
    output logic               advance,
    output real                y1,
    output real                y2
);

    logic bit_in;
    logic mod_rst;

    artsig_logic core (
        .clk,
        .rst_n,
        .start,
        .bit_in,
        .offset,
        .gain,
        .result,
        .done,
        .busy,
        .mod_rst,
        .advance
    );

    // INPUT SAMPLE
    // The lint takes the seed of $dist_normal for a value that is written only.
    /* verilator lint_off UNUSEDSIGNAL */
    integer seed = SEED;
    /* verilator lint_on UNUSEDSIGNAL */

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    real held_noise;   // input-referred, drawn at p1r

    // No draw is made while a noise parameter is 0, so noiseless results stay exact.
    function automatic real u();
        real sample_noise = 0.0;
        if (NOISE_SAMPLE != 0.0)
            sample_noise = NOISE_SAMPLE * normal();
        return vin + sample_noise + held_noise - VMID;
    endfunction

    // MODULATOR
    real v;   // DAC level, +1 or -1

    assign bit_in = (v > 0.0);

    initial begin
        y1 = 0.0;
        y2 = 0.0;
        v = 1.0;
        held_noise = 0.0;
    end

    // One process serves both edges, so every state variable has a single driver. The
    // clock generator latches RST while CLK is low, so mod_rst at the rise is what p1r
    // sees, and the logic moves it only at the fall.
    always @(posedge clk or negedge clk) begin
        if (clk) begin
            // DECISION AT THE RISE
            if (mod_rst) begin
                y1 <= RESET1;
                y2 <= RESET2;
                v  <= 1.0;
                if (NOISE_CONVERSION != 0.0)
                    held_noise <= NOISE_CONVERSION * normal();
            end else begin
                v <= (y2 > COMPARATOR_OFFSET) ? 1.0 : -1.0;
            end
        end else begin
            // INTEGRATION AT THE FALL
            y1 <= (1.0 - LEAK1) * y1 + B1 * u() - A1 * VREF * v + STEP1;
            y2 <= (1.0 - LEAK2) * y2 + C1 * y1 - A2 * VREF * v + STEP2;
        end
    end

endmodule
