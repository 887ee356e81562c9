`timescale 1ns / 1ps

module logic_bench;

    localparam real    HALF_PERIOD      = 250.0;   // ns, 2 MHz
    localparam real    PERIOD           = 2.0 * HALF_PERIOD;
    localparam real    SETTLE           = 10.0;    // ns from an edge to the comparison
    localparam real    SWITCH_DELAY     = 100.0;   // ns from the rise of cycle 255 to the channel switch
    localparam integer CYCLES           = 256;
    localparam integer IDLE_CYCLES      = 12;
    localparam integer RELEASE_STAGES   = 2;       // falls that the release of rst_n takes to arrive
    localparam real    RELEASE_OFFSET   = 0.05;    // ns between a release and a CLK fall
    localparam integer CYCLE_LIMIT      = 16000;
    localparam integer MAX_CONVERSIONS  = 80;
    localparam real    VMID             = 0.85;
    localparam real    VREF             = 1.5;
    localparam real    FULL_CODE        = 32640.0;
    localparam real    VIN_LOW          = 0.2;     // specified input range
    localparam real    VIN_HIGH         = 1.5;
    localparam real    LIMIT_MV         = 1.0;
    localparam integer CODE_MAX         = 65535;
    localparam integer CODE_MIN         = -65536;
    localparam integer UNITY            = 32768;   // gain word of 1.0
    localparam integer OUTPUTS          = 5;
    localparam integer PRINTED_FAILURES = 10;      // a case

    // CASES
    localparam integer START_TIED_HIGH      = 0;
    localparam integer BACK_TO_BACK         = 1;
    localparam integer CHANNEL_SWITCH       = 2;
    localparam integer RANGE                = 3;
    localparam integer TRIM_EXTREMES        = 4;
    localparam integer START_DROP           = 5;
    localparam integer RESET_MID_CONVERSION = 6;
    localparam integer ADVANCE              = 7;
    localparam integer RESET_RELEASE        = 8;
    localparam integer CASES                = 9;

    string  names[0:CASES-1] = '{"start_tied_high", "back_to_back", "channel_switch", "range",
                                 "trim_extremes", "start_drop", "reset_mid_conversion", "advance",
                                 "reset_release"};
    integer case_checks[0:CASES-1];
    integer case_failures[0:CASES-1];
    integer current_case = START_TIED_HIGH;

    initial begin
        for (int i = 0; i < CASES; i++) begin
            case_checks[i] = 0;
            case_failures[i] = 0;
        end
    end

    // DUT
    logic               clk = 1'b0;
    logic               rst_n = 1'b1;   // released at power-up, so the registers start unknown
    logic               start = 1'b1;
    logic signed [16:0] offset = '0;
    logic        [15:0] gain = 16'(UNITY);
    real                vin = VMID;
    logic signed [16:0] result;
    logic               done;
    logic               busy;
    logic               advance;
    real                y1;
    real                y2;

    artsig_model model (
        .vin,
        .clk,
        .rst_n,
        .start,
        .offset,
        .gain,
        .result,
        .done,
        .busy,
        .advance,
        .y1,
        .y2
    );

    // Decision that the model feeds the logic, and the RST that it reads back
    wire decision = model.bit_in;
    wire mod_rst = model.mod_rst;

    always #(HALF_PERIOD) clk = ~clk;

    integer cycles = 0;

    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > CYCLE_LIMIT) begin
            $display("logic_bench: error: no end within %0d cycles, in case %s", CYCLE_LIMIT,
                     names[current_case]);
            $fatal(1);
        end
    end

    // CHECKS
    // Only the first failures of a case are printed, since a broken decimator fails thousands.
    task automatic tally(input integer which, input bit passed, input string message);
        case_checks[which] = case_checks[which] + 1;
        if (!passed) begin
            case_failures[which] = case_failures[which] + 1;
            if (case_failures[which] <= PRINTED_FAILURES)
                $display("logic_bench: fail: %s: %s", names[which], message);
        end
    endtask

    task automatic check_bit(input integer which, input string signal, input string moment,
                             input logic expected, input logic seen);
        if (seen === expected)
            tally(which, 1'b1, "");
        else
            tally(which, 1'b0, $sformatf("%s %s %s: expected %b, seen %b", signal, moment, where(),
                                         expected, seen));
    endtask

    task automatic check_code(input integer which, input string what, input integer expected,
                              input logic signed [16:0] seen);
        if (seen === 17'(expected))
            tally(which, 1'b1, "");
        else
            tally(which, 1'b0, $sformatf("%s: expected %0d, seen %0d", what, expected, seen));
    endtask

    task automatic check_count(input integer which, input string what, input integer expected,
                               input integer seen);
        tally(which, seen == expected, $sformatf("%s: expected %0d, seen %0d", what, expected, seen));
    endtask

    // PLAN OF CONVERSIONS
    // An entry's input goes on vin in cycle 255 of the conversion before it, while advance is
    // high, or at once when no conversion is under way. Its trim words are set in cycle 0 of its
    // own conversion. An entry at a distance sets the offset half a cycle before the result is
    // taken, from the raw that the bench formed, so that raw - offset is exactly that distance.
    integer plan_count = 0;
    integer plan_next = 0;
    integer plan_case[0:MAX_CONVERSIONS-1];
    real    plan_vin[0:MAX_CONVERSIONS-1];
    integer plan_offset[0:MAX_CONVERSIONS-1];
    integer plan_gain[0:MAX_CONVERSIONS-1];
    bit     plan_from_raw[0:MAX_CONVERSIONS-1];
    integer plan_distance[0:MAX_CONVERSIONS-1];   // raw - offset
    bit     plan_checked[0:MAX_CONVERSIONS-1];    // the result has a known value
    integer plan_expected[0:MAX_CONVERSIONS-1];
    bit     plan_applied[0:MAX_CONVERSIONS-1];
    integer plan_conversion[0:MAX_CONVERSIONS-1];

    // REFERENCE
    // The expected outputs follow the timing of the architecture: RST from the fall of cycle 255
    // to the fall of cycle 0, busy from the fall that starts a conversion to the fall of cycle
    // 255, and done, result and advance moved at rises. Nothing here reads the logic's registers.
    bit                 armed = 1'b0;        // rst_n has been asserted once
    bit                 reset_window = 1'b0; // from rst_n until the first cycle 0 after it
    integer             cycle_now = -1;      // cycle of the clock period under way, -1 while idle
    integer             cycle_next = -1;
    integer             idle_left = 0;
    integer             release_left = 0;    // falls until the release reaches the sequencer
    bit                 decisions[0:CYCLES-1];
    bit                 pending = 1'b0;      // a raw waits for the next rise
    integer             pending_index = -1;
    integer             captured = -1;       // conversion whose result the last rise took
    integer             latest_raw = 0;
    integer             running = -1;        // conversion between its cycle 0 and cycle 255
    logic signed [16:0] expected_result;
    logic               expected_done;
    logic               expected_busy;
    logic               expected_mod_rst;
    logic               expected_advance;
    event               conversion_started;  // fall of cycle 0
    event               final_cycle;         // rise of cycle 255
    event               raw_ready;           // fall of cycle 255
    event               result_taken;        // comparison after the rise that took a result
    event               entry_applied;

    // Conversions, in the order they start
    integer started = 0;
    integer finished = 0;
    integer conversion_case[0:MAX_CONVERSIONS-1];
    integer conversion_entry[0:MAX_CONVERSIONS-1];
    real    conversion_vin[0:MAX_CONVERSIONS-1];
    real    conversion_done_time[0:MAX_CONVERSIONS-1];
    bit     conversion_moved[0:MAX_CONVERSIONS-1];     // vin changed before cycle 255
    bit     conversion_finished[0:MAX_CONVERSIONS-1];
    bit     conversion_aborted[0:MAX_CONVERSIONS-1];   // by rst_n
    integer conversion_raw[0:MAX_CONVERSIONS-1];
    integer conversion_offset[0:MAX_CONVERSIONS-1];
    integer conversion_gain[0:MAX_CONVERSIONS-1];
    integer conversion_expected[0:MAX_CONVERSIONS-1];
    integer conversion_seen[0:MAX_CONVERSIONS-1];

    initial begin
        for (int k = 0; k < MAX_CONVERSIONS; k++) begin
            conversion_finished[k] = 1'b0;
            conversion_aborted[k] = 1'b0;
            conversion_moved[k] = 1'b0;
        end
    end

    function automatic string where();
        return $sformatf("at %0.1f ns (cycle %0d of the reference)", $realtime, cycle_now);
    endfunction

    // raw = S2 + 2 S1, S1 = sum v[i] (i < 256), S2 = sum (255 - i) v[i] (i < 255)
    function automatic integer decimate();
        integer first = 0;
        integer second = 0;
        integer v;
        for (int i = 0; i < CYCLES; i++) begin
            v = decisions[i] ? 1 : -1;
            first = first + v;
            if (i < CYCLES - 1)
                second = second + (CYCLES - 1 - i) * v;
        end
        return second + 2 * first;
    endfunction

    // out = (raw - offset) * gain / 2^15, exact halves rounded up, saturated to 17 bits
    function automatic integer trim(input integer raw, input integer offset_word,
                                    input integer gain_word);
        real scaled;
        scaled = $floor(real'(raw - offset_word) * real'(gain_word) / real'(UNITY) + 0.5);
        if (scaled > real'(CODE_MAX))
            return CODE_MAX;
        if (scaled < real'(CODE_MIN))
            return CODE_MIN;
        return integer'(scaled);
    endfunction

    function automatic integer ideal_code(input real voltage);
        return integer'($floor((voltage - VMID) * FULL_CODE / VREF + 0.5));
    endfunction

    // Checks count against the case of the latest conversion, or of the stimulus until the first
    // conversion and from rst_n to the next cycle 0
    function automatic integer label();
        if (started > 0 && !reset_window)
            return conversion_case[started - 1];
        return current_case;
    endfunction

    integer applied_entry = -1;   // plan entry on vin, until a conversion takes it

    task automatic reference_fall();
        integer k;
        if (release_left > 0) begin
            release_left = release_left - 1;
        end else if (cycle_now >= 0) begin
            decisions[cycle_now] = decision;
            if (cycle_now == 0) begin
                k = started;
                started = started + 1;
                running = k;
                conversion_vin[k] = vin;
                conversion_entry[k] = applied_entry;
                conversion_case[k] = current_case;
                if (applied_entry >= 0) begin
                    conversion_case[k] = plan_case[applied_entry];
                    plan_conversion[applied_entry] = k;
                    applied_entry = -1;
                end
                -> conversion_started;
            end else if (cycle_now < CYCLES - 1 && vin != conversion_vin[running]) begin
                conversion_moved[running] = 1'b1;
            end

            if (cycle_now == CYCLES - 1) begin
                latest_raw = decimate();
                conversion_raw[running] = latest_raw;
                pending = 1'b1;
                pending_index = running;
                running = -1;
                cycle_next = (start === 1'b1) ? 0 : -1;
                -> raw_ready;
            end else begin
                cycle_next = cycle_now + 1;
            end
        end else if (idle_left > 0) begin
            idle_left = idle_left - 1;
        end else if (start === 1'b1) begin
            cycle_next = 0;
        end
        expected_busy = (cycle_next >= 0);
        expected_mod_rst = (cycle_next <= 0);
    endtask

    task automatic reference_rise();
        cycle_now = cycle_next;
        expected_advance = (cycle_now == CYCLES - 1);
        expected_done = pending;
        if (pending) begin
            conversion_offset[pending_index] = offset;
            conversion_gain[pending_index] = gain;
            conversion_expected[pending_index] = trim(conversion_raw[pending_index], offset, gain);
            expected_result = 17'(conversion_expected[pending_index]);
            captured = pending_index;
            pending = 1'b0;
        end
        if (cycle_now == 0)
            reset_window = 1'b0;
        if (cycle_now == CYCLES - 1)
            -> final_cycle;
    endtask

    task automatic reference_reset();
        if (running >= 0)
            conversion_aborted[running] = 1'b1;
        if (pending)
            conversion_aborted[pending_index] = 1'b1;
        armed = 1'b1;
        reset_window = 1'b1;
        cycle_now = -1;
        cycle_next = -1;
        idle_left = IDLE_CYCLES;
        release_left = RELEASE_STAGES;
        pending = 1'b0;
        running = -1;
        captured = -1;
        expected_result = '0;
        expected_done = 1'b0;
        expected_busy = 1'b0;
        expected_mod_rst = 1'b1;
        expected_advance = 1'b0;
    endtask

    // RESET TEST
    // Each output is tested on its own, because $isunknown of a concatenation is wrong in Icarus 13.
    integer unknown_before_reset = 0;
    bit     unknown_seen[0:OUTPUTS-1] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
    string  output_names[0:OUTPUTS-1] = '{"result", "done", "busy", "mod_rst", "advance"};

    function automatic bit unknown(input integer index);
        case (index)
            0: return $isunknown(result);
            1: return $isunknown(done);
            2: return $isunknown(busy);
            3: return $isunknown(mod_rst);
            default: return $isunknown(advance);
        endcase
    endfunction

    task automatic sample_unknown();
        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown(i) && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                $display("logic_bench: unknown output: %s %s", output_names[i], where());
            end
        end
    endtask

    function automatic integer unknown_outputs();
        integer count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            count = count + unknown_seen[i];
        return count;
    endfunction

    // COMPARISON AT EVERY EDGE
    task automatic compare_outputs(input string moment);
        integer which;
        which = label();
        sample_unknown();
        check_bit(which, "busy", moment, expected_busy, busy);
        check_bit(which, "mod_rst", moment, expected_mod_rst, mod_rst);
        check_bit(ADVANCE, "advance", moment, expected_advance, advance);
        check_bit(which, "done", moment, expected_done, done);
        if (captured >= 0) begin
            check_code(conversion_case[captured],
                       $sformatf("result of conversion %0d (vin %0.3f V, raw %0d, offset %0d, gain %0d)",
                                 captured, conversion_vin[captured], conversion_raw[captured],
                                 conversion_offset[captured], conversion_gain[captured]),
                       conversion_expected[captured], result);
            conversion_seen[captured] = result;
            conversion_done_time[captured] = $realtime - SETTLE;
            conversion_finished[captured] = 1'b1;
            finished = finished + 1;
            captured = -1;
            -> result_taken;
        end else begin
            check_code(which, $sformatf("result %s %s", moment, where()), expected_result, result);
        end
    endtask

    always @(negedge clk) begin
        if (armed && rst_n === 1'b1)
            reference_fall();
        #(SETTLE);
        if (armed)
            compare_outputs("after the fall");
    end

    always @(posedge clk) begin
        if (armed && rst_n === 1'b1)
            reference_rise();
        #(SETTLE);
        if (armed)
            compare_outputs("after the rise");
    end

    always @(negedge rst_n) begin
        reference_reset();
        #(SETTLE);
        compare_outputs("after rst_n fell");
    end

    always @(posedge rst_n) begin
        if (armed) begin
            #(SETTLE);
            compare_outputs("after rst_n rose");
        end
    end

    // PLANNER
    task automatic plan(input integer which, input real channel, input integer offset_word = 0,
                        input integer gain_word = UNITY);
        plan_case[plan_count] = which;
        plan_vin[plan_count] = channel;
        plan_offset[plan_count] = offset_word;
        plan_gain[plan_count] = gain_word;
        plan_from_raw[plan_count] = 1'b0;
        plan_distance[plan_count] = 0;
        plan_checked[plan_count] = 1'b0;
        plan_expected[plan_count] = 0;
        plan_applied[plan_count] = 1'b0;
        plan_conversion[plan_count] = -1;
        plan_count = plan_count + 1;
    endtask

    task automatic plan_known(input integer which, input real channel, input integer offset_word,
                              input integer gain_word, input integer expected);
        plan(which, channel, offset_word, gain_word);
        plan_checked[plan_count - 1] = 1'b1;
        plan_expected[plan_count - 1] = expected;
    endtask

    task automatic plan_at_distance(input integer which, input real channel, input integer gain_word,
                                    input integer distance, input integer expected);
        plan_known(which, channel, 0, gain_word, expected);
        plan_from_raw[plan_count - 1] = 1'b1;
        plan_distance[plan_count - 1] = distance;
    endtask

    bit     distance_armed = 1'b0;
    integer distance = 0;

    always begin : planner
        integer entry;
        wait (plan_next < plan_count);
        entry = plan_next;
        plan_next = plan_next + 1;
        if (cycle_now >= 0) begin
            @(final_cycle);
            #(SWITCH_DELAY);
            check_bit(CHANNEL_SWITCH, "advance", "at the channel switch", 1'b1, advance);
        end
        vin = plan_vin[entry];
        applied_entry = entry;
        plan_applied[entry] = 1'b1;
        -> entry_applied;

        @(conversion_started);
        #(HALF_PERIOD / 2.0);
        gain = 16'(plan_gain[entry]);
        if (plan_from_raw[entry]) begin
            distance = plan_distance[entry];
            distance_armed = 1'b1;
        end else begin
            offset = 17'(plan_offset[entry]);
        end
    end

    always @(raw_ready) begin
        integer word;
        if (distance_armed) begin
            #(HALF_PERIOD / 2.0);
            word = latest_raw - distance;
            tally(TRIM_EXTREMES, word >= CODE_MIN && word <= CODE_MAX,
                  $sformatf("offset word %0d for raw %0d is outside the 17-bit range", word, latest_raw));
            offset = 17'(word);
            distance_armed = 1'b0;
        end
    end

    // STIMULUS HELPERS
    task automatic mid_p1();
        @(posedge clk);
        #(HALF_PERIOD / 2.0);
    endtask

    task automatic mid_p2();
        @(negedge clk);
        #(HALF_PERIOD / 2.0);
    endtask

    // Waits on events, since a wait on an array word is sensitive to the whole array
    task automatic wait_applied(input integer entry);
        while (!plan_applied[entry])
            @(entry_applied);
    endtask

    task automatic wait_converting(input integer entry);
        while (plan_conversion[entry] < 0)
            @(conversion_started);
    endtask

    task automatic wait_finished(input integer k);
        while (!conversion_finished[k])
            @(result_taken);
    endtask

    // Middle of p1 of the given cycle of the reference
    task automatic wait_cycle(input integer target);
        do begin
            @(posedge clk);
            #(1.0);
        end while (cycle_now != target);
        #(HALF_PERIOD / 2.0 - 1.0);
    endtask

    // Counted from the outputs alone: after rst_n rises, busy stays low for exactly the release
    // stages and the idle count of falls, and RST covers every rise until cycle 0. A release in
    // p2 sees one rise more than a release in p1.
    task automatic measure_idle(input integer which, input integer expected_rises);
        integer low_falls = 0;
        integer rises = 0;
        integer edges = 0;
        while (busy !== 1'b1 && edges < 4 * (IDLE_CYCLES + RELEASE_STAGES)) begin
            @(clk);
            edges = edges + 1;
            if (clk === 1'b1) begin
                if (mod_rst === 1'b1)
                    rises = rises + 1;
            end else begin
                #(SETTLE);
                if (busy !== 1'b1)
                    low_falls = low_falls + 1;
            end
        end
        check_count(which, "falls with busy low after rst_n rose", RELEASE_STAGES + IDLE_CYCLES, low_falls);
        check_count(which, "rises with RST asserted before cycle 0", RELEASE_STAGES + expected_rises, rises);
    endtask

    // JUDGEMENT OF THE FINISHED CONVERSIONS
    task automatic judge();
        integer entry;
        integer which;
        integer previous;
        integer k;
        bit     back_to_back_seen;
        real    error_mv;

        for (k = 0; k < started; k++) begin
            which = conversion_case[k];
            entry = conversion_entry[k];
            check_count(which, $sformatf("changes of vin before cycle 255 of conversion %0d", k), 0,
                        conversion_moved[k]);
            if (!conversion_finished[k])
                continue;

            // Within 1 mV of the ideal code at unity trim
            if (conversion_offset[k] == 0 && conversion_gain[k] == UNITY &&
                conversion_vin[k] > VIN_LOW - 1.0e-9 && conversion_vin[k] < VIN_HIGH + 1.0e-9) begin
                error_mv = 1000.0 * ((conversion_seen[k] - ideal_code(conversion_vin[k])) * VREF / FULL_CODE);
                tally(which, error_mv >= -LIMIT_MV && error_mv <= LIMIT_MV,
                      $sformatf("error of conversion %0d at %0.3f V: expected within %0.1f mV, seen %0.3f mV",
                                k, conversion_vin[k], LIMIT_MV, error_mv));
            end

            if (entry >= 0 && plan_checked[entry])
                check_count(which, $sformatf("result of conversion %0d at %0.3f V, offset %0d, gain %0d",
                                             k, conversion_vin[k], conversion_offset[k], conversion_gain[k]),
                            plan_expected[entry], conversion_seen[k]);
        end

        // Every entry converted, unless rst_n cut its conversion short
        for (int e = 0; e < plan_count; e++) begin
            k = plan_conversion[e];
            tally(plan_case[e], k >= 0 && (conversion_finished[k] || conversion_aborted[k]),
                  $sformatf("plan entry %0d at %0.3f V: expected a result, seen none", e, plan_vin[e]));
        end

        // Range: monotonic, with the sign of vin - VMID
        previous = -1;
        for (k = 0; k < started; k++) begin
            if (conversion_case[k] != RANGE || !conversion_finished[k])
                continue;
            tally(RANGE, (conversion_seen[k] > 0) == (conversion_vin[k] > VMID),
                  $sformatf("sign of the result at %0.3f V: expected %s, seen %0d", conversion_vin[k],
                            conversion_vin[k] > VMID ? "positive" : "negative", conversion_seen[k]));
            if (previous >= 0)
                tally(RANGE, conversion_seen[k] > conversion_seen[previous],
                      $sformatf("result at %0.3f V: expected above %0d (at %0.3f V), seen %0d",
                                conversion_vin[k], conversion_seen[previous], conversion_vin[previous],
                                conversion_seen[k]));
            previous = k;
        end

        // Back to back: one result every 256 cycles
        back_to_back_seen = 1'b0;
        for (k = 1; k < started; k++) begin
            if (conversion_case[k] != BACK_TO_BACK || !conversion_finished[k])
                continue;
            back_to_back_seen = 1'b1;
            tally(BACK_TO_BACK, conversion_finished[k - 1] &&
                                conversion_done_time[k] - conversion_done_time[k - 1] == CYCLES * PERIOD,
                  $sformatf("done of conversion %0d: expected %0.1f ns after that of conversion %0d, seen %0.1f ns",
                            k, CYCLES * PERIOD, k - 1, conversion_done_time[k] - conversion_done_time[k - 1]));
        end
        tally(BACK_TO_BACK, back_to_back_seen, "back-to-back conversions: expected some, seen none");
    endtask

    // STIMULUS
    initial begin : stimulus
        integer entry;
        integer k;
        integer total_checks;
        integer total_failures;

        // Unknown start, then rst_n with START tied high
        #(1.0);
        for (int i = 0; i < OUTPUTS; i++)
            unknown_before_reset = unknown_before_reset + unknown(i);
        repeat (2) mid_p2();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(HALF_PERIOD / 2.0);
        rst_n = 1'b1;
        measure_idle(START_TIED_HIGH, IDLE_CYCLES);
        wait (started > 0);
        mid_p2();

        // BACK TO BACK
        repeat (3) plan(BACK_TO_BACK, 1.1);

        // CHANNELS SWITCHED ON ADVANCE
        plan(CHANNEL_SWITCH, 0.2);
        plan(CHANNEL_SWITCH, 1.5);
        plan(CHANNEL_SWITCH, 0.2);
        plan(CHANNEL_SWITCH, 0.85);
        plan(CHANNEL_SWITCH, 1.3);
        plan(CHANNEL_SWITCH, 0.45);

        // RANGE AND BEYOND
        for (int step = 0; step <= 17; step++)
            plan(RANGE, 0.1 * step);

        // TRIM WORDS AT THEIR EXTREMES
        plan_known(TRIM_EXTREMES, 1.7, CODE_MIN, 65535, CODE_MAX);
        plan_known(TRIM_EXTREMES, 0.0, CODE_MAX, 65535, CODE_MIN);
        plan_known(TRIM_EXTREMES, 0.85, CODE_MIN, 65535, CODE_MAX);
        plan_known(TRIM_EXTREMES, 1.0, CODE_MIN, UNITY, CODE_MAX);
        plan_known(TRIM_EXTREMES, 0.7, CODE_MAX, UNITY, CODE_MIN);
        plan(TRIM_EXTREMES, 1.7, 0, 65535);
        plan(TRIM_EXTREMES, 0.0, 0, 65535);
        plan_known(TRIM_EXTREMES, 1.5, CODE_MAX, 0, 0);
        plan_known(TRIM_EXTREMES, 0.2, CODE_MIN, 0, 0);
        plan(TRIM_EXTREMES, 1.7, CODE_MIN, 1);
        plan(TRIM_EXTREMES, 0.0, CODE_MAX, 1);

        // Exact distances from the limits at unity gain, where a missing saturation would wrap
        plan_at_distance(TRIM_EXTREMES, 1.2, UNITY, 65535, CODE_MAX);
        plan_at_distance(TRIM_EXTREMES, 1.2, UNITY, 65536, CODE_MAX);
        plan_at_distance(TRIM_EXTREMES, 0.5, UNITY, -65536, CODE_MIN);
        plan_at_distance(TRIM_EXTREMES, 0.5, UNITY, -65537, CODE_MIN);

        // Exact halves at a gain of 0.5 round up
        plan_at_distance(TRIM_EXTREMES, 0.9, 16384, 3, 2);
        plan_at_distance(TRIM_EXTREMES, 0.8, 16384, -3, -1);

        // START DROPPED IN MID-CONVERSION
        plan(START_DROP, 0.6);
        entry = plan_count - 1;
        wait_converting(entry);
        current_case = START_DROP;
        k = plan_conversion[entry];
        wait_cycle(100);
        start = 1'b0;
        wait_finished(k);
        repeat (20) @(posedge clk);

        // Restart without idle count, then drop START in cycle 255
        plan(START_DROP, 1.4);
        entry = plan_count - 1;
        wait_applied(entry);
        mid_p1();
        start = 1'b1;
        @(negedge clk);
        #(SETTLE);
        check_bit(START_DROP, "busy", "after the first fall with START high", 1'b1, busy);
        wait_converting(entry);
        k = plan_conversion[entry];
        wait_cycle(CYCLES - 1);
        start = 1'b0;
        wait_finished(k);
        repeat (5) @(posedge clk);

        // RESET IN MID-CONVERSION
        // First in p2 of cycle 130, released in p2
        current_case = RESET_MID_CONVERSION;
        plan(RESET_MID_CONVERSION, 0.3);
        entry = plan_count - 1;
        wait_applied(entry);
        mid_p1();
        start = 1'b1;
        wait_converting(entry);
        wait_cycle(130);
        #(HALF_PERIOD);
        rst_n = 1'b0;
        repeat (2) mid_p2();
        rst_n = 1'b1;
        measure_idle(RESET_MID_CONVERSION, IDLE_CYCLES + 1);
        k = started;
        wait_finished(k);

        // Then in p1 of cycle 255, while advance is high, released in p1
        wait (started > k + 1);
        wait_cycle(CYCLES - 1);
        check_bit(RESET_MID_CONVERSION, "advance", "before rst_n fell in cycle 255", 1'b1, advance);
        rst_n = 1'b0;
        mid_p1();
        rst_n = 1'b1;
        measure_idle(RESET_MID_CONVERSION, IDLE_CYCLES);
        k = started;
        wait (started > k);
        wait_cycle(50);
        start = 1'b0;
        wait_finished(k);
        repeat (5) @(posedge clk);

        // RESET RELEASED AT A CLK FALL
        // Released just before a fall and then just after one, inside the removal window that the
        // idle counter would have without the release stages. START stays high.
        current_case = RESET_RELEASE;
        mid_p2();
        start = 1'b1;
        rst_n = 1'b0;
        @(posedge clk);
        #(HALF_PERIOD - RELEASE_OFFSET);
        rst_n = 1'b1;
        measure_idle(RESET_RELEASE, IDLE_CYCLES);
        k = started;
        wait (started > k);
        wait_cycle(20);
        rst_n = 1'b0;
        @(negedge clk);
        #(RELEASE_OFFSET);
        rst_n = 1'b1;
        measure_idle(RESET_RELEASE, IDLE_CYCLES + 1);
        k = started;
        wait (started > k);
        wait_cycle(50);
        start = 1'b0;
        wait_finished(k);
        repeat (5) @(posedge clk);

        // SUMMARY
        judge();
        total_checks = 0;
        total_failures = 0;
        for (int i = 0; i < CASES; i++) begin
            $display("logic_bench: case %s: %0d checks, %0d failed", names[i], case_checks[i],
                     case_failures[i]);
            total_checks = total_checks + case_checks[i];
            total_failures = total_failures + case_failures[i];
        end
        $display("logic_bench: conversions: %0d started, %0d finished", started, finished);
        $display("logic_bench: cycles: %0d", cycles);
        $display("logic_bench: unknown before reset: %0d of %0d", unknown_before_reset, OUTPUTS);
        $display("logic_bench: unknown after reset: %0d", unknown_outputs());
        $display("logic_bench: checks: %0d", total_checks);
        $display("logic_bench: failures: %0d", total_failures);
        $display("logic_bench: finished");
        $finish(0);
    end

endmodule
