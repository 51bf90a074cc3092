// Flat vectors around dt_sar for the d_cosim instance in the channel decks.

`timescale 1ns / 1ps

module dt_sar_cosim (
    input  logic [8:0]  inputs,       // clk rst_n run dem_fix dem_sel[3:0] decision
    output logic [31:0] outputs       // sel[8:0] top_rst dac[9:0] latch_clk code[9:0] code_valid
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

    dt_sar sar (
        .clk        (inputs[8]),
        .rst_n      (inputs[7]),
        .run        (inputs[6]),
        .dem_fix    (inputs[5]),
        .dem_sel    (inputs[4:1]),
        .decision   (inputs[0]),
        .sel        (sel),
        .top_rst    (top_rst),
        .dac        (dac),
        .latch_clk  (latch_clk),
        .code       (code),
        .code_valid (code_valid),
        .sum        (sum),
        .sum_valid  (sum_valid),
        .pointer    (pointer)
    );

    // The output vector stays at 32 bits because the Icarus co-simulation hangs at time zero on a wider one.
    assign outputs = {sel, top_rst, dac, latch_clk, code, code_valid};

endmodule
