// Checks of sar_ctrl made from its ports against the true cycle of the bench's clocks

`timescale 1ns / 1ps

module ctrl_check (
    input  logic               clk_bit,
    input  logic               clk_smp,
    input  logic               rst_n,
    input  logic [3:0]         cycle,
    // comparator rails at the bit latches, and the fine output stages as the
    // controller reads them
    input  logic               rail_c_p, rail_c_n, rail_a_p, rail_a_n, rail_b_p, rail_b_n,
    input  logic               cmp_a_p, cmp_a_n, cmp_b_p, cmp_b_n,
    input  logic [5:0]         c_ptr,
    input  logic               c_clr, c_sft_p, c_sft_n,
    input  logic [2:0]         c_tie, a_tie, b_tie,
    input  logic [6:1]         a_ptr, b_ptr,
    input  logic               a_clr, b_clr,
    input  logic               amp_rst, amp_en, sel_a, sel_b, stb_c, stb_a, stb_b, smp_cal,
    input  logic [8:0]         dout,
    input  logic               dvalid, cal_busy, cal_error,
    input  logic [5:0]         raw_d1,
    input  logic [6:0]         raw_dp, raw_dm,
    input  logic [10:0]        r_gain,
    input  logic signed [23:0] cal_mean,
    // the core's bit latches, from the model
    input  logic [5:0]         c_up, c_down,
    input  logic [6:1]         a_up, a_down, b_up, b_down
);

    // check names
    localparam int CHECKS = 31;
    string       names [0:CHECKS-1];
    int unsigned made [0:CHECKS-1];
    int unsigned missed [0:CHECKS-1];
    int unsigned failures = 0;

    initial begin
        names[0]  = "shift_states";
        names[1]  = "coarse_clear";
        names[2]  = "coarse_strobe";
        names[3]  = "coarse_pointers";
        names[4]  = "coarse_ties";
        names[5]  = "coarse_latches";
        names[6]  = "amplifier_phases";
        names[7]  = "array_select";
        names[8]  = "fine_strobes";
        names[9]  = "fine_clear";
        names[10] = "fine_pointers";
        names[11] = "fine_ties";
        names[12] = "fine_latches";
        names[13] = "output_edges";
        names[14] = "raw_codes";
        names[15] = "output_valid";
        names[16] = "output_arithmetic";
        names[17] = "output_code";
        names[18] = "cal_reciprocal";
        names[19] = "cal_offset";
        names[20] = "cal_flags";
        names[21] = "cal_retry";
        names[22] = "known_outputs";
        names[23] = "gain_spread";
        names[24] = "offset_spread";
        names[25] = "reset_phase";
        names[26] = "pins_in_cal";
        names[27] = "equal_outputs";
        names[28] = "fine_span";
        names[29] = "decision_timing";
        names[30] = "late_decisions";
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
    int unsigned equal_reads = 0;   // decisions with equal rails or outputs
    // bits whose strobe the bench timed to decide after the routed read deadline
    logic        window_on = 1'b0;
    logic [5:0]  window_d1 [0:7];
    logic [6:0]  window_dp [0:7];
    logic [6:0]  window_dm [0:7];
    // late array decisions seen up and seen 0, for the coarse, a and b bits
    int unsigned window_ones  [0:2][1:6];
    int unsigned window_zeros [0:2][1:6];

    initial
        for (int i = 0; i < 3; i++)
            for (int k = 1; k <= 6; k++) begin
                window_ones[i][k]  = 0;
                window_zeros[i][k] = 0;
            end

    // every array bit of every SAR decided late both ways since the counts were cleared
    function automatic bit window_covered();
        for (int i = 0; i < 3; i++)
            for (int k = 1; k <= 6; k++)
                if (window_ones[i][k] == 0 || window_zeros[i][k] == 0) return 1'b0;
        return 1'b1;
    endfunction

    function automatic int slot(input int unsigned n);
        return n % 8;
    endfunction

    // decision as the latches and the controller take it: equal rails or outputs are a 0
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
    // Decisions are taken from the rails at the falling edge after their
    // strobe, and what the controller must drive from that edge. Bit latches
    // are mirrored from the decisions: up holds a 1, down a 0 or a tie. The
    // expected codes come from the latches a cycle later, and the seventh fine
    // decision from the output stage as the controller sees it. Fine arrays are
    // indexed 0 for a, 1 for b.
    logic [5:0] mirror_c_up = '0, mirror_c_down = '0;
    logic [6:1] mirror_up [0:1];
    logic [6:1] mirror_down [0:1];
    logic       mirror_valid [0:2];     // coarse, a, b
    logic [5:0] expect_c_ptr;
    logic [2:0] expect_c_tie;
    logic [6:1] expect_ptr [0:1];
    logic [2:0] expect_tie [0:1];
    logic       expect_clr [0:1];
    logic       checkable = 1'b0;       // no run of a sample out of step with the bench is left
    int unsigned tie_reads = 0;         // bits that the force must set

    initial
        for (int i = 0; i < 3; i++) mirror_valid[i] = 1'b0;

    always @(negedge rst_n)
        for (int i = 0; i < 3; i++) mirror_valid[i] = 1'b0;

    function automatic int fine_array(input int role, input int at);
        // role 0 ping, 1 pong; 0 is array a
        return (role == 0) == ping_a[at] ? 0 : 1;
    endfunction

    always @(negedge clk_bit) begin
        int unsigned n, previous;
        int          sn, sp, at, j, k, array, start;
        logic        tie, d, p, m, up, down;
        n = sample;
        previous = sample - 1;
        sn = slot(n);
        sp = slot(previous);

        if (rst_n && clk_smp) seen[sn] = 1'b1;
        if (cycle == 0) aligned[sn] = rst_n;
        checkable = aligned[sn] && (cycle > 8 || aligned[sp]);

        // coarse: bit k armed in cycle 7 - k, forced in 8 - k, read in 9 - k
        expect_c_ptr = '0;
        expect_c_tie = '0;
        if (cycle >= 2 && cycle <= 7)
            expect_c_ptr[7 - cycle] = 1'b1;
        if (cycle >= 3 && cycle <= 8) begin
            k   = 8 - cycle;
            tie = rail_c_p === rail_c_n;
            d   = decision(rail_c_p, rail_c_n);
            mirror_c_up[k]   = d;
            mirror_c_down[k] = !d;
            expect_c_ptr[k]     = 1'b1;
            expect_c_tie[k % 3] = 1'b1;
            window_d1[sn][k]    = window_on;
            if (tie) tie_reads++;
        end
        if (cycle >= 4 && cycle <= 9) begin
            k = 9 - cycle;
            d1[sn][k] = c_up[k];
            if (window_d1[sn][k] && mirror_valid[0]) begin
                if (c_up[k]) window_ones[0][k + 1]++;
                else         window_zeros[0][k + 1]++;
                if (record("late_decisions", c_up[k] === mirror_c_up[k] && c_down[k] === !mirror_c_up[k]))
                    $display("coarse bit %0d: latches up %b down %b, decision %b", k, c_up[k], c_down[k],
                             mirror_c_up[k]);
            end
        end
        if (cycle == 14 || cycle == 2) begin
            mirror_c_up   = '0;
            mirror_c_down = '0;
            mirror_valid[0] = aligned[sn];
        end

        // fine: ping starts at 11 and forces 12 to 15, 0, 1; pong starts at
        // 14 and forces 15, 0 to 4. Step j arms bit 6 - j, forces bit 7 - j
        // and reads the latch of bit 8 - j; step 7 also reads the seventh
        // decision.
        for (int i = 0; i < 2; i++) begin
            expect_ptr[i] = '0;
            expect_tie[i] = '0;
        end
        for (int role = 0; role < 2; role++) begin
            start = role == 0 ? 11 : 14;
            if (cycle >= start) begin
                j  = cycle - start;
                at = sn;
            end else begin
                j  = cycle + 16 - start;
                at = sp;
            end
            if (j <= 7) begin
                array = fine_array(role, at);
                if (j <= 5)
                    expect_ptr[array][6 - j] = 1'b1;
                if (j >= 1 && j <= 6) begin
                    k   = 7 - j;
                    p   = array == 0 ? rail_a_p : rail_b_p;
                    m   = array == 0 ? rail_a_n : rail_b_n;
                    tie = p === m;
                    d   = decision(p, m);
                    expect_ptr[array][k]     = 1'b1;
                    expect_tie[array][k % 3] = 1'b1;
                    if (role == 0) window_dp[at][k] = window_on;
                    else           window_dm[at][k] = window_on;
                    if (aligned[at]) begin
                        mirror_up[array][k]   = d;
                        mirror_down[array][k] = !d;
                        if (tie) tie_reads++;
                    end
                end
                if (j >= 2) begin
                    k    = 8 - j;
                    up   = array == 0 ? a_up[k] : b_up[k];
                    down = array == 0 ? a_down[k] : b_down[k];
                    if (role == 0) dp[at][k] = up;
                    else           dm[at][k] = up;
                    if ((role == 0 ? window_dp[at][k] : window_dm[at][k]) && mirror_valid[1 + array]) begin
                        if (up) window_ones[1 + array][k]++;
                        else    window_zeros[1 + array][k]++;
                        if (record("late_decisions", up === mirror_up[array][k] && down === !mirror_up[array][k]))
                            $display("array %s bit %0d: latches up %b down %b, decision %b", array == 0 ? "a" : "b",
                                     k, up, down, mirror_up[array][k]);
                    end
                end
                if (j == 7) begin
                    p = array == 0 ? cmp_a_p : cmp_b_p;
                    m = array == 0 ? cmp_a_n : cmp_b_n;
                    d = decision(p, m);
                    if (role == 0) begin dp[at][0] = d; window_dp[at][0] = window_on; end
                    else           begin dm[at][0] = d; window_dm[at][0] = window_on; end
                end
            end
        end

        // A fine array's latches are cleared from its load (8 for ping, 11
        // for pong) to its start, and from reset to its first start. Ping
        // alternates, so at cycle 8 it is the array that was not ping before.
        // In cycles 9 and 10 the pong array last started in the sample
        // before, unknown after a reset.
        for (int i = 0; i < 2; i++) expect_clr[i] = 1'b0;
        if (cycle == 8)
            expect_clr[ping_a[sp] ? 1 : 0] = 1'b1;
        if (cycle >= 9 && cycle <= 10) begin
            expect_clr[fine_array(0, sn)] = 1'b1;
            if (!aligned[sp]) expect_clr[fine_array(1, sn)] = 1'bx;
        end
        if (cycle >= 11 && cycle <= 13)
            expect_clr[fine_array(1, sn)] = 1'b1;
        if (cycle == 11) begin
            array = fine_array(1, sn);
            mirror_up[array]   = '0;
            mirror_down[array] = '0;
            mirror_valid[1 + array] = aligned[sn];
        end

        // sample complete
        if (cycle == 5 && aligned[sp] && valid[sp] && cal[sp]
            && cal_outcome == CAL_NONE)
            take_calibration(previous);
    end

    // A raised tie line must find exactly one pointer high among its bits, so
    // that it never reaches the bit before or after, and no line stays high
    // across two falling edges, so that its uses are a whole cycle apart.
    logic [2:0] tie_before [0:2];

    function automatic logic [5:0] coarse_line(input int line);
        return 6'b001001 << line;
    endfunction

    function automatic logic [6:1] fine_line(input int line);
        // bit k is on line k mod 3
        return line == 0 ? 6'b100100 : line == 1 ? 6'b001001 : 6'b010010;
    endfunction

    function automatic bit reaches_one(input logic tie, input logic [6:0] pointers);
        return tie !== 1'b1 || $countones(pointers) == 1;
    endfunction

    // pointers, clears and tie forces just after the falling edge
    always @(negedge clk_bit) begin
        #0.001;
        if (rst_n === 1'b1 && checkable) begin
            if (record("coarse_pointers", c_ptr === expect_c_ptr))
                $display("cycle %0d: c_ptr %b, expected %b", cycle, c_ptr, expect_c_ptr);
            if (record("coarse_ties", c_tie === expect_c_tie))
                $display("cycle %0d: c_tie %b, expected %b", cycle, c_tie, expect_c_tie);
            if (record("coarse_clear", c_clr === (cycle >= 14 || cycle <= 1)))
                $display("cycle %0d: c_clr %b", cycle, c_clr);
            if (record("fine_pointers", a_ptr === expect_ptr[0] && b_ptr === expect_ptr[1]))
                $display("cycle %0d: a_ptr %b b_ptr %b, expected %b %b", cycle, a_ptr, b_ptr,
                         expect_ptr[0], expect_ptr[1]);
            if (record("fine_ties", a_tie === expect_tie[0] && b_tie === expect_tie[1]))
                $display("cycle %0d: a_tie %b b_tie %b, expected %b %b", cycle, a_tie, b_tie,
                         expect_tie[0], expect_tie[1]);
            for (int line = 0; line < 3; line++) begin
                if (record("coarse_ties", reaches_one(c_tie[line], c_ptr & coarse_line(line))
                                          && !(c_tie[line] && tie_before[0][line])))
                    $display("cycle %0d: c_tie %b reaches c_ptr %b or follows itself", cycle, c_tie, c_ptr);
                if (record("fine_ties", reaches_one(a_tie[line], a_ptr & fine_line(line))
                                        && reaches_one(b_tie[line], b_ptr & fine_line(line))
                                        && !(a_tie[line] && tie_before[1][line])
                                        && !(b_tie[line] && tie_before[2][line])))
                    $display("cycle %0d: a_tie %b b_tie %b reach a_ptr %b b_ptr %b or follow themselves",
                             cycle, a_tie, b_tie, a_ptr, b_ptr);
            end
            if (record("fine_clear", (a_clr === expect_clr[0] || expect_clr[0] === 1'bx)
                                     && (b_clr === expect_clr[1] || expect_clr[1] === 1'bx)))
                $display("cycle %0d: a_clr %b b_clr %b, expected %b %b", cycle, a_clr, b_clr,
                         expect_clr[0], expect_clr[1]);
        end
        tie_before[0] = c_tie;
        tie_before[1] = a_tie;
        tie_before[2] = b_tie;
    end

    // ------------------------------------------------------------------
    // Every output moves on its own edge: strobe enables on rising edges,
    // everything else on falling edges, and all of them at a reset.
    realtime last_rise = -1.0, last_fall = -1.0, last_reset = -1.0;
    logic edges_armed = 1'b0;

    always @(posedge clk_bit) last_rise = $realtime;
    always @(negedge clk_bit) last_fall = $realtime;
    always @(negedge rst_n) begin
        last_reset  = $realtime;
        edges_armed = 1'b1;
    end

    always @(c_ptr or c_clr or c_tie or a_ptr or a_clr or a_tie or b_ptr or b_clr or b_tie
             or c_sft_p or c_sft_n or amp_rst or amp_en or sel_a or sel_b or smp_cal)
        if (edges_armed)
            if (record("output_edges", $realtime == last_fall || $realtime == last_reset))
                $display("a falling-edge output moved away from a falling edge");

    always @(stb_c or stb_a or stb_b)
        if (edges_armed)
            if (record("output_edges", $realtime == last_rise || $realtime == last_reset))
                $display("a strobe enable moved away from a rising edge");

    // ------------------------------------------------------------------
    // states, looked at on the rising edge, set by the falling edge before
    logic smp_cal_before;

    always @(posedge clk_bit) begin
        int unsigned n, previous, earlier;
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

            if (record("coarse_strobe", stb_c === (cycle >= 3 && cycle <= 8)))
                $display("cycle %0d: stb_c %b", cycle, stb_c);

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

            // the ping array's latches were cleared at its load
            if (cycle == 9) begin
                mirror_up[fine_array(0, sn)]   = '0;
                mirror_down[fine_array(0, sn)] = '0;
                mirror_valid[1 + fine_array(0, sn)] = 1'b1;
            end
        end

        // The core's latches before this edge's strobes hold every decision
        // read so far, a tie as a 0, and nothing else.
        if (cycle >= 1 && aligned[sn] && (cycle > 9 || aligned[sp])) begin
            if (mirror_valid[0])
                if (record("coarse_latches", c_up === mirror_c_up && c_down === mirror_c_down))
                    $display("cycle %0d: coarse latches up %b down %b, decisions give %b %b", cycle,
                             c_up, c_down, mirror_c_up, mirror_c_down);
            if (mirror_valid[1])
                if (record("fine_latches", a_up === mirror_up[0] && a_down === mirror_down[0]))
                    $display("cycle %0d: array a latches up %b down %b, decisions give %b %b", cycle,
                             a_up, a_down, mirror_up[0], mirror_down[0]);
            if (mirror_valid[2])
                if (record("fine_latches", b_up === mirror_up[1] && b_down === mirror_down[1]))
                    $display("cycle %0d: array b latches up %b down %b, decisions give %b %b", cycle,
                             b_up, b_down, mirror_up[1], mirror_down[1]);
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

        // raw codes of the previous sample once its SARs finish
        if (aligned[sp]) begin
            if (cycle == 7)
                if (record("raw_codes", raw_d1 === d1[sp] && raw_dp === dp[sp]
                                        && raw_dm === dm[sp]))
                    $display("raw %0d %0d %0d, latches gave %0d %0d %0d", raw_d1, raw_dp, raw_dm,
                             d1[sp], dp[sp], dm[sp]);

            // each late decision on its own: the code bit is the latch's, or
            // for the seventh the output stage's as read
            if (cycle == 7) begin
                for (int k = 0; k < 6; k++)
                    if (window_d1[sp][k])
                        if (record("late_decisions", raw_d1[k] === d1[sp][k]))
                            $display("D1 bit %0d: code %b, latch %b", k, raw_d1[k], d1[sp][k]);
                for (int k = 0; k < 7; k++) begin
                    if (window_dp[sp][k])
                        if (record("late_decisions", raw_dp[k] === dp[sp][k]))
                            $display("Dp bit %0d: code %b, latch %b", k, raw_dp[k], dp[sp][k]);
                    if (window_dm[sp][k])
                        if (record("late_decisions", raw_dm[k] === dm[sp][k]))
                            $display("Dm bit %0d: code %b, latch %b", k, raw_dm[k], dm[sp][k]);
                end
            end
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
    wire [68:0] outputs = {
        c_ptr, c_clr, c_tie, c_sft_p, c_sft_n, a_ptr, a_clr, a_tie, b_ptr, b_clr, b_tie,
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
