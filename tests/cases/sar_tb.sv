// Behavioural array and comparator around dt_sar for the pytest checks.

`timescale 1ns / 1ps

module sar_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        enable = 1'b1;
    logic        run = 1'b0;
    logic        test_en = 1'b0;
    logic [9:0]  test_code = '0;
    logic        dem_fix;
    logic [3:0]  dem_sel;
    logic        decision = 1'b0;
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

    real step_lsb;                // sampled step in LSB, read from the case file
    integer cases, status, conversions, sums, errors;

    dt_sar dut (.*);

    always #250 clk = ~clk;

    // ARRAY AND COMPARATOR
    // TOPD lies below VCM by the lowered LSBs, TOPS by the sampled step.
    always @(posedge latch_clk)
        decision <= ((1023 - dac) < step_lsb);

    // CHECKS
    always @(posedge clk) begin
        if (code_valid) begin
            conversions = conversions + 1;
            $display("code %0d pointer %0d step %f", code, pointer, step_lsb);
            status = $fscanf(cases, "%f\n", step_lsb);
            if (status != 1)
                step_lsb = 500.0;
        end
        if (sum_valid) begin
            sums = sums + 1;
            $display("sum %0d", sum);
        end
    end

    initial begin
        if (!$value$plusargs("fix=%d", dem_fix)) dem_fix = 1'b0;
        if (!$value$plusargs("sel=%d", dem_sel)) dem_sel = 4'd0;
        cases = $fopen("steps.txt", "r");
        if (cases == 0) begin
            $display("error: no steps.txt");
            $finish;
        end
        status = $fscanf(cases, "%f\n", step_lsb);
        conversions = 0;
        sums = 0;

        #1 rst_n = 1'b0;
        #9;
        if ((^{sel, top_rst, dac, latch_clk, bias_en, code, code_valid, sum, sum_valid, pointer, test_decision}) === 1'bx)
            $display("unknown output under reset");
        #990 rst_n = 1'b1;
        #100;
        if ((^{sel, top_rst, dac, latch_clk, bias_en, code, code_valid, sum, sum_valid, pointer, test_decision}) === 1'bx)
            $display("unknown output after reset");
        // the settle count of 40 cycles, then twenty conversions
        run = 1'b1;
        #(40 * 500 + 21 * 500 * 20);
        $display("done %0d conversions", conversions);
        $finish;
    end

endmodule
