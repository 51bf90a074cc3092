// Cycle-level reference model of dt_sar, counted in cycles of a sequence.

`timescale 1ns / 1ps

module dt_sar_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        run,
    input  logic        test_en,
    input  logic [9:0]  test_code,
    input  logic        dem_fix,
    input  logic [3:0]  dem_sel,
    input  logic        decision,
    output logic [8:0]  sel,
    output logic        top_rst,
    output logic [9:0]  dac,
    output logic        latch_clk,
    output logic        bias_en,
    output logic [9:0]  code,
    output logic        code_valid,
    output logic [13:0] sum,
    output logic        sum_valid,
    output logic [3:0]  pointer,
    output logic        test_decision
);

    // SEQUENCE TIMING
    // A sequence counts cycles from its first sample cycle: sample 0 to 7, plates released at 8, units
    // moved at 9, bit 9 tried at 10 down to bit 0 at 19, code out at the end of 20.
    localparam int RELEASE = 8;
    localparam int MOVE = 9;
    localparam int FIRST_TRIAL = 10;
    localparam int LAST_TRIAL = 19;
    localparam int LAST_CYCLE = 20;
    localparam int SETTLE = 40;
    localparam int UNITS = 9;

    localparam int WAITING = 0;
    localparam int CONVERTING = 1;
    localparam int TESTING = 2;

    int mode;
    int cycle;                    // cycle of the sequence
    int edges;                    // rising edges since reset, held at SETTLE + 1
    int unit;                     // DEM pointer of the sequence or of the next one
    int kept;                     // bits that stay lowered, as a code
    int forced;
    bit after_code;               // first cycle after a conversion, plates still floating
    int total;
    int taken;                    // codes in total
    int choice_epoch;             // counts changes of the pointer choice
    int sequence_epoch;           // choice_epoch when the conversion began
    bit last_fix;
    int last_unit;
    bit firing;

    function automatic int fixed_unit(input logic [3:0] selected);
        return (selected < UNITS) ? int'(selected) : 0;
    endfunction

    function automatic int following(input int current);
        if (dem_fix)
            return fixed_unit(dem_sel);
        return (current + 1) % UNITS;
    endfunction

    // OUTPUTS FROM THE STATE
    task automatic show;
        if (mode == WAITING) begin
            sel     = 9'b1 << unit;
            top_rst = !after_code;
            dac     = 10'h3ff;
            firing  = 1'b0;
        end else begin
            sel = (cycle < MOVE) ? 9'b1 << unit : ~(9'b1 << unit);
            if (cycle == 0)
                top_rst = !after_code;
            else
                top_rst = cycle < RELEASE;
            if (mode == CONVERTING) begin
                firing = cycle >= FIRST_TRIAL && cycle <= LAST_TRIAL;
                if (firing)
                    dac = ~(kept | (1 << (LAST_TRIAL - cycle)));
                else
                    dac = ~kept;
            end else begin
                firing = cycle >= LAST_TRIAL;
                dac = firing ? ~forced : 10'h3ff;
            end
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode           = WAITING;
            cycle          = 0;
            edges          = 0;
            unit           = 0;
            kept           = 0;
            forced         = 0;
            after_code     = 1'b0;
            total          = 0;
            taken          = 0;
            choice_epoch   = 0;
            sequence_epoch = 0;
            last_fix       = 1'b0;
            last_unit      = 0;
            code           = '0;
            code_valid     = 1'b0;
            sum            = '0;
            sum_valid      = 1'b0;
            pointer        = '0;
            test_decision  = 1'b0;
            bias_en        = 1'b0;
        end else begin
            if (edges <= SETTLE)
                edges = edges + 1;
            code_valid = 1'b0;
            sum_valid  = 1'b0;
            after_code = 1'b0;

            // pointer choice
            if (dem_fix != last_fix || (dem_fix && fixed_unit(dem_sel) != last_unit)) begin
                choice_epoch = choice_epoch + 1;
                total = 0;
                taken = 0;
            end
            last_fix  = dem_fix;
            last_unit = fixed_unit(dem_sel);
            bias_en   = enable;

            // POWER-DOWN
            // Any sequence ends where it is, the partial sum goes, and the settle count starts again. A
            // forced compare that fired in the last cycle is still registered.
            if (!enable) begin
                if (mode == TESTING && cycle >= LAST_TRIAL)
                    test_decision = decision;
                mode  = WAITING;
                cycle = 0;
                edges = 0;
                kept  = 0;
                total = 0;
                taken = 0;
            end else case (mode)
                WAITING: begin
                    if (dem_fix)
                        unit = fixed_unit(dem_sel);
                    if (edges > SETTLE && (test_en || run)) begin
                        mode           = test_en ? TESTING : CONVERTING;
                        cycle          = 0;
                        kept           = 0;
                        total          = 0;
                        taken          = 0;
                        sequence_epoch = choice_epoch;
                    end
                end

                CONVERTING: begin
                    if (cycle >= FIRST_TRIAL && cycle <= LAST_TRIAL && decision)
                        kept = kept | (1 << (LAST_TRIAL - cycle));
                    if (cycle == LAST_CYCLE) begin
                        code       = kept;
                        code_valid = 1'b1;
                        pointer    = unit;
                        after_code = 1'b1;
                        if (sequence_epoch == choice_epoch) begin
                            total = total + kept;
                            taken = taken + 1;
                            if (taken == UNITS) begin
                                sum       = total;
                                sum_valid = 1'b1;
                                total     = 0;
                                taken     = 0;
                            end
                        end
                        unit = following(unit);
                        if (run && !test_en) begin
                            cycle          = 0;
                            kept           = 0;
                            sequence_epoch = choice_epoch;
                        end else begin
                            mode = WAITING;
                        end
                    end else begin
                        cycle = cycle + 1;
                    end
                end

                TESTING: begin
                    if (cycle >= LAST_TRIAL)
                        test_decision = decision;
                    if (!test_en) begin
                        mode = WAITING;
                        unit = following(unit);
                    end else begin
                        if (cycle < LAST_TRIAL)
                            cycle = cycle + 1;
                        forced = test_code;
                    end
                end

                default: mode = WAITING;
            endcase
        end
        show();
    end

    assign latch_clk = firing & ~clk;

endmodule
