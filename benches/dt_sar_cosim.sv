// Flat vectors around dt_sar for the d_cosim instance in the channel decks.

`timescale 1ns / 1ps

module dt_sar_cosim (
    input  logic [9:0]  inputs,       // clk rst_n run dem_fix dem_sel[3:0] decision enable
    output logic [31:0] outputs,      // sel[8:0] top_rst dac[9:0] latch_clk code[9:0] code_valid
    output logic        powered       // bias_en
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
    logic        test_decision;

    // test mode off
    dt_sar sar (
        .clk           (inputs[9]),
        .rst_n         (inputs[8]),
        .enable        (inputs[0]),
        .run           (inputs[7]),
        .test_en       (1'b0),
        .test_code     (10'd0),
        .dem_fix       (inputs[6]),
        .dem_sel       (inputs[5:2]),
        .decision      (inputs[1]),
        .sel           (sel),
        .top_rst       (top_rst),
        .dac           (dac),
        .latch_clk     (latch_clk),
        .bias_en       (powered),
        .code          (code),
        .code_valid    (code_valid),
        .sum           (sum),
        .sum_valid     (sum_valid),
        .pointer       (pointer),
        .test_decision (test_decision)
    );

    // The Icarus shim of d_cosim passes each port as one 32-bit VPI word, and a wider port hangs it at
    // time zero. A second port carries any further outputs, as in dt_sar_test_cosim.
    assign outputs = {sel, top_rst, dac, latch_clk, code, code_valid};

endmodule
