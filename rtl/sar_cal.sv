// Interpolation, calibration and output code of the schedinterp controller.
// Each finished sample gives sigma = Dp + Dm - 127 and delta = Dp - Dm. During
// calibration four samples are summed and R = 2^12 / mean(delta) is formed by a
// divider, one quotient bit a cycle; afterwards every sample's sigma is multiplied
// by R with a shift-and-add multiplier whose accumulator starts from the coarse
// code and the calibrated offset. No adder is wider than 12 bits, so that every
// path fits its bit period at ss_n40C_1v60.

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
    // cal_mean before calibration: mid-scale, 256 LSB in 2^-10 LSB
    localparam logic [23:0] MEAN_DEFAULT  = 24'd262144;
    // bin centre (4096), rounding half (512) and mid-scale (262144) of the output code
    localparam logic [23:0] CODE_CONSTANT = 24'd266752;

    // ------------------------------------------------------------------
    // interpolation
    // With the fine zero between codes 63 and 64, sigma = Dp + Dm - 127 and
    // delta = Dp - Dm give f = sigma / (2 delta), and in units of 2^-10 output
    // LSB the code is (8 D1 + 4) 2^10 + sigma R with R = 2^12 / delta.

    // dm_done comes through the engines' multiplexer, so the codes are only
    // captured here and sigma and delta are formed a cycle later.
    logic out_valid, out_cal;

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            out_valid <= 1'b0;
            out_cal   <= 1'b0;
            raw_d1    <= '0;
            raw_dp    <= '0;
            raw_dm    <= '0;
        end else if (sample_done) begin
            out_valid <= valid_hold;
            out_cal   <= cal_hold;
            raw_d1    <= d1_hold;
            raw_dp    <= dp;
            raw_dm    <= dm_done;
        end

    wire signed [8:0] sigma = $signed({2'b00, raw_dp}) + $signed({2'b00, raw_dm}) - 9'sd127;
    wire        [7:0] delta = {1'b0, raw_dp} - {1'b0, raw_dm};

    logic signed [8:0] sigma_q;
    logic        [7:0] delta_q;

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            sigma_q <= '0;
            delta_q <= '0;
        end else begin
            sigma_q <= sigma;
            delta_q <= delta;
        end

    // ------------------------------------------------------------------
    // multiplier: init + m R, two bits of m a cycle
    // m is signed (sigma, or the sum of four), and its bit 9 weighs -2^9. The
    // two partial products of a cycle are formed a cycle ahead and merged with
    // the accumulator by one carry-save stage, and the accumulator adds in six
    // 4-bit segments, each segment's carry a cycle later. The five pairs are
    // added at counts 0 to 4 and the carries have settled after count 9, so
    // the product is complete twelve cycles after the load as before. With
    // 8-bit segments and one bit a cycle the segment adder missed at
    // ss_n40C_1v60.
    logic               mul_load;         // set by the state machine below
    logic signed [9:0]  mul_load_m;
    logic        [10:0] mul_load_r;
    logic        [23:0] mul_load_init;
    logic               mul_busy, mul_done;
    logic        [3:0]  mul_count;        // pair added next
    logic        [7:0]  mul_rest;         // bits of m still to form, next at 1:0
    logic        [23:0] mul_addend;       // R at the weight of the next even bit
    logic        [23:0] mul_even;         // partial products of this cycle
    logic        [23:0] mul_odd;
    logic               mul_negate;       // mul_odd is the complement: add 1
    logic        [23:0] mul_acc;
    logic        [4:0]  mul_carry;        // into segments 1 to 5

    // carry-save stage
    wire [23:0] mul_save  = mul_acc ^ mul_even ^ mul_odd;
    wire [23:0] mul_twice = {(mul_acc[22:0] & mul_even[22:0]) | (mul_acc[22:0] & mul_odd[22:0])
                             | (mul_even[22:0] & mul_odd[22:0]), 1'b0};

    // segment sums
    wire [5:0] mul_carry_in = {mul_carry, mul_negate};
    logic [23:0] mul_sum;
    logic [5:0]  mul_carry_out;

    always_comb
        for (int i = 0; i < 6; i++)
            {mul_carry_out[i], mul_sum[4*i +: 4]} =
                {1'b0, mul_save[4*i +: 4]} + {1'b0, mul_twice[4*i +: 4]} + 5'(mul_carry_in[i]);

    wire mul_sign = mul_count == 4'd3 && mul_rest[1];

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            mul_busy   <= 1'b0;
            mul_done   <= 1'b0;
            mul_count  <= '0;
            mul_rest   <= '0;
            mul_addend <= '0;
            mul_even   <= '0;
            mul_odd    <= '0;
            mul_negate <= 1'b0;
            mul_acc    <= '0;
            mul_carry  <= '0;
        end else begin
            mul_done <= 1'b0;
            if (mul_load) begin
                mul_busy   <= 1'b1;
                mul_count  <= '0;
                mul_rest   <= mul_load_m[9:2];
                mul_addend <= 24'(mul_load_r) << 2;
                mul_even   <= mul_load_m[0] ? 24'(mul_load_r) : 24'd0;
                mul_odd    <= mul_load_m[1] ? 24'(mul_load_r) << 1 : 24'd0;
                mul_negate <= 1'b0;
                mul_acc    <= mul_load_init;
                mul_carry  <= '0;
            end else if (mul_busy) begin
                mul_acc    <= mul_sum;
                mul_carry  <= mul_carry_out[4:0];
                mul_even   <= mul_rest[0] ? mul_addend : 24'd0;
                mul_odd    <= !mul_rest[1] ? 24'd0 : mul_sign ? ~(mul_addend << 1) : mul_addend << 1;
                mul_negate <= mul_sign;
                mul_addend <= mul_addend << 2;
                mul_rest   <= mul_rest >> 2;
                mul_count  <= mul_count + 4'd1;
                if (mul_count == 4'd11) begin
                    mul_busy <= 1'b0;
                    mul_done <= 1'b1;
                end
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
    logic signed [9:0]  sum_sigma;     // four sigma, at most 508 in size
    logic [8:0]         sum_d1;
    logic               sum_late;      // a calibration sample is added this cycle
    logic signed [10:0] window_low;    // bounds on the last delta of the four
    logic signed [10:0] window_high;
    logic [10:0]        r_gain;
    logic signed [23:0] cal_mean;      // mean code of the calibration, 2^-10 LSB
    logic               window_fail;
    logic               div_first;
    logic [9:0]         div_addend;    // minus the divisor after a trial that fitted, else the divisor
    logic [8:0]         div_rem;       // less the divisor when the last trial did not fit
    logic [10:0]        div_quot;
    logic [4:0]         div_bit;
    logic               result_pending, convert_pending;
    logic [7:0]         offset_low, offset_mid, offset_high;
    logic [1:0]         offset_carry;

    // One conversion result a sample. Its sums are added a cycle after the
    // state machine counts it (sum_late), so the window test of the last one,
    // in the first cycle of the division, compares its delta with bounds
    // formed from the sum of the earlier three. Only cal_error follows the
    // test in that cycle; the retry or the end of calibration follows a cycle
    // later from window_fail, since its fanout would not fit the cycle.
    wire take_result = sample_done;
    wire in_window   = $signed({3'b000, delta_q}) >= window_low && $signed({3'b000, delta_q}) <= window_high;

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            window_low  <= 11'sd32;
            window_high <= 11'sd192;
        end else begin
            window_low  <= 11'(SUM_DELTA_MIN) - $signed({1'b0, sum_delta});
            window_high <= 11'(SUM_DELTA_MAX) - $signed({1'b0, sum_delta});
        end

    // CODE_CONSTANT - cal_mean, one 8-bit segment and its carry a cycle.
    // cal_mean changes only at the end of a calibration, at least a sample
    // before the first conversion that reads the difference.
    wire [8:0] offset_low_next  = {1'b0, CODE_CONSTANT[7:0]} + {1'b0, ~cal_mean[7:0]} + 9'd1;
    wire [8:0] offset_mid_next  = {1'b0, CODE_CONSTANT[15:8]} + {1'b0, ~cal_mean[15:8]} + 9'(offset_carry[0]);
    wire [7:0] offset_high_next = CODE_CONSTANT[23:16] + ~cal_mean[23:16] + 8'(offset_carry[1]);

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            offset_low   <= 8'h00;
            offset_mid   <= 8'h12;
            offset_high  <= 8'h00;
            offset_carry <= 2'b11;
        end else begin
            offset_low   <= offset_low_next[7:0];
            offset_mid   <= offset_mid_next[7:0];
            offset_high  <= offset_high_next;
            offset_carry <= {offset_mid_next[8], offset_low_next[8]};
        end

    // code less the product: (8 D1 + 4) 2^10 + 512 - cal_mean + 2^18
    wire [10:0] code_top  = 11'(raw_d1) + {offset_high, offset_mid[7:5]};
    wire [23:0] code_base = {code_top, offset_mid[4:0], offset_low};

    // Division of 2^15, whose only 1 enters at the first step. Within the
    // window the divisor lies from 32 to 192, so the first five trials (1 to
    // 16) never fit and are plain shifts, taken while the last delta is still
    // being added and its negative formed. After that the remainder is not
    // restored when a trial does not fit; the next step adds the divisor
    // instead of subtracting it, and the quotient bits are those of a
    // restoring divider. The last sign picks the next step's addend into a
    // register, so that no select lies in front of the adder (it missed at
    // ss_n40C_1v60 with the select from div_fit).
    // The partial remainder fits 9 bits and the quotient 11.
    logic [9:0] div_negative;

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) div_negative <= '0;
        else        div_negative <= -sum_delta;

    wire        div_shift = div_bit > 5'd11;
    wire [9:0]  div_next  = {div_rem, 1'b0} + div_addend;
    wire [10:0] r_divided = 11'((12'(div_quot) + 12'd1) >> 1);

    // multiplier start: the calibration's product, or a conversion's
    wire launch_cal     = cal_state == CAL_DIVIDE && div_bit == 5'd0;
    wire launch_convert = cal_state == CAL_RUN && result_pending && out_valid && !out_cal;
    assign mul_load      = launch_cal || launch_convert;
    assign mul_load_m    = launch_cal ? sum_sigma : 10'(sigma);
    assign mul_load_r    = launch_cal ? r_divided : r_gain;
    assign mul_load_init = launch_cal ? {1'b0, 10'(sum_d1) + 10'd2, 13'd0} : code_base;

    // code in 2^-10 LSB, rounded and clamped
    wire code_low  = mul_acc[23];
    wire code_high = !mul_acc[23] && |mul_acc[22:19];

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            cal_state <= CAL_COLLECT;
            cal_count <= '0;
            cal_tries <= '0;
            sum_delta <= '0;
            sum_sigma <= '0;
            sum_d1    <= '0;
            sum_late  <= 1'b0;
            r_gain    <= R_DEFAULT;
            cal_mean  <= MEAN_DEFAULT;
            window_fail <= 1'b0;
            div_first <= 1'b0;
            div_addend <= '0;
            div_rem   <= '0;
            div_quot  <= '0;
            div_bit   <= '0;
            cal_busy  <= 1'b1;
            cal_error <= 1'b0;
            smp_cal   <= 1'b1;
            result_pending  <= 1'b0;
            convert_pending <= 1'b0;
            dout      <= '0;
            dvalid    <= 1'b0;
        end else begin
            sum_late  <= 1'b0;
            window_fail <= 1'b0;
            div_first <= 1'b0;
            result_pending <= take_result;

            if (sum_late) begin
                sum_delta <= sum_delta + 10'(delta_q);
                sum_sigma <= sum_sigma + 10'(sigma_q);
                sum_d1    <= sum_d1 + 9'(raw_d1);
            end

            if (at && cycle_7) dvalid <= 1'b0;

            case (cal_state)
                CAL_COLLECT: if (result_pending && out_valid && out_cal) begin
                    if (cal_count >= CAL_DISCARD) sum_late <= 1'b1;
                    if (cal_count == CAL_DISCARD + CAL_AVERAGE - 1) begin
                        cal_state <= CAL_DIVIDE;
                        // 2^15 / sum, rounded below into R = 2^14 / sum
                        div_first <= 1'b1;
                        div_quot  <= '0;
                        div_bit   <= 5'd16;
                    end
                    cal_count <= cal_count + 3'd1;
                end

                CAL_DIVIDE: begin
                    // one quotient bit a cycle
                    if (div_bit != 0) begin
                        if (div_shift) begin
                            div_rem  <= div_first ? 9'd1 : {div_rem[7:0], 1'b0};
                            div_addend <= div_negative;
                            div_quot <= {div_quot[9:0], 1'b0};
                        end else begin
                            div_rem  <= div_next[8:0];
                            div_addend <= div_next[9] ? sum_delta : div_negative;
                            div_quot <= {div_quot[9:0], !div_next[9]};
                        end
                        div_bit <= div_bit - 5'd1;
                    end else begin
                        r_gain    <= r_divided;
                        cal_state <= CAL_OFFSET;
                    end

                    if (div_first && !in_window) begin
                        window_fail <= 1'b1;
                        if (cal_tries == 2'(CAL_TRIES - 1)) cal_error <= 1'b1;
                    end
                    if (window_fail) begin
                        // out of window: try again, and give up after three attempts
                        cal_count <= '0;
                        sum_delta <= '0;
                        sum_sigma <= '0;
                        sum_d1    <= '0;
                        if (cal_tries == 2'(CAL_TRIES - 1)) begin
                            r_gain    <= R_DEFAULT;
                            cal_mean  <= MEAN_DEFAULT;
                            cal_state <= CAL_WAIT_EDGE;
                        end else begin
                            cal_tries <= cal_tries + 2'd1;
                            cal_state <= CAL_COLLECT;
                        end
                    end
                end

                CAL_OFFSET: if (mul_done) begin
                    // mean of (8 D1 + 4) 2^10 + sigma R over the four conversions
                    cal_mean  <= {2'b00, mul_acc[23:2]};
                    cal_state <= CAL_WAIT_EDGE;
                end

                CAL_WAIT_EDGE: if (at && cycle_14) begin
                    // leave calibration between samples, before the next track phase
                    cal_busy  <= 1'b0;
                    smp_cal   <= 1'b0;
                    cal_state <= CAL_RUN;
                end

                CAL_RUN: begin
                    if (launch_convert) convert_pending <= 1'b1;
                    if (mul_done && convert_pending) begin
                        if (code_low)       dout <= 9'd0;
                        else if (code_high) dout <= 9'd511;
                        else                dout <= mul_acc[18:10];
                        dvalid <= 1'b1;
                        convert_pending <= 1'b0;
                    end
                end

                default: cal_state <= CAL_COLLECT;
            endcase
        end

endmodule
