// Checks of sar_ctrl made from its ports against the true cycle of the bench's clocks

`timescale 1ns / 1ps

module ctrl_check (
    input  logic               clk_bit,
    input  logic               clk_smp,
    input  logic               rst_n,
    input  logic [3:0]         cycle,
    input  logic               cmp_c_p, cmp_c_n, cmp_a_p, cmp_a_n, cmp_b_p, cmp_b_n,
    input  logic [5:1]         c_hi_p, c_lo_p, c_hi_n, c_lo_n,
    input  logic               c_lsb_p, c_sft_p, c_lsb_n, c_sft_n,
    input  logic [6:1]         a_hi_p, a_lo_p, a_hi_n, a_lo_n,
    input  logic [6:1]         b_hi_p, b_lo_p, b_hi_n, b_lo_n,
    input  logic               amp_rst, amp_en, sel_a, sel_b, stb_c, stb_a, stb_b, smp_cal,
    input  logic [8:0]         dout,
    input  logic               dvalid, cal_busy, cal_error,
    input  logic [5:0]         raw_d1,
    input  logic [6:0]         raw_dp, raw_dm,
    input  logic [10:0]        r_gain,
    input  logic signed [23:0] cal_mean
);

    // check names
    localparam int CHECKS = 24;
    string       names [0:CHECKS-1];
    int unsigned made [0:CHECKS-1];
    int unsigned missed [0:CHECKS-1];
    int unsigned failures = 0;

    initial begin
        names[0]  = "shift_states";
        names[1]  = "track_state";
        names[2]  = "coarse_strobe";
        names[3]  = "coarse_switches";
        names[4]  = "amplifier_phases";
        names[5]  = "array_select";
        names[6]  = "fine_strobes";
        names[7]  = "fine_load";
        names[8]  = "fine_switches";
        names[9]  = "raw_codes";
        names[10] = "output_valid";
        names[11] = "output_arithmetic";
        names[12] = "output_code";
        names[13] = "cal_reciprocal";
        names[14] = "cal_offset";
        names[15] = "cal_flags";
        names[16] = "cal_retry";
        names[17] = "known_outputs";
        names[18] = "gain_spread";
        names[19] = "offset_spread";
        names[20] = "reset_phase";
        names[21] = "pins_in_cal";
        names[22] = "equal_outputs";
        names[23] = "fine_span";
        for (int i = 0; i < CHECKS; i++) begin
            made[i] = 0;
            missed[i] = 0;
        end
    end

    // Count one check, and return 1 when its failure should be printed.
    function automatic bit record(input string name, input bit ok);
        for (int i = 0; i < CHECKS; i++)
            if (names[i] == name) begin
                made[i]++;
                if (ok) return 1'b0;
                missed[i]++;
                failures++;
                if (missed[i] <= 5) $write("FAIL %s at %0.3f ns: ", name, $realtime);
                return missed[i] <= 5;
            end
        $display("ctrl_check: no check named %s", name);
        $fatal(1);
        return 1'b0;
    endfunction

    function automatic int unsigned checks_made();
        int unsigned count = 0;
        for (int i = 0; i < CHECKS; i++)
            if (made[i] > 0) count++;
        return count;
    endfunction

    task automatic summary();
        for (int i = 0; i < CHECKS; i++)
            $display("check %-18s made %6d  failed %4d", names[i], made[i], missed[i]);
    endtask

    // ------------------------------------------------------------------
    // samples, numbered at cycle 0; eight kept, indexed modulo 8
    int unsigned sample = 0;
    logic        aligned [0:7];     // rst_n high from the fall of clk_bit in cycle 0 on
    logic        seen    [0:7];     // clk_smp seen high out of reset
    logic        valid   [0:7];     // tracked after the controller synchronised
    logic        cal     [0:7];     // tracked vcm
    logic        ping_a  [0:7];     // +1/2 evaluation in array a
    logic [5:0]  d1      [0:7];
    logic [6:0]  dp      [0:7];
    logic [6:0]  dm      [0:7];
    int unsigned equal_reads = 0;   // decisions read from equal latch outputs

    function automatic int slot(input int unsigned n);
        return n % 8;
    endfunction

    // decision as the controller must read it: equal latch outputs are a 0
    function automatic logic decision(input logic p, input logic n);
        if (p === n) equal_reads++;
        return p & ~n;
    endfunction

    always @(negedge rst_n)
        for (int i = 0; i < 8; i++) begin
            aligned[i] = 1'b0;
            seen[i]    = 1'b0;
            valid[i]   = 1'b0;
        end

    // ------------------------------------------------------------------
    // calibration as the conversions produced it
    localparam int CAL_NONE = 0, CAL_PASSED = 1, CAL_FAILED = 2;
    int          cal_outcome = CAL_NONE;
    int unsigned cal_conversions = 0;   // calibration conversions since reset
    int unsigned attempts_failed = 0;
    int          cal_d1 [0:5];
    int          cal_sigma [0:5];
    int          cal_delta [0:5];
    real         expected_mean_delta;
    real         expected_offset;       // mean code of the four, in LSB
    int unsigned error_sample;          // sample whose cycle 9 must show cal_error
    logic        error_expected = 1'b0;
    int unsigned attempt_sample;        // sample whose cycle 9 follows a failed attempt
    logic        attempt_pending = 1'b0;

    always @(negedge rst_n) begin
        cal_outcome     = CAL_NONE;
        cal_conversions = 0;
        attempts_failed = 0;
        error_expected  = 1'b0;
        attempt_pending = 1'b0;
    end

    task automatic take_calibration(input int unsigned n);
        int index = cal_conversions % 6;
        int at = slot(n);
        int sum_delta = 0;
        real mean_code = 0.0;

        cal_d1[index]    = d1[at];
        cal_sigma[index] = int'(dp[at]) + int'(dm[at]) - 127;
        cal_delta[index] = int'(dp[at]) - int'(dm[at]);
        cal_conversions++;
        if (index != 5) return;

        // two discarded, four averaged
        for (int i = 2; i < 6; i++) sum_delta += cal_delta[i];
        expected_mean_delta = sum_delta / 4.0;
        $display("calibration attempt: Dp - Dm %0d %0d, then %0d %0d %0d %0d averaged, mean %0.2f",
                 cal_delta[0], cal_delta[1], cal_delta[2], cal_delta[3], cal_delta[4], cal_delta[5],
                 expected_mean_delta);
        if (expected_mean_delta < 8.0 || expected_mean_delta > 48.0) begin
            attempts_failed++;
            if (attempts_failed == 3) begin
                cal_outcome         = CAL_FAILED;
                expected_mean_delta = 4096.0 / 180.0;
                expected_offset     = 256.0;
                error_sample        = n + 1;
                error_expected      = 1'b1;
            end else begin
                attempt_sample  = n + 1;
                attempt_pending = 1'b1;
            end
        end else begin
            for (int i = 2; i < 6; i++)
                mean_code += 8.0 * (cal_d1[i] + 0.5) + 4.0 * cal_sigma[i] / expected_mean_delta;
            expected_offset = mean_code / 4.0;
            cal_outcome     = CAL_PASSED;
        end
    endtask

    // mean code of the four with the controller's own R, in 2^-10 LSB
    function automatic real offset_with_r();
        real total = 0.0;
        for (int i = 2; i < 6; i++)
            total += (8.0 * cal_d1[i] + 4.0) * 1024.0 + cal_sigma[i] * real'(r_gain);
        return total / 4.0;
    endfunction

    // ------------------------------------------------------------------
    // output codes
    function automatic int code_from_registers(input int unsigned n);
        longint sigma, fine, rounded;
        int at = slot(n);
        sigma   = longint'(dp[at]) + longint'(dm[at]) - 127;
        fine    = longint'(d1[at]) * 8192 + 4096 + sigma * longint'(r_gain)
                  - longint'(cal_mean) + 262144;
        rounded = (fine + 512) >>> 10;
        if (rounded < 0) rounded = 0;
        if (rounded > 511) rounded = 511;
        return int'(rounded);
    endfunction

    function automatic real code_exact(input int unsigned n);
        real sigma, code;
        int at = slot(n);
        sigma = real'(dp[at]) + real'(dm[at]) - 127.0;
        code  = 8.0 * (d1[at] + 0.5) + 4.0 * sigma / expected_mean_delta
                - expected_offset + 256.0;
        if (code < 0.0) code = 0.0;
        if (code > 511.0) code = 511.0;
        return code;
    endfunction

    // ------------------------------------------------------------------
    // decisions, read on the falling edge as the controller reads them
    always @(negedge clk_bit) begin
        int unsigned n, previous;
        int          sn, sp;
        n = sample;
        previous = sample - 1;
        sn = slot(n);
        sp = slot(previous);

        if (rst_n && clk_smp) seen[sn] = 1'b1;
        if (cycle == 0) aligned[sn] = rst_n;

        // coarse, cycles 3 to 8
        if (cycle >= 3 && cycle <= 8)
            d1[sn][8 - cycle] = decision(cmp_c_p, cmp_c_n);

        // ping: cycles 12 to 15, then 0 to 2 of the next sample
        if (cycle >= 12)
            dp[sn][6 - (cycle - 12)] = ping_a[sn] ? decision(cmp_a_p, cmp_a_n)
                                                            : decision(cmp_b_p, cmp_b_n);
        if (cycle <= 2)
            dp[sp][2 - cycle] = ping_a[sp] ? decision(cmp_a_p, cmp_a_n)
                                                                   : decision(cmp_b_p, cmp_b_n);

        // pong: cycle 15, then 0 to 5 of the next sample
        if (cycle == 15)
            dm[sn][6] = ping_a[sn] ? decision(cmp_b_p, cmp_b_n) : decision(cmp_a_p, cmp_a_n);
        if (cycle <= 5)
            dm[sp][5 - cycle] = ping_a[sp] ? decision(cmp_b_p, cmp_b_n)
                                                                   : decision(cmp_a_p, cmp_a_n);

        // sample complete
        if (cycle == 5 && aligned[sp] && valid[sp] && cal[sp]
            && cal_outcome == CAL_NONE)
            take_calibration(previous);
    end

    // ------------------------------------------------------------------
    // states, looked at on the rising edge, set by the falling edge before
    logic smp_cal_before;

    function automatic logic coarse_track();
        return c_hi_p == '1 && c_lo_p == '0 && c_lsb_p && c_sft_p
            && c_hi_n == '1 && c_lo_n == '0 && c_lsb_n && c_sft_n;
    endfunction

    function automatic logic fine_reset(input logic [6:1] hi_p, lo_p, hi_n, lo_n);
        return hi_p == '1 && lo_p == '0 && hi_n == '1 && lo_n == '0;
    endfunction

    function automatic logic fine_moved(input logic [6:1] hi_p, lo_p, hi_n, lo_n,
                                        input logic [6:0] code);
        return hi_p == ~code[6:1] && lo_p == ~code[6:1] && hi_n == code[6:1] && lo_n == code[6:1];
    endfunction

    always @(posedge clk_bit) begin
        int unsigned n, previous, earlier;
        logic [5:1] hi_p, lo_p, hi_n, lo_n;
        logic       strobe_a, strobe_b, dvalid_expected, here;
        int         sn, sp, se;

        if (cycle == 0) begin
            sample++;
            sn = slot(sample);
            sp = slot(sample - 1);
            valid[sn]   = seen[sp] && rst_n;
            seen[sn]    = 1'b0;
            aligned[sn] = 1'b0;
        end
        n        = sample;
        previous = sample - 1;
        earlier  = sample - 2;
        sn = slot(n);
        sp = slot(previous);
        se = slot(earlier);

        if (cycle == 1) cal[sn] = smp_cal;

        // cycle 0 shows what cycle 15 of the sample before left
        here = cycle == 0 ? aligned[sp] : aligned[sn];

        if (here) begin
            // shift units, R1
            case (cycle)
                9, 10, 11:  if (record("shift_states", c_sft_p === 1'b1 && c_sft_n === 1'b0))
                                $display("cycle %0d: sft_p %b sft_n %b, expected 1 0", cycle, c_sft_p, c_sft_n);
                12, 13, 14: if (record("shift_states", c_sft_p === 1'b0 && c_sft_n === 1'b1))
                                $display("cycle %0d: sft_p %b sft_n %b, expected 0 1", cycle, c_sft_p, c_sft_n);
                default:    if (record("shift_states", c_sft_p === 1'b1 && c_sft_n === 1'b1))
                                $display("cycle %0d: sft_p %b sft_n %b, expected 1 1", cycle, c_sft_p, c_sft_n);
            endcase

            if (cycle <= 3 || cycle == 15)
                if (record("track_state", coarse_track()))
                    $display("cycle %0d: coarse array not in its track state", cycle);

            if (record("coarse_strobe", stb_c === (cycle >= 3 && cycle <= 8)))
                $display("cycle %0d: stb_c %b", cycle, stb_c);

            // coarse switches after each decision
            if (cycle >= 4 && cycle <= 14) begin
                for (int b = 1; b <= 5; b++) begin
                    logic decided;
                    decided = cycle > 8 - b;
                    hi_p[b] = decided ? ~d1[sn][b] : 1'b1;
                    lo_p[b] = decided ? ~d1[sn][b] : 1'b0;
                    hi_n[b] = decided ?  d1[sn][b] : 1'b1;
                    lo_n[b] = decided ?  d1[sn][b] : 1'b0;
                end
                if (record("coarse_switches",
                           c_hi_p === hi_p && c_lo_p === lo_p && c_hi_n === hi_n && c_lo_n === lo_n
                           && c_lsb_p === (cycle >= 9 ? ~d1[sn][0] : 1'b1)
                           && c_lsb_n === (cycle >= 9 ?  d1[sn][0] : 1'b1)))
                    $display("cycle %0d: D1 %b, hi_p %b lo_p %b hi_n %b lo_n %b lsb %b %b", cycle,
                             d1[sn], c_hi_p, c_lo_p, c_hi_n, c_lo_n, c_lsb_p, c_lsb_n);
            end

            if (record("amplifier_phases",
                       amp_en === (cycle == 10 || cycle == 11 || cycle == 13 || cycle == 14) && amp_rst === !amp_en))
                $display("cycle %0d: amp_en %b amp_rst %b", cycle, amp_en, amp_rst);

            // array selection; ping alternates between a and b
            if (cycle == 9) begin
                ping_a[sn] = sel_a;
                if (record("array_select", sel_a !== sel_b && (^{sel_a, sel_b}) !== 1'bx
                                           && (!aligned[sp] || sel_a !== ping_a[sp])))
                    $display("sel_a %b sel_b %b, previous ping in a %b", sel_a, sel_b, ping_a[sp]);
            end else if (cycle >= 10 && cycle <= 11) begin
                if (record("array_select", sel_a === ping_a[sn] && sel_b === !ping_a[sn]))
                    $display("cycle %0d: sel_a %b sel_b %b", cycle, sel_a, sel_b);
            end else if (cycle >= 12 && cycle <= 14) begin
                if (record("array_select", sel_a === !ping_a[sn] && sel_b === ping_a[sn]))
                    $display("cycle %0d: sel_a %b sel_b %b", cycle, sel_a, sel_b);
            end else if (cycle == 15 || cycle <= 8) begin
                if (record("array_select", sel_a === 1'b0 && sel_b === 1'b0))
                    $display("cycle %0d: sel_a %b sel_b %b", cycle, sel_a, sel_b);
            end

            // arrays reset while the amplifier resets them
            if (cycle == 9)
                if (record("fine_load", ping_a[sn] ? fine_reset(a_hi_p, a_lo_p, a_hi_n, a_lo_n)
                                                        : fine_reset(b_hi_p, b_lo_p, b_hi_n, b_lo_n)))
                    $display("ping array not reset at cycle 9");
            if (cycle == 12)
                if (record("fine_load", ping_a[sn] ? fine_reset(b_hi_p, b_lo_p, b_hi_n, b_lo_n)
                                                        : fine_reset(a_hi_p, a_lo_p, a_hi_n, a_lo_n)))
                    $display("pong array not reset at cycle 12");
        end

        // fine strobes: ping 12 to 2, pong 15 to 5
        if ((cycle >= 9 && aligned[sn]) || (cycle <= 8 && aligned[sp])) begin
            strobe_a = 1'b0;
            strobe_b = 1'b0;
            if (cycle >= 12) begin
                if (ping_a[sn]) begin strobe_a = 1'b1; strobe_b = cycle == 15; end
                else                 begin strobe_b = 1'b1; strobe_a = cycle == 15; end
            end else if (cycle <= 5) begin
                if (ping_a[sp]) begin strobe_a = cycle <= 2; strobe_b = 1'b1; end
                else                        begin strobe_b = cycle <= 2; strobe_a = 1'b1; end
            end
            if (record("fine_strobes", stb_a === strobe_a && stb_b === strobe_b))
                $display("cycle %0d: stb_a %b stb_b %b, expected %b %b", cycle, stb_a, stb_b, strobe_a, strobe_b);
        end

        // switches and raw codes of the previous sample once its SARs finish
        if (aligned[sp]) begin
            if (cycle == 3)
                if (record("fine_switches", ping_a[sp]
                           ? fine_moved(a_hi_p, a_lo_p, a_hi_n, a_lo_n, dp[sp])
                           : fine_moved(b_hi_p, b_lo_p, b_hi_n, b_lo_n, dp[sp])))
                    $display("ping array does not hold Dp %0d", dp[sp]);
            if (cycle == 6)
                if (record("fine_switches", ping_a[sp]
                           ? fine_moved(b_hi_p, b_lo_p, b_hi_n, b_lo_n, dm[sp])
                           : fine_moved(a_hi_p, a_lo_p, a_hi_n, a_lo_n, dm[sp])))
                    $display("pong array does not hold Dm %0d", dm[sp]);
            if (cycle == 7)
                if (record("raw_codes", raw_d1 === d1[sp] && raw_dp === dp[sp]
                                        && raw_dm === dm[sp]))
                    $display("raw %0d %0d %0d, decisions gave %0d %0d %0d", raw_d1, raw_dp, raw_dm,
                             d1[sp], dp[sp], dm[sp]);
        end

        // one code for each conversion, raised at the fall of cycle 4 two samples on
        if (rst_n) begin
            dvalid_expected = valid[se] && !cal[se] && cycle >= 5 && cycle <= 7;
            if (record("output_valid", dvalid === dvalid_expected))
                $display("cycle %0d: dvalid %b, expected %b", cycle, dvalid, dvalid_expected);
            if (dvalid_expected && cycle == 5) begin
                int expected;
                real exact;
                expected = code_from_registers(earlier);
                exact    = code_exact(earlier);
                if (record("output_arithmetic", dout === 9'(expected)))
                    $display("dout %0d, expected %0d from D1 %0d Dp %0d Dm %0d R %0d offset %0d",
                             dout, expected, d1[se], dp[se], dm[se],
                             r_gain, cal_mean);
                if (record("output_code", (^dout) !== 1'bx && (real'(dout) - exact) <= 1.0
                                          && (exact - real'(dout)) <= 1.0))
                    $display("dout %0d, exact %0.3f", dout, exact);
            end
        end

        // calibration flags: smp_cal follows cal_busy and moves only at cycle 14
        if (rst_n && aligned[sn]) begin
            if (record("cal_flags", smp_cal === cal_busy
                                    && (cycle == 15 || smp_cal === smp_cal_before)
                                    && (cal_busy || cal_outcome != CAL_NONE)
                                    && (cal_error === (cal_outcome == CAL_FAILED && !cal_busy)
                                        || (cal_error && cal_outcome == CAL_FAILED))))
                $display("cycle %0d: smp_cal %b cal_busy %b cal_error %b, outcome %0d",
                         cycle, smp_cal, cal_busy, cal_error, cal_outcome);
        end
        smp_cal_before = smp_cal;

        // cal_error after the third failed attempt, not before
        if (cycle == 9 && error_expected && n == error_sample) begin
            error_expected = 1'b0;
            if (record("cal_retry", cal_error === 1'b1))
                $display("no cal_error after three failed attempts");
        end
        if (cycle == 9 && attempt_pending && n == attempt_sample) begin
            attempt_pending = 1'b0;
            if (record("cal_retry", cal_error === 1'b0 && cal_busy === 1'b1))
                $display("attempt %0d failed, cal_error %b cal_busy %b", attempts_failed, cal_error, cal_busy);
        end
    end

    // R and the offset once calibration ends
    always @(negedge cal_busy) if (rst_n) begin
        #0.001;
        if (cal_outcome == CAL_PASSED) begin
            real r_exact;
            r_exact = 4096.0 / expected_mean_delta;
            if (record("cal_reciprocal", real'(r_gain) - r_exact <= 1.0 && r_exact - real'(r_gain) <= 1.0))
                $display("R %0d, 2^12 / %0.2f = %0.2f", r_gain, expected_mean_delta, r_exact);
            if (record("cal_offset", real'(cal_mean) - offset_with_r() <= 1.0
                                     && offset_with_r() - real'(cal_mean) <= 1.0
                                     && (real'(cal_mean) / 1024.0 - expected_offset) <= 0.25
                                     && (expected_offset - real'(cal_mean) / 1024.0) <= 0.25))
                $display("offset %0d, mean code %0.1f (%0.3f LSB with exact R)", cal_mean,
                         offset_with_r(), expected_offset);
        end else if (cal_outcome == CAL_FAILED) begin
            if (record("cal_retry", r_gain === 11'd180 && cal_mean === 24'sd262144 && cal_error === 1'b1))
                $display("after three failures R %0d offset %0d cal_error %b", r_gain, cal_mean, cal_error);
        end
    end

    // ------------------------------------------------------------------
    // every output known on every clock edge out of reset
    wire [111:0] outputs = {
        c_hi_p, c_lo_p, c_lsb_p, c_sft_p, c_hi_n, c_lo_n, c_lsb_n, c_sft_n,
        a_hi_p, a_lo_p, a_hi_n, a_lo_n, b_hi_p, b_lo_p, b_hi_n, b_lo_n,
        amp_rst, amp_en, sel_a, sel_b, stb_c, stb_a, stb_b, smp_cal,
        dout, dvalid, cal_busy, cal_error, raw_d1, raw_dp, raw_dm
    };
    logic armed = 1'b0;

    always @(posedge clk_bit or negedge clk_bit) begin
        if (rst_n === 1'b0) armed = 1'b1;
        if (armed) begin
            #0.001;
            if (record("known_outputs", (^outputs) !== 1'bx))
                $display("%b", outputs);
        end
    end

endmodule
