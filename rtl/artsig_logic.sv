// Sequencer, cascade-of-two-integrators decimator and trim of the Artsig converter.
`timescale 1ns / 1ps

module artsig_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               bit_in,   // comparator decision, 1 for v = +1
    input  logic signed [16:0] offset,   // raw codes, two's complement
    input  logic        [15:0] gain,     // Q1.15, 16'h8000 = 1.0
    output logic signed [16:0] result,
    output logic               done,
    output logic               busy,
    output logic               mod_rst,
    output logic               advance   // input may switch channel: the sample of this cycle has no weight
);

    localparam int unsigned CYCLES = 256;
    // The SC CMFB of OTA1 takes 11 cycles from the supply rail at the fast corner, and one more is margin.
    localparam int unsigned IDLE_CYCLES = 12;
    localparam int unsigned IDLE_WIDTH = $clog2(IDLE_CYCLES + 1);

    // RESET RELEASE
    // rst_n is asserted asynchronously and released through two negative-edge stages. A release
    // inside the removal window of a CLK fall could otherwise leave each bit of the idle count
    // either way and start a conversion before the CMFB has settled.
    logic [1:0] release_stages;
    logic       rst_sync_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            release_stages <= 2'b00;
        else
            release_stages <= {release_stages[0], 1'b1};
    end

    assign rst_sync_n = release_stages[1];

    // NEGATIVE EDGE: SEQUENCER AND DECIMATOR
    // Sampling at the falling edge reads the decision that the comparator made at the
    // rise of p1, and moves mod_rst only while p2 is high, as the clock generator expects.
    logic        [7:0]  cycle;
    logic signed [9:0]  sum1;     // S1, within +-256
    logic signed [16:0] sum2;     // S2, within +-32640
    logic signed [17:0] raw;      // S2 + 2 S1, within +-33152
    logic               ready;    // raw holds a finished conversion
    logic signed [9:0]  vote;
    logic               last;
    logic [IDLE_WIDTH-1:0] idle;  // idle cycles left after the release

    assign vote = bit_in ? 10'sd1 : -10'sd1;
    assign last = (cycle == 8'(CYCLES - 1));

    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            cycle   <= '0;
            sum1    <= '0;
            sum2    <= '0;
            raw     <= '0;
            ready   <= 1'b0;
            busy    <= 1'b0;
            mod_rst <= 1'b1;
            idle    <= IDLE_WIDTH'(IDLE_CYCLES);
        end else begin
            ready <= 1'b0;
            if (!busy) begin
                mod_rst <= 1'b1;
                // START is ignored until the idle count has run out, since a hub may tie it high.
                if (idle != '0) begin
                    idle <= idle - 1'b1;
                end else if (start) begin
                    busy  <= 1'b1;
                    cycle <= '0;
                end
            end else begin
                if (cycle == 8'd0) begin
                    sum1    <= vote;
                    sum2    <= '0;
                    mod_rst <= 1'b0;
                end else begin
                    sum1 <= sum1 + vote;
                    sum2 <= sum2 + 17'(sum1);
                end

                if (last) begin
                    raw     <= 18'(sum2) + 18'(sum1) * 18'sd3 + 18'(vote) * 18'sd2;
                    ready   <= 1'b1;
                    mod_rst <= 1'b1;
                    busy    <= start;
                end
                cycle <= cycle + 8'd1;
            end
        end
    end

    // TRIM
    // out = (raw - offset) * gain, rounded to nearest and saturated to 17 bits.
    logic signed [18:0] shifted;
    logic signed [35:0] product;
    logic signed [35:0] rounded;
    logic signed [16:0] trimmed;

    assign shifted = 19'(raw) - 19'(offset);
    assign product = 36'(shifted) * $signed({1'b0, gain});
    assign rounded = (product + 36'sd16384) >>> 15;

    assign trimmed = (rounded > 36'sd65535)  ? 17'sd65535 :
                     (rounded < -36'sd65536) ? -17'sd65536 :
                                               rounded[16:0];

    // POSITIVE EDGE: OUTPUTS
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            result  <= '0;
            done    <= 1'b0;
            advance <= 1'b0;
        end else begin
            done    <= ready;
            advance <= busy && last;
            if (ready)
                result <= trimmed;
        end
    end

endmodule
