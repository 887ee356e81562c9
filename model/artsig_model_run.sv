// Batch conversions of a list of inputs on the real-number modulator model.
`timescale 1ns / 1ps

module artsig_model_run #(
    parameter real    B1                = 0.3,
    parameter real    A1                = 0.3,
    parameter real    C1                = 0.5,
    parameter real    A2                = 0.3,
    parameter real    LEAK1             = 0.0,
    parameter real    LEAK2             = 0.0,
    parameter real    STEP1             = 0.0,
    parameter real    STEP2             = 0.0,
    parameter real    RESET1            = 0.0,
    parameter real    RESET2            = 0.0,
    parameter real    COMPARATOR_OFFSET = 0.0,
    parameter real    NOISE_SAMPLE      = 0.0,
    parameter real    NOISE_CONVERSION  = 0.0,
    parameter integer SEED              = 1,
    parameter real    VREF              = 1.5,
    parameter real    VMID              = 0.85
);

    localparam real    HALF_PERIOD = 250.0;   // ns, 2 MHz
    localparam integer CYCLES      = 256;
    localparam integer CYCLE_LIMIT = 400;     // cycles allowed for one result, idle cycles included

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic signed [16:0] offset;
    logic        [15:0] gain;
    logic signed [16:0] result;
    logic               done;
    logic               busy;
    logic               advance;
    real                vin;
    real                y1;
    real                y2;

    artsig_model #(
        .B1(B1), .A1(A1), .C1(C1), .A2(A2),
        .LEAK1(LEAK1), .LEAK2(LEAK2),
        .STEP1(STEP1), .STEP2(STEP2),
        .RESET1(RESET1), .RESET2(RESET2),
        .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
        .NOISE_SAMPLE(NOISE_SAMPLE), .NOISE_CONVERSION(NOISE_CONVERSION), .SEED(SEED),
        .VREF(VREF), .VMID(VMID)
    ) model (
        .vin,
        .clk,
        .rst_n,
        .start(1'b1),
        .offset,
        .gain,
        .result,
        .done,
        .busy,
        .advance,
        .y1,
        .y2
    );

    task automatic fail(input string message);
        $display("model: error: %s", message);
        $fatal(1);
    endtask

    // INPUTS AND TRIM WORDS
    real    inputs[$];
    integer applied = 0;   // index of the input on vin

    initial begin
        string  path;
        string  line;
        string  rest;
        integer file;
        integer number;
        integer offset_word;
        integer gain_word;
        real    value;

        if (!$value$plusargs("inputs=%s", path))
            fail("no +inputs=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            fail($sformatf("cannot open %s", path));
        number = 0;
        while ($fgets(line, file) != 0) begin
            number = number + 1;
            if ($sscanf(line, "%f %s", value, rest) == 1)
                inputs.push_back(value);
            else if ($sscanf(line, "%s", rest) == 1)
                fail($sformatf("%s:%0d: not a voltage", path, number));
        end
        $fclose(file);
        if (inputs.size() == 0)
            fail($sformatf("no input in %s", path));

        if (!$value$plusargs("offset=%d", offset_word))
            offset_word = 0;
        if (!$value$plusargs("gain=%d", gain_word))
            gain_word = 32768;
        if (offset_word < -65536 || offset_word > 65535)
            fail($sformatf("offset %0d is out of range", offset_word));
        if (gain_word < 0 || gain_word > 65535)
            fail($sformatf("gain %0d is out of range", gain_word));
        offset = 17'(offset_word);
        gain = 16'(gain_word);

        vin = inputs[0];
    end

    // The sample of the cycle in which advance rises has no weight.
    always @(posedge advance) begin
        if (applied + 1 < inputs.size()) begin
            applied = applied + 1;
            vin = inputs[applied];
        end
    end

    // CLOCK AND RESET
    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
    end

    // PEAKS
    // The integrators update at the fall, so their new values are read at the next rise,
    // where a reset phase has not yet overwritten them.
    logic   updated = 1'b0;   // the last fall was a cycle of a conversion
    integer waited = 0;       // cycles since the last result
    real    y1_min = 1.0e30;
    real    y1_max = -1.0e30;
    real    y2_min = 1.0e30;
    real    y2_max = -1.0e30;

    always @(posedge clk) begin
        if (updated) begin
            if (y1 < y1_min) y1_min = y1;
            if (y1 > y1_max) y1_max = y1;
            if (y2 < y2_min) y2_min = y2;
            if (y2 > y2_max) y2_max = y2;
        end

        waited = waited + 1;
        if (waited > CYCLE_LIMIT)
            fail($sformatf("no result within %0d cycles", CYCLE_LIMIT));
    end

    // RESULTS
    // A result is read at the fall after done rises, which is cycle 0 of the next
    // conversion, so it is printed before that cycle is counted.
    integer conversions = 0;
    integer cycle = 0;        // cycle of the running conversion
    real    converted_vin;

    always @(negedge clk) begin
        if (done) begin
            $display("conversion %0d vin %.6f result %0d y1_min %.6f y1_max %.6f y2_min %.6f y2_max %.6f",
                     conversions, converted_vin, result, y1_min, y1_max, y2_min, y2_max);
            conversions = conversions + 1;
            waited = 0;
            y1_min = 1.0e30;
            y1_max = -1.0e30;
            y2_min = 1.0e30;
            y2_max = -1.0e30;
            if (conversions == inputs.size()) begin
                $display("model: %0d conversions", conversions);
                $finish(0);
            end
        end

        updated = busy;
        if (busy) begin
            if (cycle == 0)
                converted_vin = vin;
            cycle = (cycle + 1) % CYCLES;
        end
    end

endmodule
