// Flat vectors around dt_sar with its test mode for the d_cosim instance of a threshold search, never powered down.

`timescale 1ns / 1ps

module dt_sar_test_cosim (
    input  logic [19:0] inputs,       // clk rst_n run dem_fix dem_sel[3:0] decision test_en test_code[9:0]
    output logic [31:0] outputs,      // sel[8:0] top_rst dac[9:0] latch_clk code[9:0] code_valid
    output logic        tested        // test_decision
);

    logic [8:0]  sel;
    logic        top_rst;
    logic [9:0]  dac;
    logic        latch_clk;
    logic [9:0]  code;
    logic        code_valid;
    logic [13:0] sum;
    logic        sum_valid;
    logic [3:0]  pointer;
    logic        bias_en;

    dt_sar sar (
        .clk           (inputs[19]),
        .rst_n         (inputs[18]),
        .enable        (1'b1),
        .run           (inputs[17]),
        .test_en       (inputs[10]),
        .test_code     (inputs[9:0]),
        .dem_fix       (inputs[16]),
        .dem_sel       (inputs[15:12]),
        .decision      (inputs[11]),
        .sel           (sel),
        .top_rst       (top_rst),
        .dac           (dac),
        .latch_clk     (latch_clk),
        .bias_en       (bias_en),
        .code          (code),
        .code_valid    (code_valid),
        .sum           (sum),
        .sum_valid     (sum_valid),
        .pointer       (pointer),
        .test_decision (tested)
    );

    // 33 outputs in all, so test_decision has its own port: the Icarus shim of d_cosim hangs at time zero
    // on a port wider than 32 bits. d_cosim lists the ports' bits in declaration order, MSB first.
    assign outputs = {sel, top_rst, dac, latch_clk, code, code_valid};

endmodule
