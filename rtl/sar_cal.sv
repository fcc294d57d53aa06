// Interpolation, calibration and output code of the schedinterp controller.
// Each finished sample gives sigma = Dp + Dm - 127 and delta = Dp - Dm. During
// calibration four samples are summed and R = 2^12 / mean(delta) is formed by a
// restoring divider; afterwards every sample's sigma is multiplied by R with a
// shift-and-add multiplier and added to the coarse code and the calibrated offset.

`timescale 1ns / 1ps

module sar_cal (
    input  logic       clk_bit,
    input  logic       rst_n,
    input  logic       at,            // the sample count runs
    input  logic       cycle_7,       // one-hot cycle 7 and 14 of the count
    input  logic       cycle_14,
    input  logic       sample_done,   // the pong fine SAR finished: codes complete
    input  logic [6:0] dp,            // +1/2 fine code of the finished sample
    input  logic [6:0] dm_done,       // -1/2 fine code, valid with sample_done
    input  logic [5:0] d1_hold,       // coarse code of the finished sample
    input  logic       valid_hold,    // the sample tracked after synchronisation
    input  logic       cal_hold,      // the sample tracked vcm

    output logic       smp_cal,
    output logic [8:0] dout,
    output logic       dvalid,
    output logic       cal_busy,
    output logic       cal_error,
    output logic [5:0] raw_d1,
    output logic [6:0] raw_dp,
    output logic [6:0] raw_dm
);

    // Calibration limits on the sum of four Dp - Dm (mean 8 to 48)
    localparam int unsigned SUM_DELTA_MIN = 32;
    localparam int unsigned SUM_DELTA_MAX = 192;
    localparam int unsigned CAL_DISCARD   = 2;
    localparam int unsigned CAL_AVERAGE   = 4;
    localparam int unsigned CAL_TRIES     = 3;
    // R = 2^12 / (Dp - Dm) for a gain of 5.7 (4A = 22.8), used after a failed calibration
    localparam logic [10:0] R_DEFAULT     = 11'd180;
    // ------------------------------------------------------------------
    // interpolation
    // With the fine zero between codes 63 and 64, sigma = Dp + Dm - 127 and
    // delta = Dp - Dm give f = sigma / (2 delta), and in units of 2^-10 output
    // LSB the code is (8 D1 + 4) 2^10 + sigma R with R = 2^12 / delta.
    logic signed [8:0]  sigma;
    logic        [7:0]  delta;
    logic        [5:0]  d1_out;
    logic               out_valid, out_cal;
    
    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            sigma     <= '0;
            delta     <= '0;
            d1_out    <= '0;
            out_valid <= 1'b0;
            out_cal   <= 1'b0;
            raw_d1    <= '0;
            raw_dp    <= '0;
            raw_dm    <= '0;
        end else if (sample_done) begin
            sigma     <= $signed({2'b00, dp}) + $signed({2'b00, dm_done}) - 9'sd127;
            delta     <= {1'b0, dp} - {1'b0, dm_done};
            d1_out    <= d1_hold;
            out_valid <= valid_hold;
            out_cal   <= cal_hold;
            raw_d1    <= d1_hold;
            raw_dp    <= dp;
            raw_dm    <= dm_done;
        end

    // shift-and-add multiplier, one bit of the multiplier a cycle
    logic               mul_go, mul_busy, mul_done;
    logic signed [11:0] mul_a;      // sigma, or a sum of four
    logic        [10:0] mul_b;      // R
    logic        [3:0]  mul_bit;
    logic signed [23:0] mul_acc;
    logic signed [23:0] mul_step;   // mul_a at the weight of the current bit
    logic        [10:0] mul_rest;   // bits of mul_b still to add, next at 0

    // The multiplicand moves one place a cycle so that no barrel shifter
    // sits in front of the accumulator's adder (slow-corner timing).
    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            mul_busy <= 1'b0;
            mul_done <= 1'b0;
            mul_bit  <= '0;
            mul_acc  <= '0;
            mul_step <= '0;
            mul_rest <= '0;
        end else begin
            mul_done <= 1'b0;
            if (mul_go) begin
                mul_busy <= 1'b1;
                mul_bit  <= '0;
                mul_acc  <= '0;
                mul_step <= 24'(mul_a);
                mul_rest <= mul_b;
            end else if (mul_busy) begin
                if (mul_rest[0])
                    mul_acc <= mul_acc + mul_step;
                mul_step <= mul_step <<< 1;
                mul_rest <= mul_rest >> 1;
                if (mul_bit == 4'd10) begin
                    mul_busy <= 1'b0;
                    mul_done <= 1'b1;
                end
                mul_bit <= mul_bit + 4'd1;
            end
        end

    // ------------------------------------------------------------------
    // calibration and output
    typedef enum logic [2:0] {
        CAL_COLLECT, CAL_DIVIDE, CAL_OFFSET, CAL_WAIT_EDGE, CAL_RUN
    } cal_state_t;

    cal_state_t         cal_state;
    logic [2:0]         cal_count;     // results seen in this attempt
    logic [1:0]         cal_tries;
    logic [9:0]         sum_delta;
    logic signed [11:0] sum_sigma;
    logic [8:0]         sum_d1;
    logic [10:0]        r_gain;
    logic signed [23:0] cal_mean;      // mean code of the calibration, 2^-10 LSB
    logic [15:0]        div_rem;
    logic [15:0]        div_quot;
    logic [4:0]         div_bit;
    logic               result_pending, convert_pending;
    logic signed [23:0] code_base;     // output code less the product, 2^-10 LSB

    // one conversion result a sample: capture, then multiply
    wire take_result = sample_done;

    // dividend bits of 2^15 enter from the top, one a cycle
    wire        [16:0] div_trial  = {div_rem, (div_bit == 5'd16)};
    // output code in 2^-10 LSB, then rounded
    wire signed [23:0] code_fine  = code_base + mul_acc;
    wire signed [14:0] code_round = 15'(code_fine >>> 10);

    // Every term of the output code but the product, with the rounding half,
    // summed a cycle ahead to shorten the path into dout. d1_out and cal_mean
    // are settled at least a dozen cycles before a multiply ends.
    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) code_base <= 24'sd4608;
        else        code_base <= $signed(24'(d1_out) <<< 13) + 24'sd4096 - cal_mean + 24'sd262144 + 24'sd512;

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            cal_state <= CAL_COLLECT;
            cal_count <= '0;
            cal_tries <= '0;
            sum_delta <= '0;
            sum_sigma <= '0;
            sum_d1    <= '0;
            r_gain    <= R_DEFAULT;
            cal_mean  <= 24'sd262144;
            div_rem   <= '0;
            div_quot  <= '0;
            div_bit   <= '0;
            cal_busy  <= 1'b1;
            cal_error <= 1'b0;
            smp_cal   <= 1'b1;
            mul_go    <= 1'b0;
            mul_a     <= '0;
            mul_b     <= '0;
            result_pending  <= 1'b0;
            convert_pending <= 1'b0;
            dout      <= '0;
            dvalid    <= 1'b0;
        end else begin
            mul_go <= 1'b0;
            result_pending <= take_result;

            if (at && cycle_7) dvalid <= 1'b0;

            case (cal_state)
                CAL_COLLECT: if (result_pending && out_valid && out_cal) begin
                    if (cal_count >= CAL_DISCARD) begin
                        sum_delta <= sum_delta + 10'(delta);
                        sum_sigma <= sum_sigma + 12'(sigma);
                        sum_d1    <= sum_d1 + 9'(d1_out);
                    end
                    if (cal_count == CAL_DISCARD + CAL_AVERAGE - 1) begin
                        cal_state <= CAL_DIVIDE;
                        // 2^15 / sum, rounded below into R = 2^14 / sum
                        div_rem   <= '0;
                        div_quot  <= '0;
                        div_bit   <= 5'd16;
                    end
                    cal_count <= cal_count + 3'd1;
                end

                CAL_DIVIDE: begin
                    if (sum_delta < SUM_DELTA_MIN || sum_delta > SUM_DELTA_MAX) begin
                        // out of window: try again, and give up after three attempts
                        cal_count <= '0;
                        sum_delta <= '0;
                        sum_sigma <= '0;
                        sum_d1    <= '0;
                        if (cal_tries == 2'(CAL_TRIES - 1)) begin
                            cal_error <= 1'b1;
                            r_gain    <= R_DEFAULT;
                            cal_mean  <= 24'sd262144;
                            cal_state <= CAL_WAIT_EDGE;
                        end else begin
                            cal_tries <= cal_tries + 2'd1;
                            cal_state <= CAL_COLLECT;
                        end
                    end else if (div_bit != 0) begin
                        // restoring division, one quotient bit a cycle
                        if (div_trial >= 17'(sum_delta)) begin
                            div_rem  <= 16'(div_trial - 17'(sum_delta));
                            div_quot <= {div_quot[14:0], 1'b1};
                        end else begin
                            div_rem  <= div_trial[15:0];
                            div_quot <= {div_quot[14:0], 1'b0};
                        end
                        div_bit <= div_bit - 5'd1;
                    end else begin
                        r_gain    <= 11'((div_quot + 16'd1) >> 1);
                        mul_a     <= sum_sigma;
                        mul_b     <= 11'((div_quot + 16'd1) >> 1);
                        mul_go    <= 1'b1;
                        cal_state <= CAL_OFFSET;
                    end
                end

                CAL_OFFSET: if (mul_done) begin
                    // mean of (8 D1 + 4) 2^10 + sigma R over the four conversions
                    cal_mean  <= ((24'(sum_d1) <<< 13) + 24'sd16384 + mul_acc) >>> 2;
                    cal_state <= CAL_WAIT_EDGE;
                end

                CAL_WAIT_EDGE: if (at && cycle_14) begin
                    // leave calibration between samples, before the next track phase
                    cal_busy  <= 1'b0;
                    smp_cal   <= 1'b0;
                    cal_state <= CAL_RUN;
                end

                CAL_RUN: begin
                    if (result_pending && out_valid && !out_cal) begin
                        mul_a  <= 12'(sigma);
                        mul_b  <= r_gain;
                        mul_go <= 1'b1;
                        convert_pending <= 1'b1;
                    end
                    if (mul_done && convert_pending) begin
                        if (code_round < 0)         dout <= 9'd0;
                        else if (code_round > 511)  dout <= 9'd511;
                        else                        dout <= 9'(code_round);
                        dvalid <= 1'b1;
                        convert_pending <= 1'b0;
                    end
                end

                default: cal_state <= CAL_COLLECT;
            endcase
        end

endmodule
