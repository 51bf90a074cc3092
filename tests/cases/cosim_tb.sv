// Both co-simulation wrappers of dt_sar side by side, for the pytest checks of their bit order.

`timescale 1ns / 1ps

module cosim_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       run = 1'b0;
    logic       test_en = 1'b0;
    logic [9:0] test_code = '0;
    logic       channel_decision = 1'b0;
    logic       test_decision_in = 1'b0;

    logic [31:0] channel_outputs;
    logic [31:0] test_outputs;
    logic        tested;
    logic        powered;

    real step_lsb = 590.3;
    int  errors = 0;
    int  compares = 0;

    // The pointer is held at unit 4, as the trim search does.
    dt_sar_cosim channel (
        .inputs  ({clk, rst_n, run, 1'b1, 4'd4, channel_decision, 1'b1}),
        .outputs (channel_outputs),
        .powered (powered)
    );

    dt_sar_test_cosim search (
        .inputs  ({clk, rst_n, run, 1'b1, 4'd4, test_decision_in, test_en, test_code}),
        .outputs (test_outputs),
        .tested  (tested)
    );

    always #250 clk = ~clk;

    // FIELDS OF THE OUTPUT VECTOR
    // sel[8:0] top_rst dac[9:0] latch_clk code[9:0] code_valid
    logic [9:0] channel_dac, test_dac;
    logic       channel_latch, test_latch;

    assign channel_dac = channel_outputs[21:12];
    assign test_dac = test_outputs[21:12];
    assign channel_latch = channel_outputs[11];
    assign test_latch = test_outputs[11];

    // ARRAYS AND COMPARATORS
    always @(posedge channel_latch)
        channel_decision <= (1023 - channel_dac) < step_lsb;

    always @(posedge test_latch)
        test_decision_in <= (1023 - test_dac) < step_lsb;

    // With test_en low both wrappers must agree bit for bit.
    bit comparing = 1'b1;

    always @(negedge clk) begin
        if (comparing && channel_outputs !== test_outputs) begin
            $display("error: the wrappers differ, %h against %h", channel_outputs, test_outputs);
            errors = errors + 1;
        end
    end

    // FORCED COMPARES
    // The DAC holds the test_code of the rising edge that began the cycle.
    logic [9:0] forced;
    logic [9:0] edge_code;
    bit         pending = 1'b0;

    always @(posedge clk)
        edge_code = test_code;

    always @(posedge test_latch) begin
        if (test_en) begin
            forced = 1023 - test_dac;
            if (forced != edge_code) begin
                $display("error: forced code %0d on the DAC, test_code %0d", forced, edge_code);
                errors = errors + 1;
            end
            pending = 1'b1;
        end
    end

    always @(posedge clk) begin
        #20;
        if (pending) begin
            compares = compares + 1;
            if (tested !== (forced < step_lsb)) begin
                $display("error: test_decision %b for code %0d", tested, forced);
                errors = errors + 1;
            end
            pending = 1'b0;
        end
    end

    initial begin
        if ($bits(channel.inputs) > 32 || $bits(channel.outputs) > 32 || $bits(search.inputs) > 32
                || $bits(search.outputs) > 32 || $bits(search.tested) > 32 || $bits(channel.powered) > 32)
            $display("error: a wrapper port is wider than 32 bits");

        #290;
        if (powered !== 1'b0)
            $display("error: bias_en is %b under reset", powered);
        #10 rst_n = 1'b1;
        run = 1'b1;

        // two conversions in both wrappers
        @(posedge channel_outputs[0]);
        @(posedge channel_outputs[0]);
        $display("code %0d", channel_outputs[10:1]);
        if (powered !== 1'b1)
            $display("error: the channel wrapper holds bias_en at %b with enable high", powered);
        run = 1'b0;
        repeat (25) @(posedge clk);
        comparing = 1'b0;

        // forced codes around the step through the test wrapper
        @(posedge clk);
        #50 test_en = 1'b1;
        for (int cycle = 0; cycle < 40; cycle++) begin
            @(posedge clk);
            #50 test_code = 585 + cycle % 11;
        end
        test_en = 1'b0;
        repeat (3) @(posedge clk);
        $display("done %0d forced compares %0d errors", compares, errors);
        $finish;
    end

endmodule
