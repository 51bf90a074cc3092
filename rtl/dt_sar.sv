// SAR conversion control with the DEM pointer, nine-conversion sum and test mode.

`timescale 1ns / 1ps

module dt_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,       // low powers the channel down
    input  logic        run,
    input  logic        test_en,
    input  logic [9:0]  test_code,    // LSBs lowered in a forced compare
    input  logic        dem_fix,
    input  logic [3:0]  dem_sel,
    input  logic        decision,     // 1 when TOPD is above TOPS
    output logic [8:0]  sel,
    output logic        top_rst,
    output logic [9:0]  dac,          // 1 puts the bit's bottom plate on VREF
    output logic        latch_clk,
    output logic        bias_en,      // EN of the channel
    output logic [9:0]  code,
    output logic        code_valid,
    output logic [13:0] sum,
    output logic        sum_valid,
    output logic [3:0]  pointer,
    output logic        test_decision // 1 when the forced code lies below the sampled step
);

    localparam int SAMPLE_CYCLES = 8;
    localparam int STEP_CYCLES = 2;
    localparam int SETTLE_CYCLES = 40;
    localparam int BITS = 10;
    localparam int UNITS = 9;

    typedef enum logic [2:0] {IDLE, SAMPLE, STEP, CONVERT, FORCE} phase_t;

    phase_t      phase;
    logic [3:0]  count;
    logic [5:0]  settle;          // cycles since reset, up to SETTLE_CYCLES
    logic        testing;         // the sequence in progress is a test sequence
    logic [3:0]  active;          // pointer of the conversion in progress
    logic [3:0]  rotation;        // conversions in the current sum
    logic [13:0] partial;
    logic        stale;           // the conversion in progress began under another pointer choice
    logic [9:0]  trial;           // one-hot bit under test
    logic        fire;

    // POINTER CHOICE
    logic [3:0] held;             // dem_sel, with an out-of-range unit read as 0
    logic       fix_last;
    logic [3:0] held_last;
    logic       choice_changed;

    assign held = (dem_sel < UNITS) ? dem_sel : 4'd0;
    assign choice_changed = (dem_fix != fix_last) || (dem_fix && held != held_last);

    function automatic logic [3:0] next_pointer(input logic [3:0] current);
        if (dem_fix)
            return held;
        return (current == UNITS - 1) ? 4'd0 : current + 4'd1;
    endfunction

    function automatic logic [8:0] one_hot(input logic [3:0] index);
        return 9'b1 << index;
    endfunction

    // SEQUENCE
    // After reset, and after every rise of enable, the logic idles for SETTLE_CYCLES (20 us), so the bias
    // and VCM settle before the first sample whatever run and test_en do. enable low ends any sequence at
    // once and clears the partial sum, so no code taken on a dead or starting bias reaches a sum. In IDLE test_en takes precedence over run. A conversion
    // sequence looks at test_en only when a conversion ends, and returns to IDLE if it is high. A test
    // sequence ignores run and ends at the first rising edge that sees test_en low, in any phase.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            count         <= '0;
            settle        <= '0;
            testing       <= 1'b0;
            active        <= '0;
            rotation      <= '0;
            partial       <= '0;
            stale         <= 1'b0;
            trial         <= '0;
            fix_last      <= 1'b0;
            held_last     <= '0;
            bias_en       <= 1'b0;
            sel           <= 9'b1;
            top_rst       <= 1'b1;
            dac           <= '1;
            fire          <= 1'b0;
            code          <= '0;
            code_valid    <= 1'b0;
            sum           <= '0;
            sum_valid     <= 1'b0;
            pointer       <= '0;
            test_decision <= 1'b0;
        end else begin
            code_valid <= 1'b0;
            sum_valid  <= 1'b0;
            bias_en    <= enable;
            fix_last   <= dem_fix;
            held_last  <= held;
            if (settle != SETTLE_CYCLES)
                settle <= settle + 6'd1;

            // A new pointer choice restarts the sum, and the conversion in progress stays out of it.
            if (choice_changed) begin
                partial  <= '0;
                rotation <= '0;
                stale    <= 1'b1;
            end

            if (phase == FORCE)
                test_decision <= decision;

            // POWER-DOWN
            if (!enable) begin
                phase    <= IDLE;
                testing  <= 1'b0;
                count    <= '0;
                trial    <= '0;
                settle   <= '0;
                partial  <= '0;
                rotation <= '0;
                stale    <= 1'b0;
                top_rst  <= 1'b1;
                dac      <= '1;
                fire     <= 1'b0;
                sel      <= one_hot(active);
            end else if (testing && !test_en) begin
                phase   <= IDLE;
                testing <= 1'b0;
                count   <= '0;
                trial   <= '0;
                top_rst <= 1'b1;
                dac     <= '1;
                fire    <= 1'b0;
                active  <= next_pointer(active);
                sel     <= one_hot(next_pointer(active));
            end else begin
                case (phase)
                    IDLE: begin
                        top_rst <= 1'b1;
                        dac     <= '1;
                        fire    <= 1'b0;
                        stale   <= 1'b0;
                        if (dem_fix) begin
                            active <= held;
                            sel    <= one_hot(held);
                        end else begin
                            sel <= one_hot(active);
                        end
                        if (settle == SETTLE_CYCLES && (test_en || run)) begin
                            phase    <= SAMPLE;
                            count    <= '0;
                            testing  <= test_en;
                            partial  <= '0;
                            rotation <= '0;
                        end
                    end

                    // The plates are reset only from the second sample cycle. By then VS and the DAC are back at
                    // their sampling levels, so both plates return close to VCM and barely kick it.
                    SAMPLE: begin
                        top_rst <= 1'b1;
                        if (count == SAMPLE_CYCLES - 1) begin
                            phase   <= STEP;
                            count   <= '0;
                            top_rst <= 1'b0;
                        end else begin
                            count <= count + 4'd1;
                        end
                    end

                    // The plates are released one cycle before the units move, so VS steps only once both are floating.
                    STEP: begin
                        if (count == STEP_CYCLES - 1) begin
                            phase <= CONVERT;
                            count <= '0;
                            trial <= 10'b1 << (BITS - 1);
                            if (!testing) begin
                                dac  <= ~(10'b1 << (BITS - 1));
                                fire <= 1'b1;
                            end
                        end else begin
                            count <= count + 4'd1;
                            sel   <= ~one_hot(active);
                        end
                    end

                    // A test sequence keeps the DAC at code 0 through the first nine bit cycles and puts the
                    // forced code on it in the cycle of the LSB trial, so its first compare sees the hold of the
                    // SAR's last bit.
                    CONVERT: begin
                        if (testing) begin
                            trial <= trial >> 1;
                            if (trial == 10'b10) begin
                                phase <= FORCE;
                                dac   <= ~test_code;
                                fire  <= 1'b1;
                            end
                        end else if (trial == '0) begin
                            code       <= ~dac;
                            code_valid <= 1'b1;
                            pointer    <= active;
                            stale      <= 1'b0;
                            if (stale || choice_changed) begin
                                partial  <= '0;
                                rotation <= '0;
                            end else if (rotation == UNITS - 1) begin
                                sum       <= partial + {4'd0, ~dac};
                                sum_valid <= 1'b1;
                                partial   <= '0;
                                rotation  <= '0;
                            end else begin
                                partial  <= partial + {4'd0, ~dac};
                                rotation <= rotation + 4'd1;
                            end
                            active <= next_pointer(active);
                            sel    <= one_hot(next_pointer(active));
                            dac    <= '1;
                            count  <= '0;
                            if (run && !test_en)
                                phase <= SAMPLE;
                            else
                                phase <= IDLE;
                        end else begin
                            // a trial bit stays lowered while TOPD is still above TOPS
                            dac   <= (decision ? dac : (dac | trial)) & ~(trial >> 1);
                            trial <= trial >> 1;
                            fire  <= (trial >> 1) != '0;
                        end
                    end

                    // one forced compare a cycle, of the test_code seen at the edge that begins it
                    FORCE: begin
                        dac  <= ~test_code;
                        fire <= 1'b1;
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

    // LATCH CLOCK
    // fire changes only at a rising edge, while the inverted clock is low, so the AND cannot glitch.
    assign latch_clk = fire & ~clk;

endmodule
