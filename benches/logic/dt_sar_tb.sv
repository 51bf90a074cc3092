// Self-checking bench of dt_sar against its reference model and a behavioural array.

`timescale 1ns / 1ps

module dt_sar_tb;

    localparam real PERIOD = 500.0;
    localparam int SEQUENCE_CYCLES = 21;
    localparam int SUM_CYCLES = 9 * SEQUENCE_CYCLES;
    localparam real SETTLE_NS = 20000.0;
    localparam real SAMPLE_NS = 8 * PERIOD;
    localparam int FORCE_DELAY_CYCLES = 19;   // test_en seen to the first forced compare

    // INPUTS
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b1;
    logic       run = 1'b0;
    logic       test_en = 1'b0;
    logic [9:0] test_code = '0;
    logic       dem_fix = 1'b0;
    logic [3:0] dem_sel = '0;
    logic       decision = 1'b0;

    // DESIGN AND MODEL
    logic [8:0]  design_sel, model_sel;
    logic        design_top_rst, model_top_rst;
    logic [9:0]  design_dac, model_dac;
    logic        design_latch_clk, model_latch_clk;
    logic        design_bias_en, model_bias_en;
    logic [9:0]  design_code, model_code;
    logic        design_code_valid, model_code_valid;
    logic [13:0] design_sum, model_sum;
    logic        design_sum_valid, model_sum_valid;
    logic [3:0]  design_pointer, model_pointer;
    logic        design_test_decision, model_test_decision;

    dt_sar dut (
        .clk, .rst_n, .enable, .run, .test_en, .test_code, .dem_fix, .dem_sel, .decision,
        .sel(design_sel), .top_rst(design_top_rst), .dac(design_dac), .latch_clk(design_latch_clk),
        .bias_en(design_bias_en),
        .code(design_code), .code_valid(design_code_valid), .sum(design_sum), .sum_valid(design_sum_valid),
        .pointer(design_pointer), .test_decision(design_test_decision)
    );

    dt_sar_model model (
        .clk, .rst_n, .enable, .run, .test_en, .test_code, .dem_fix, .dem_sel, .decision,
        .sel(model_sel), .top_rst(model_top_rst), .dac(model_dac), .latch_clk(model_latch_clk),
        .bias_en(model_bias_en),
        .code(model_code), .code_valid(model_code_valid), .sum(model_sum), .sum_valid(model_sum_valid),
        .pointer(model_pointer), .test_decision(model_test_decision)
    );

    always #(PERIOD / 2) clk = ~clk;

    // CHECK COUNTS
    int checks = 0;
    int failures = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= 40)
            $display("FAIL %0t ns: %s", $time, what);
    endtask

    task automatic expect_that(input bit condition, input string what);
        checks = checks + 1;
        if (!condition)
            fail(what);
    endtask

    // MODEL COMPARISON
    // Every output is compared twice a cycle, with the clock high and with it low, so latch_clk is seen
    // both idle and firing.
    bit comparing = 1'b0;

    task automatic compare(input string name, input logic [13:0] got, input logic [13:0] want);
        checks = checks + 1;
        if (got !== want)
            fail($sformatf("%s design %h model %h", name, got, want));
    endtask

    task automatic compare_all;
        compare("sel", design_sel, model_sel);
        compare("top_rst", design_top_rst, model_top_rst);
        compare("dac", design_dac, model_dac);
        compare("latch_clk", design_latch_clk, model_latch_clk);
        compare("bias_en", design_bias_en, model_bias_en);
        compare("code", design_code, model_code);
        compare("code_valid", design_code_valid, model_code_valid);
        compare("sum", design_sum, model_sum);
        compare("sum_valid", design_sum_valid, model_sum_valid);
        compare("pointer", design_pointer, model_pointer);
        compare("test_decision", design_test_decision, model_test_decision);
    endtask

    always @(posedge clk) begin
        if (comparing) begin
            #(PERIOD / 4);
            compare_all();
            #(PERIOD / 2);
            compare_all();
        end
    end

    // ARRAY AND COMPARATOR
    // The step is held from the plate release. TOPD lies below VCM by the lowered LSBs and TOPS by the
    // held step, so the latch reports whether the code on the DAC is below the step. A noisy run flips
    // some decisions.
    int  seed = 1;
    real step_now = 500.5;        // step the follower gives now, in LSB
    real held_step = 500.5;
    real plan [0:15];             // steps for the next plate releases, ahead of step_now
    int  planned = 0;
    int  plan_next = 0;
    int  flip_permille = 0;

    always @(negedge design_top_rst) begin
        if (plan_next < planned) begin
            held_step = plan[plan_next];
            plan_next = plan_next + 1;
        end else begin
            held_step = step_now;
        end
    end

    always @(posedge design_latch_clk) begin
        bit below;
        below = (1023 - design_dac) < held_step;
        if (flip_permille > 0 && ({$random(seed)} % 1000) < flip_permille)
            below = !below;
        decision <= below;
    end

    // EVENT LOG
    // Outputs are logged 10 ns after each rising edge and read by the directed cases 20 ns after it.
    // Inputs change 50 ns after it.
    int codes_seen = 0;
    int sums_seen = 0;
    int code_log [0:4095];
    int pointer_log [0:4095];
    int last_sum = 0;

    always @(posedge clk) begin
        #10;
        if (design_code_valid === 1'b1) begin
            code_log[codes_seen % 4096] = design_code;
            pointer_log[codes_seen % 4096] = design_pointer;
            codes_seen = codes_seen + 1;
            if (flip_permille == 0)
                expect_that(design_code == int'($floor(held_step)),
                            $sformatf("code %0d for a step of %f LSB", design_code, held_step));
        end
        if (design_sum_valid === 1'b1) begin
            last_sum = design_sum;
            sums_seen = sums_seen + 1;
        end
    end

    // TIMES FROM RESET AND PLATE RELEASE
    realtime released_at = 0;
    realtime first_release = -1;
    realtime first_fire = -1;
    realtime plate_release = 0;
    realtime last_trial_delay = -1;   // plate release to the SAR's LSB trial
    bit      measuring = 1'b0;
    int      fires_since_release = 0;
    int      fires = 0;

    always @(negedge design_top_rst) begin
        plate_release = $realtime;
        fires_since_release = 0;
        if (first_release < 0)
            first_release = $realtime;
    end

    always @(posedge design_latch_clk) begin
        fires = fires + 1;
        fires_since_release = fires_since_release + 1;
        if (first_fire < 0)
            first_fire = $realtime;
        if (measuring && fires_since_release == 10) begin
            last_trial_delay = $realtime - plate_release;
            measuring = 1'b0;
        end
    end

    // FORCED COMPARES
    // A forced compare must show the test_code of the edge that began its cycle, and its decision must
    // be registered at the next edge.
    bit         forcing = 1'b0;
    logic [9:0] edge_code;
    bit         compare_pending = 1'b0;
    bit         compare_expected;
    int         forced_compares = 0;
    realtime    first_forced = -1;    // plate release to the first forced compare

    always @(posedge clk) begin
        edge_code = test_code;
        #20;
        if (compare_pending) begin
            forced_compares = forced_compares + 1;
            expect_that(design_test_decision === compare_expected,
                        $sformatf("test_decision %b, the array gives %b", design_test_decision, compare_expected));
            compare_pending = 1'b0;
        end
    end

    always @(posedge design_latch_clk) begin
        int lowered;
        if (forcing) begin
            lowered = 1023 - design_dac;
            expect_that(lowered == edge_code, $sformatf("forced compare of code %0d, test_code %0d", lowered, edge_code));
            expect_that(!compare_pending, "two forced compares in one cycle");
            compare_expected = lowered < held_step;
            compare_pending = 1'b1;
            if (first_forced < 0)
                first_forced = $realtime - plate_release;
        end
    end

    // STEERING
    task automatic next_cycle;
        @(posedge clk);
        #50;
    endtask

    task automatic cycles(input int count);
        repeat (count) next_cycle();
    endtask

    // Reset is asserted and released between edges, as an asynchronous reset would be.
    task automatic reset_logic(input int held_cycles);
        @(posedge clk);
        #60 rst_n = 1'b0;
        repeat (held_cycles) @(posedge clk);
        #60 rst_n = 1'b1;
        released_at = $realtime;
        first_release = -1;
        first_fire = -1;
        next_cycle();
    endtask

    task automatic wait_code(input int limit, output bit found);
        found = 1'b0;
        for (int cycle = 0; cycle < limit && !found; cycle++) begin
            @(posedge clk);
            #20;
            found = design_code_valid === 1'b1;
        end
        #30;
    endtask

    task automatic wait_sum(input int limit, output bit found);
        found = 1'b0;
        for (int cycle = 0; cycle < limit && !found; cycle++) begin
            @(posedge clk);
            #20;
            found = design_sum_valid === 1'b1;
        end
        #30;
    endtask

    task automatic wait_release(input int limit, output bit found);
        found = 1'b0;
        for (int cycle = 0; cycle < limit && !found; cycle++) begin
            @(posedge clk);
            #20;
            found = design_top_rst === 1'b0 && plate_release > $realtime - PERIOD;
        end
        #30;
    endtask

    // The conversion in progress ends and the logic idles.
    task automatic stop_converting;
        bit found;
        run = 1'b0;
        wait_code(SEQUENCE_CYCLES + 2, found);
        cycles(2);
    endtask

    function automatic bit nine_codes_of(input int first, input int value);
        for (int index = first; index < first + 9; index++)
            if (code_log[index % 4096] != value)
                return 1'b0;
        return 1'b1;
    endfunction

    // SETTLE COUNT, CODES, ROTATION, FIRST SUM
    // run is high through reset, so the first plate release must wait for the settle count and the eight
    // sample cycles. Exact integer steps are ties, so every step sits a little off one.
    real directed_steps [0:11];

    task automatic settle_and_codes;
        bit found;
        int first_code;
        int expected_sum;

        directed_steps = '{430.4, 735.9, 511.99, 512.01, 639.5, 0.2, 1023.6, 600.01, 512.5, 444.02, 700.7, 3.01};
        for (int index = 0; index < 12; index++)
            plan[index] = directed_steps[index];
        planned = 12;
        plan_next = 0;
        dem_fix = 1'b0;
        run = 1'b1;
        measuring = 1'b1;
        first_code = codes_seen;
        reset_logic(3);

        wait_release(60, found);
        expect_that(found, "no plate release within 60 cycles of reset");
        expect_that(first_release - released_at >= SETTLE_NS + SAMPLE_NS,
                    $sformatf("first plate release %0t ns after reset", first_release - released_at));
        expect_that(first_release - released_at <= SETTLE_NS + SAMPLE_NS + PERIOD,
                    $sformatf("first plate release as late as %0t ns after reset", first_release - released_at));
        expect_that(first_fire < 0, "the latch fired before the first plate release");

        for (int index = 0; index < 12; index++) begin
            wait_code(SEQUENCE_CYCLES + 2, found);
            expect_that(found, $sformatf("directed conversion %0d did not end", index));
        end
        expect_that(codes_seen - first_code == 12, $sformatf("%0d directed conversions", codes_seen - first_code));
        for (int index = 0; index < 12; index++) begin
            expect_that(code_log[(first_code + index) % 4096] == int'($floor(directed_steps[index])),
                        $sformatf("directed conversion %0d gave %0d", index, code_log[(first_code + index) % 4096]));
            expect_that(pointer_log[(first_code + index) % 4096] == index % 9,
                        $sformatf("directed conversion %0d at pointer %0d", index, pointer_log[(first_code + index) % 4096]));
        end
        expected_sum = 0;
        for (int index = 0; index < 9; index++)
            expected_sum = expected_sum + int'($floor(directed_steps[index]));
        expect_that(sums_seen > 0 && last_sum == expected_sum,
                    $sformatf("first sum %0d, expected %0d", last_sum, expected_sum));
        expect_that(last_trial_delay > 0, "the SAR's last trial was not seen");
        planned = 0;
        plan_next = 0;
        stop_converting();
    endtask

    // The settle count holds whatever run and test_en do.
    task automatic settle_with_toggling(input bit testing);
        bit found;
        run = 1'b0;
        test_en = 1'b0;
        reset_logic(2);
        for (int cycle = 0; cycle < 36; cycle++) begin
            run = cycle % 3 == 0;
            test_en = testing && cycle % 4 == 1;
            next_cycle();
        end
        run = !testing;
        test_en = testing;
        wait_release(30, found);
        expect_that(found, "no plate release after the settle count");
        expect_that(first_release - released_at >= SETTLE_NS + SAMPLE_NS,
                    $sformatf("plate release %0t ns after reset with toggled inputs", first_release - released_at));
        test_en = 1'b0;
        stop_converting();
    endtask

    // SUM AFTER RUN TOGGLES (DESIGN REVIEW FINDING 19)
    // run falls after a sum, the conversion that started on that edge finishes with the old step, the die
    // warms, and run rises again. The next sum must hold nine codes of the new step.
    task automatic run_toggles;
        bit found;
        int first_fresh;

        step_now = 430.4;
        run = 1'b1;
        wait_sum(SUM_CYCLES + 2 * SEQUENCE_CYCLES, found);
        expect_that(found, "no sum before run falls");
        run = 1'b0;
        wait_code(SEQUENCE_CYCLES + 2, found);
        expect_that(found && code_log[(codes_seen - 1) % 4096] == 430,
                    "the conversion begun with the sum did not finish with the old step");
        step_now = 735.9;
        cycles(12);

        first_fresh = codes_seen;
        run = 1'b1;
        wait_sum(SUM_CYCLES + 4, found);
        expect_that(found, "no sum within nine conversions of run rising");
        expect_that(codes_seen - first_fresh == 9, $sformatf("%0d codes up to the sum after run rose", codes_seen - first_fresh));
        expect_that(last_sum == 9 * 735, $sformatf("sum %0d after run rose, expected %0d", last_sum, 9 * 735));

        // run falls mid-sum
        step_now = 512.25;
        for (int index = 0; index < 3; index++)
            wait_code(SEQUENCE_CYCLES + 2, found);
        stop_converting();
        step_now = 600.75;
        first_fresh = codes_seen;
        run = 1'b1;
        wait_sum(SUM_CYCLES + 4, found);
        expect_that(found && codes_seen - first_fresh == 9, "no sum of nine codes after a mid-sum restart");
        expect_that(last_sum == 9 * 600, $sformatf("sum %0d after a mid-sum restart, expected %0d", last_sum, 9 * 600));
        stop_converting();
    endtask

    // POINTER CHOICE CHANGES MID-SUM (DESIGN REVIEW FINDING 19)
    // The choice changes two cycles after a plate release, together with the step, so the conversion in
    // progress holds the old step and must stay out of the next sum.
    task automatic choice_mid_sum(input bit fix, input logic [3:0] selected, input real new_step,
                                  input bit restarts, input int expected_pointer, input string label);
        bit found;
        int first_code;
        int count;
        int value;

        value = int'($floor(new_step));
        wait_code(SEQUENCE_CYCLES + 2, found);
        wait_code(SEQUENCE_CYCLES + 2, found);
        wait_release(SEQUENCE_CYCLES + 2, found);
        expect_that(found, $sformatf("%s: no plate release", label));
        cycles(1);
        first_code = codes_seen;
        dem_fix = fix;
        dem_sel = selected;
        step_now = new_step;
        wait_sum(SUM_CYCLES + 2 * SEQUENCE_CYCLES, found);
        expect_that(found, $sformatf("%s: no sum", label));
        count = codes_seen - first_code;
        if (restarts) begin
            expect_that(count == 10, $sformatf("%s: sum after %0d codes", label, count));
            expect_that(nine_codes_of(first_code + 1, value) && last_sum == 9 * value,
                        $sformatf("%s: sum %0d, expected %0d", label, last_sum, 9 * value));
            if (expected_pointer >= 0)
                for (int index = first_code + 1; index < codes_seen; index++)
                    expect_that(pointer_log[index % 4096] == expected_pointer,
                                $sformatf("%s: pointer %0d", label, pointer_log[index % 4096]));
        end else begin
            expect_that(count < 9, $sformatf("%s: the sum restarted", label));
        end
    endtask

    task automatic choice_changes;
        bit found;
        dem_fix = 1'b0;
        dem_sel = 4'd0;
        step_now = 500.3;
        run = 1'b1;
        wait_sum(SUM_CYCLES + 2 * SEQUENCE_CYCLES, found);
        choice_mid_sum(1'b1, 4'd6, 650.6, 1'b1, 6, "dem_fix rising");
        choice_mid_sum(1'b1, 4'd12, 444.8, 1'b1, 0, "an out-of-range unit");
        choice_mid_sum(1'b1, 4'd0, 444.8, 1'b0, 0, "the same unit by another dem_sel");
        choice_mid_sum(1'b0, 4'd0, 702.2, 1'b1, -1, "dem_fix falling");
        stop_converting();
    endtask

    // TEST MODE
    // test_en rises, codes around the step are forced one a cycle, and test_en falls. The first forced
    // compare must come as long after the plate release as the SAR's LSB trial, and no code or sum may
    // appear.
    task automatic test_sequence(input real step, input int forced_cycles, input string label);
        int codes_before;
        int sums_before;
        int compares_before;

        step_now = step;
        codes_before = codes_seen;
        sums_before = sums_seen;
        compares_before = forced_compares;
        first_forced = -1;
        forcing = 1'b1;
        test_code = 10'd0;
        test_en = 1'b1;
        for (int cycle = 0; cycle < FORCE_DELAY_CYCLES + forced_cycles; cycle++) begin
            next_cycle();
            if (cycle % 7 == 6)
                test_code = {$random(seed)} % 1024;
            else
                test_code = int'($floor(step)) - 4 + cycle % 9;
        end
        test_en = 1'b0;
        cycles(3);
        forcing = 1'b0;
        expect_that(first_forced == last_trial_delay,
                    $sformatf("%s: first forced compare %0t ns after the plate release, the LSB trial %0t ns",
                              label, first_forced, last_trial_delay));
        expect_that(forced_compares - compares_before == forced_cycles,
                    $sformatf("%s: %0d forced compares in %0d cycles", label, forced_compares - compares_before, forced_cycles));
        expect_that(codes_seen == codes_before && sums_seen == sums_before, $sformatf("%s: a code or sum in test mode", label));
        expect_that(design_top_rst === 1'b1, $sformatf("%s: plates not reset after test_en fell", label));
    endtask

    task automatic test_mode;
        bit found;
        int fires_before;
        int codes_before;

        dem_fix = 1'b1;
        dem_sel = 4'd3;
        run = 1'b0;
        cycles(2);
        test_sequence(590.3, 30, "first sample");
        cycles(5);
        test_sequence(600.7, 12, "restart");

        // test_en takes precedence over run in IDLE, and conversions resume when it falls
        run = 1'b1;
        test_sequence(512.5, 8, "run and test_en together");
        step_now = 620.4;
        wait_code(SEQUENCE_CYCLES + 4, found);
        expect_that(found && code_log[(codes_seen - 1) % 4096] == 620, "no conversion after test_en fell with run high");

        // test_en rising mid-conversion lets the conversion finish
        wait_release(SEQUENCE_CYCLES + 2, found);
        codes_before = codes_seen;
        test_en = 1'b1;
        wait_code(SEQUENCE_CYCLES, found);
        expect_that(found && codes_seen == codes_before + 1 && code_log[(codes_seen - 1) % 4096] == 620,
                    "the conversion under way when test_en rose did not finish");
        cycles(30);
        test_en = 1'b0;
        run = 1'b0;
        cycles(3);

        // test_en falling during the sample abandons the sequence before any compare
        test_en = 1'b1;
        cycles(5);
        test_en = 1'b0;
        cycles(1);
        fires_before = fires;
        cycles(25);
        expect_that(fires == fires_before, "the latch fired after a test sequence was abandoned");
        dem_fix = 1'b0;
    endtask

    // POWER-DOWN (DESIGN REVIEW FINDING 29)
    // enable falls with run high and stays low for a while, the die warms meanwhile, and enable rises. The
    // logic sees enable at the next rising edge, so the latch may still fire in the cycle where it falls.
    // From that edge on no code, sum or latch fire may appear, the plates stay reset and the DAC on VREF. After it
    // rises the first plate release waits for the settle count, and the next sum holds nine fresh codes.
    task automatic sleep_and_wake(input int low_cycles, input real new_step, input string label);
        bit found;
        int codes_before;
        int sums_before;
        int fires_before;
        int first_fresh;
        realtime woke_at;

        codes_before = codes_seen;
        sums_before = sums_seen;
        enable = 1'b0;
        next_cycle();
        fires_before = fires;
        expect_that(design_bias_en === 1'b0, $sformatf("%s: bias_en still high after enable fell", label));
        expect_that(design_top_rst === 1'b1 && design_dac === 10'h3ff,
                    $sformatf("%s: plates not reset or DAC not on VREF in power-down", label));
        step_now = new_step;
        cycles(low_cycles - 1);
        expect_that(codes_seen == codes_before && sums_seen == sums_before,
                    $sformatf("%s: a code or sum while enable was low", label));
        expect_that(fires == fires_before, $sformatf("%s: the latch fired while enable was low", label));

        enable = 1'b1;
        woke_at = $realtime;
        first_release = -1;
        first_fresh = codes_seen;
        wait_release(60, found);
        expect_that(found, $sformatf("%s: no plate release after enable rose", label));
        expect_that(first_release - woke_at >= SETTLE_NS + SAMPLE_NS,
                    $sformatf("%s: plate release %0t ns after enable rose", label, first_release - woke_at));
        expect_that(first_release - woke_at <= SETTLE_NS + SAMPLE_NS + PERIOD,
                    $sformatf("%s: plate release as late as %0t ns after enable rose", label, first_release - woke_at));
        if (run && !test_en) begin
            wait_sum(SUM_CYCLES + 4, found);
            expect_that(found && codes_seen - first_fresh == 9,
                        $sformatf("%s: %0d codes up to the first sum after the wake", label, codes_seen - first_fresh));
            expect_that(last_sum == 9 * int'($floor(new_step)),
                        $sformatf("%s: sum %0d after the wake, expected %0d", label, last_sum, 9 * int'($floor(new_step))));
        end
    endtask

    task automatic power_down;
        bit found;
        dem_fix = 1'b0;
        step_now = 480.3;
        run = 1'b1;
        wait_sum(SUM_CYCLES + 2 * SEQUENCE_CYCLES, found);
        expect_that(found, "power-down: no sum before the first case");

        // in the middle of a sum, while the next conversion samples
        for (int index = 0; index < 4; index++)
            wait_code(SEQUENCE_CYCLES + 2, found);
        cycles(3);
        sleep_and_wake(30, 701.6, "enable low mid-sum");

        // in the middle of a conversion, five bit cycles after the plate release
        wait_code(SEQUENCE_CYCLES + 2, found);
        wait_release(SEQUENCE_CYCLES + 2, found);
        cycles(6);
        sleep_and_wake(80, 455.2, "enable low mid-conversion");

        // one cycle low is enough to restart the settle count
        wait_release(SEQUENCE_CYCLES + 2, found);
        cycles(2);
        sleep_and_wake(1, 612.7, "enable low for one cycle");

        // in a test sequence, during the forced compares
        stop_converting();
        dem_fix = 1'b1;
        dem_sel = 4'd5;
        test_code = 10'd590;
        step_now = 590.3;
        test_en = 1'b1;
        cycles(FORCE_DELAY_CYCLES + 6);
        sleep_and_wake(20, 590.3, "enable low in test mode");
        test_en = 1'b0;
        cycles(3);
        dem_fix = 1'b0;

        // enable low in IDLE within the settle count after a reset
        reset_logic(1);
        cycles(10);
        run = 1'b1;
        sleep_and_wake(5, 520.4, "enable low within the settle count");
        stop_converting();
    endtask

    // RANDOM RUNS
    // Each run has a fixed seed and a fixed number of cycles. The rates are per thousand cycles.
    int random_codes = 0;
    int random_sums = 0;
    int random_compares = 0;
    int random_resets = 0;
    int random_out_of_range = 0;

    task automatic random_run(input int run_seed, input int length, input int run_rise, input int run_fall,
                              input int test_rise, input int test_fall, input int choice_rate,
                              input int reset_rate, input int noise, input int sleep_rate = 0);
        int draw;
        int codes_before;
        int sums_before;

        seed = run_seed;
        flip_permille = noise;
        codes_before = codes_seen;
        sums_before = sums_seen;
        run = 1'b0;
        test_en = 1'b0;
        dem_fix = 1'b0;
        reset_logic(1);
        for (int cycle = 0; cycle < length; cycle++) begin
            draw = {$random(seed)} % 1000;
            if (!run && draw < run_rise)
                run = 1'b1;
            else if (run && draw < run_fall)
                run = 1'b0;
            draw = {$random(seed)} % 1000;
            if (!test_en && draw < test_rise)
                test_en = 1'b1;
            else if (test_en && draw < test_fall)
                test_en = 1'b0;
            draw = {$random(seed)} % 1000;
            if (draw < choice_rate)
                dem_fix = !dem_fix;
            draw = {$random(seed)} % 1000;
            if (draw < choice_rate) begin
                dem_sel = {$random(seed)} % 16;
                if (dem_sel > 8)
                    random_out_of_range = random_out_of_range + 1;
            end
            step_now = ({$random(seed)} % 1023) + 0.01 * (1 + {$random(seed)} % 98);
            draw = {$random(seed)} % 4;
            test_code = draw == 0 ? {$random(seed)} % 1024 : int'($floor(held_step)) - 2 + {$random(seed)} % 5;
            if (sleep_rate > 0) begin
                draw = {$random(seed)} % 1000;
                if (enable && draw < sleep_rate)
                    enable = 1'b0;
                else if (!enable && draw < 100)
                    enable = 1'b1;
            end
            draw = {$random(seed)} % 1000;
            if (draw < reset_rate) begin
                reset_logic(1 + {$random(seed)} % 3);
                random_resets = random_resets + 1;
            end else begin
                next_cycle();
            end
        end
        flip_permille = 0;
        enable = 1'b1;
        random_codes = random_codes + codes_seen - codes_before;
        random_sums = random_sums + sums_seen - sums_before;
    endtask

    task automatic random_runs;
        int compares_before;
        compares_before = fires;
        //         seed  cycles run+ run- test+ test- choice reset noise
        random_run(11,   6000,  20,   2,   2,   40,   2,     0,    0);
        random_run(23,   6000,  30,  10,   5,   20,   6,     1,    0);
        random_run(37,   6000,  50,  50,  20,   50,  20,     2,    0);
        random_run(41,   6000,  20,   2,   3,   30,   3,     1,  100);
        random_run(53,   6000,  10,   1,   1,   10,   1,     0,  500);
        random_run(67,   6000, 200, 200, 100,  100,  50,     5,   50);
        //         seed  cycles run+ run- test+ test- choice reset noise sleep
        random_run(71,   8000,  30,   3,   3,   30,   3,     1,    0,    2);
        random_run(83,   6000, 100, 100,  50,  100,  20,     2,   50,   20);
        random_compares = fires - compares_before;
        $display("random runs: %0d codes, %0d sums, %0d latch fires, %0d resets, %0d out-of-range units",
                 random_codes, random_sums, random_compares, random_resets, random_out_of_range);
        expect_that(random_codes >= 500 && random_sums >= 30 && random_resets >= 20 && random_out_of_range >= 10,
                    "the random runs reached too few codes, sums, resets or out-of-range units");
    endtask

    // RESULT
    initial begin
        reset_logic(1);
        comparing = 1'b1;
        settle_and_codes();
        settle_with_toggling(1'b0);
        settle_with_toggling(1'b1);
        run_toggles();
        choice_changes();
        test_mode();
        power_down();
        random_runs();
        expect_that(checks > 100000, "too few checks");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
