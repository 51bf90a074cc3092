// Reset test of dt_sar: no output bit may be unknown once reset is asserted.

`timescale 1ns / 1ps

module dt_sar_reset_tb;

    localparam real PERIOD = 500.0;
    localparam int OUTPUT_BITS = 53;

    // INPUTS
    // Everything is unknown until reset, and enable is known from its release. run and test_en stay unknown
    // through most of the settle count, and test_code is known only while test_en is high. The latch output
    // is unknown until it first fires.
    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       enable = 1'bx;
    logic       run = 1'bx;
    logic       test_en = 1'bx;
    logic [9:0] test_code = 'x;
    logic       dem_fix = 1'bx;
    logic [3:0] dem_sel = 'x;
    logic       decision = 1'bx;

    logic [8:0]  sel;
    logic        top_rst;
    logic [9:0]  dac;
    logic        latch_clk;
    logic        bias_en;
    logic [9:0]  code;
    logic        code_valid;
    logic [13:0] sum;
    logic        sum_valid;
    logic [3:0]  pointer;
    logic        test_decision;

    dt_sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ARRAY AND COMPARATOR
    real step = 590.3;

    always @(posedge latch_clk)
        decision <= (1023 - dac) < step;

    // UNKNOWN OUTPUT BITS
    // Every output bit is sampled four times a cycle from reset on. A bit counts once however often it
    // was unknown.
    logic [OUTPUT_BITS - 1:0] outputs;
    logic [OUTPUT_BITS - 1:0] unknown = '0;
    bit                       watching = 1'b0;
    int                       samples = 0;
    int                       codes = 0;
    int                       sums = 0;
    int                       decisions = 0;

    assign outputs = {sel, top_rst, dac, latch_clk, bias_en, code, code_valid, sum, sum_valid, pointer, test_decision};

    always #(PERIOD / 4) begin
        if (watching) begin
            samples = samples + 1;
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                    unknown[index] = 1'b1;
        end
    end

    always @(posedge clk) begin
        #10;
        if (code_valid === 1'b1)
            codes = codes + 1;
        if (sum_valid === 1'b1)
            sums = sums + 1;
    end

    always @(negedge latch_clk)
        decisions = decisions + 1;

    task automatic next_cycle;
        @(posedge clk);
        #50;
    endtask

    task automatic cycles(input int count);
        repeat (count) next_cycle();
    endtask

    int count;

    initial begin
        cycles(3);

        // reset between edges
        #60 rst_n = 1'b0;
        #1 watching = 1'b1;
        cycles(2);
        dem_fix = 1'b1;
        dem_sel = 4'd2;
        enable = 1'b1;
        #60 rst_n = 1'b1;

        // settle count with run and test_en still unknown
        cycles(30);
        run = 1'b0;
        test_en = 1'b0;
        cycles(12);

        // ten conversions, the pointer choice released after the first
        run = 1'b1;
        cycles(25);
        dem_fix = 1'b0;
        cycles(10 * 21);
        run = 1'b0;
        cycles(25);

        // a test sequence of 20 forced compares
        test_code = 10'd590;
        test_en = 1'b1;
        for (int cycle = 0; cycle < 39; cycle++) begin
            next_cycle();
            test_code = 10'd585 + cycle % 10;
        end
        test_en = 1'b0;
        cycles(2);
        test_code = 'x;
        cycles(25);

        // a power-down in the middle of a conversion
        run = 1'b1;
        cycles(60);
        enable = 1'b0;
        cycles(10);
        enable = 1'b1;
        cycles(70);
        run = 1'b0;
        cycles(25);

        watching = 1'b0;
        count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            count = count + unknown[index];
        if (count > 0)
            $display("unknown output bits: %b", unknown);
        $display("reset test: %0d samples, %0d codes, %0d sums, %0d latch fires", samples, codes, sums, decisions);
        // A run that never converted or compared proves nothing, so it gives no figure.
        if (codes < 10 || sums < 1 || decisions < 100)
            $display("error: the reset test did not convert and compare");
        else
            $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
