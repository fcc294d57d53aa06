// Controller bench around the real-number model

`timescale 1ns / 1ps

module ctrl_tb;

    logic       clk_bit = 1'b0;
    logic       clk_smp = 1'b0;
    logic       rst_n;
    logic [3:0] cycle = 4'd0;
    logic [8:0] dout;
    logic       dvalid, cal_busy, cal_error;
    logic [5:0] raw_d1;
    logic [6:0] raw_dp, raw_dm;

    adc_model dut (.clk_bit, .clk_smp, .rst_n, .dout, .dvalid, .cal_busy, .cal_error, .raw_d1, .raw_dp, .raw_dm);

    ctrl_check check (
        .clk_bit, .clk_smp, .rst_n, .cycle,
        .rail_c_p (dut.rail_c_p), .rail_c_n (dut.rail_c_n),
        .rail_a_p (dut.rail_a_p), .rail_a_n (dut.rail_a_n),
        .rail_b_p (dut.rail_b_p), .rail_b_n (dut.rail_b_n),
        .cmp_a_p (dut.ctrl.cmp_a_p), .cmp_a_n (dut.ctrl.cmp_a_n),
        .cmp_b_p (dut.ctrl.cmp_b_p), .cmp_b_n (dut.ctrl.cmp_b_n),
        .c_ptr (dut.ctrl.c_ptr), .c_clr (dut.ctrl.c_clr), .c_tie (dut.ctrl.c_tie),
        .c_sft_p (dut.ctrl.c_sft_p), .c_sft_n (dut.ctrl.c_sft_n),
        .a_ptr (dut.ctrl.a_ptr), .a_clr (dut.ctrl.a_clr), .a_tie (dut.ctrl.a_tie),
        .b_ptr (dut.ctrl.b_ptr), .b_clr (dut.ctrl.b_clr), .b_tie (dut.ctrl.b_tie),
        .amp_rst (dut.ctrl.amp_rst), .amp_en (dut.ctrl.amp_en),
        .sel_a (dut.ctrl.sel_a), .sel_b (dut.ctrl.sel_b),
        .stb_c (dut.ctrl.stb_c), .stb_a (dut.ctrl.stb_a), .stb_b (dut.ctrl.stb_b),
        .smp_cal (dut.ctrl.smp_cal),
        .dout (dut.ctrl.dout), .dvalid (dut.ctrl.dvalid),
        .cal_busy (dut.ctrl.cal_busy), .cal_error (dut.ctrl.cal_error),
        .raw_d1 (dut.ctrl.raw_d1), .raw_dp (dut.ctrl.raw_dp), .raw_dm (dut.ctrl.raw_dm),
        .r_gain (dut.ctrl.cal.r_gain), .cal_mean (dut.ctrl.cal.cal_mean),
        .c_up (dut.c_up), .c_down (dut.c_down),
        .a_up (dut.a_up), .a_down (dut.a_down), .b_up (dut.b_up), .b_down (dut.b_down)
    );

    // clocks as in adc_steps: clk_smp high from the rise of cycle 0 to the fall of cycle 2
    // Both clocks fall together at the end of cycle 2, and the controller then reads
    // clk_smp low. smp_lag makes clk_smp fall that much later, so that it reads high.
    real smp_lag = 0.0;

    initial begin
        #10;
        forever begin
            if (cycle == 0) clk_smp = 1'b1;
            clk_bit = 1'b1;
            #3.125;
            if (cycle == 2 && smp_lag == 0.0) clk_smp = 1'b0;
            clk_bit = 1'b0;
            if (cycle == 2 && smp_lag > 0.0) begin
                #(smp_lag);
                clk_smp = 1'b0;
                #(3.125 - smp_lag);
            end else
                #3.125;
            cycle = cycle + 4'd1;
        end
    end

    // controller output delay at the core: the budgets of tt, ss_cold and ff_hot
    real ctrl_delay_tt = 1.45e-9;

    // Late decisions land up to 1.08 ns before clk_bit falls, the earliest
    // that a routed controller has sampled its comparator inputs at
    // ss_n40C_1v60.
    real read_deadline = 1.08e-9;

    // ------------------------------------------------------------------
    // model settings: a linear amplifier with the same gain in calibration and
    // conversion, and the noise draws off, so that cases can be compared code for code
    task automatic set_model(input real gain, input real amp_offset,
                             input real coarse_offset, input real fine_a_offset, input real fine_b_offset);
        wait (dut.params_loaded);
        dut.set_amp_linear(gain, 0.0);
        dut.amp_gain_scale = 1.0;
        dut.amp_offset     = amp_offset;
        dut.cmp_c_offset   = coarse_offset;
        dut.cmp_a_offset   = fine_a_offset;
        dut.cmp_b_offset   = fine_b_offset;
        dut.samp_noise     = 0.0;
        dut.amp_noise      = 0.0;
        dut.cmp_c_noise    = 0.0;
        dut.cmp_f_noise    = 0.0;
        dut.ctrl_delay     = ctrl_delay_tt;
        dut.cmp_read_ahead = 0.0;
    endtask

    // ------------------------------------------------------------------
    // input at the pins: a DC level, or a full-scale 4.9 MHz sine while calibrating
    logic sine_on = 1'b0;
    real  sine_start;

    always #0.5 if (sine_on)
        dut.vin = 1.0 * $sin(2.0 * 3.14159265358979 * 4.9e-3 * ($realtime - sine_start));

    // DC inputs after calibration, one a sample; the coarse boundary at 0.5 V
    // and a bin centre among them
    // and 1.2 V over range at both ends, where the code must clamp
    localparam int INPUTS = 16;
    real inputs [0:INPUTS-1];
    initial begin
        inputs[0]  = -0.92;  inputs[1]  = -0.73;  inputs[2]  = -0.52;  inputs[3]  = -0.3125;
        inputs[4]  = -0.14;  inputs[5]  =  0.0;   inputs[6]  =  0.171875; inputs[7] = 0.33;
        inputs[8]  =  0.5;   inputs[9]  =  0.61;  inputs[10] =  0.78;  inputs[11] =  0.94;
        inputs[12] = -0.011; inputs[13] =  0.027; inputs[14] = -1.2;  inputs[15] =  1.2;
    end

    int          codes [0:INPUTS-1];
    int          fine_p [0:INPUTS-1];
    int          fine_m [0:INPUTS-1];
    int unsigned code_count;
    logic        collecting = 1'b0;
    int unsigned input_index;

    always @(negedge cal_busy) if (collecting) begin
        sine_on     = 1'b0;
        input_index = 0;
        dut.vin     = inputs[0];
    end

    always @(negedge clk_bit) if (collecting && !cal_busy && cycle == 5 && input_index < INPUTS - 1) begin
        input_index++;
        dut.vin = inputs[input_index];
    end

    always @(posedge dvalid) if (collecting) begin
        #0.001;
        if (code_count < INPUTS) begin
            codes[code_count]  = dout;
            fine_p[code_count] = raw_dp;
            fine_m[code_count] = raw_dm;
        end
        code_count++;
    end

    // ------------------------------------------------------------------
    // one case: reset, release at a phase of the sample, calibrate, convert
    localparam int CAL_AT_ZERO = 0, CAL_AT_DC = 1, CAL_AT_SINE = 2;
    logic        finished;
    logic        case_done = 1'b0;
    logic [10:0] case_r;
    logic signed [23:0] case_mean;

    task automatic run_case(input string label, input int phase, input real release_ns,
                            input int cal_input, input real cal_level);
        int unsigned waited;

        case_done  = 1'b0;
        rst_n      = 1'b0;
        collecting = 1'b0;
        sine_on    = 1'b0;
        dut.vin    = 0.0;
        repeat (40) @(posedge clk_bit);

        case (cal_input)
            CAL_AT_DC:   dut.vin = cal_level;
            CAL_AT_SINE: begin sine_start = $realtime; sine_on = 1'b1; end
            default:     dut.vin = 0.0;
        endcase
        code_count = 0;
        collecting = 1'b1;

        // release phase counted from the rise of clk_smp
        do @(posedge clk_bit); while (cycle != 0);
        #(phase * 6.25 + release_ns);
        rst_n = 1'b1;

        waited = 0;
        while (cal_busy !== 1'b0 && waited < 40 * 16) begin
            @(posedge clk_bit);
            waited++;
        end
        waited = 0;
        while (code_count < INPUTS && waited < (INPUTS + 4) * 16) begin
            @(posedge clk_bit);
            waited++;
        end
        finished  = cal_busy === 1'b0 && code_count == INPUTS;
        case_r    = dut.ctrl.cal.r_gain;
        case_mean = dut.ctrl.cal.cal_mean;
        collecting = 1'b0;
        sine_on    = 1'b0;
        case_done  = 1'b1;
        $display("case %-22s R %0d offset %0.3f cal_error %b attempts failed %0d codes %0d",
                 label, case_r, case_mean / 1024.0, cal_error, check.attempts_failed, code_count);
    endtask

    // ------------------------------------------------------------------
    // comparisons with the nominal case
    int          reference [0:INPUTS-1];
    logic [10:0] reference_r;
    logic signed [23:0] reference_mean;

    task automatic compare_exact(input string name);
        if (check.record(name, finished && cal_error === 1'b0 && case_r === reference_r
                               && case_mean === reference_mean))
            $display("R %0d offset %0d, nominal %0d %0d", case_r, case_mean, reference_r, reference_mean);
        for (int i = 0; i < INPUTS; i++)
            if (check.record(name, finished && codes[i] == reference[i]))
                $display("input %0.4f V: code %0d, nominal %0d", inputs[i], codes[i], reference[i]);
    endtask

    task automatic compare_near(input string name);
        if (check.record(name, finished && cal_error === 1'b0))
            $display("calibration did not finish cleanly");
        for (int i = 0; i < INPUTS; i++)
            if (check.record(name, finished && codes[i] - reference[i] <= 1 && reference[i] - codes[i] <= 1))
                $display("input %0.4f V: code %0d, nominal %0d", inputs[i], codes[i], reference[i]);
    endtask

    // At the largest gain with 3 sigma offsets, both fine codes of every input
    // inside the full scale must stay off the end codes (1 to 126), or the
    // fine span clips the residue.
    task automatic check_span(input string name);
        for (int i = 0; i < INPUTS; i++)
            if (inputs[i] <= 1.0 && inputs[i] >= -1.0)
                if (check.record(name, finished && fine_p[i] >= 1 && fine_p[i] <= 126
                                       && fine_m[i] >= 1 && fine_m[i] <= 126))
                    $display("input %0.4f V: Dp %0d, Dm %0d", inputs[i], fine_p[i], fine_m[i]);
    endtask

    // a calibration that must give up: three attempts of six conversions, then cal_error
    task automatic expect_cal_error();
        if (check.record("cal_retry", finished && cal_error === 1'b1 && check.attempts_failed == 3
                                      && check.cal_conversions == 18))
            $display("cal_error %b after %0d failed attempts, %0d conversions",
                     cal_error, check.attempts_failed, check.cal_conversions);
    endtask

    // ------------------------------------------------------------------
    // decision timing of the model's comparators, chosen before each strobe:
    // the measured law of the parameter file (early), every decision 50 ps
    // before clk_bit falls (late), at a seeded time between the routed read
    // deadline and the falling edge (window), or none at all, which raises no
    // rail and leaves a fine output stage's outputs both high (a tie). Fine
    // comparators a and b share one setting.
    localparam int EARLY = 0, LATE = 1, NEVER = 2, WINDOW = 3;
    localparam int TIMING_OFF = 0, TIMING_EQUAL = 1, TIMING_RANDOM = 2, TIMING_STUCK = 3,
                   TIMING_WINDOW = 4, TIMING_WINDOW_NEVER = 5;
    int          timing_mode = TIMING_OFF;
    int          coarse_timing = EARLY, fine_timing = EARLY;
    int unsigned strobes_timed [0:2];
    real         law [0:5];
    logic        law_saved = 1'b0;
    integer      timing_seed = 7;

    // a decision time in the window, 20 ps clear of either end
    function automatic real window_time();
        real ahead;
        ahead = 20e-12 + (read_deadline - 40e-12) * ($urandom(timing_seed) % 1000) / 999.0;
        timing_seed = timing_seed + 1;
        return 3.125e-9 - dut.strobe_delay - ahead;
    endfunction

    task automatic time_decisions(input int coarse, input int fine);
        real late, window;
        if (!law_saved) begin
            law[0] = dut.cmp_c_delay;
            law[1] = dut.cmp_c_regen;
            law[2] = dut.cmp_c_delay_min;
            law[3] = dut.cmp_f_delay;
            law[4] = dut.cmp_f_regen;
            law[5] = dut.cmp_f_delay_min;
            law_saved = 1'b1;
        end
        late = 3.125e-9 - dut.strobe_delay - 50e-12;
        case (coarse)
            LATE:    begin dut.cmp_c_delay = late; dut.cmp_c_regen = 0.0; dut.cmp_c_delay_min = late; end
            WINDOW:  begin
                window = window_time();
                dut.cmp_c_delay = window; dut.cmp_c_regen = 0.0; dut.cmp_c_delay_min = window;
            end
            NEVER:   begin dut.cmp_c_delay = 1.0; dut.cmp_c_regen = 0.0; dut.cmp_c_delay_min = 1.0; end
            default: begin dut.cmp_c_delay = law[0]; dut.cmp_c_regen = law[1]; dut.cmp_c_delay_min = law[2]; end
        endcase
        case (fine)
            LATE:    begin dut.cmp_f_delay = late; dut.cmp_f_regen = 0.0; dut.cmp_f_delay_min = late; end
            WINDOW:  begin
                window = window_time();
                dut.cmp_f_delay = window; dut.cmp_f_regen = 0.0; dut.cmp_f_delay_min = window;
            end
            NEVER:   begin dut.cmp_f_delay = 1.0; dut.cmp_f_regen = 0.0; dut.cmp_f_delay_min = 1.0; end
            default: begin dut.cmp_f_delay = law[3]; dut.cmp_f_regen = law[4]; dut.cmp_f_delay_min = law[5]; end
        endcase
        coarse_timing = coarse;
        fine_timing   = fine;
    endtask

    function automatic int random_timing();
        int draw;
        draw = $urandom(timing_seed) % 100;
        timing_seed = timing_seed + 1;
        return draw < 50 ? EARLY : draw < 85 ? LATE : NEVER;
    endfunction

    function automatic int window_or_never();
        int draw;
        draw = $urandom(timing_seed) % 4;
        timing_seed = timing_seed + 1;
        return draw == 0 ? NEVER : WINDOW;
    endfunction

    // Equal outputs: the coarse MSB, the last decisions of both fine SARs and
    // the fourth of pong, strobed with the ping's last, never come; in a
    // calibration conversion each of them reads 0 anyway. Random: each strobe
    // early, late or never. Stuck: no comparator ever decides, and fine b's
    // output stage is held both low at the controller, so that equal outputs
    // of either level are seen. Window: see the late cases below.
    always @(negedge clk_bit) begin
        logic [3:0] next;
        #0.5;
        next = cycle + 4'd1;
        case (timing_mode)
            TIMING_EQUAL:  time_decisions(next == 3 ? NEVER : EARLY, next == 2 || next == 5 ? NEVER : EARLY);
            TIMING_RANDOM: time_decisions(random_timing(), random_timing());
            TIMING_STUCK:  time_decisions(NEVER, NEVER);
            TIMING_WINDOW: time_decisions(WINDOW, WINDOW);
            TIMING_WINDOW_NEVER: time_decisions(window_or_never(), window_or_never());
            default:       if (coarse_timing != EARLY || fine_timing != EARLY) time_decisions(EARLY, EARLY);
        endcase
    end

    // strobes of each timing, counted at the edges they enable
    always @(posedge clk_bit) if (timing_mode == TIMING_RANDOM) begin
        if (dut.ctrl.stb_c === 1'b1) strobes_timed[coarse_timing]++;
        if (dut.ctrl.stb_a === 1'b1 || dut.ctrl.stb_b === 1'b1) strobes_timed[fine_timing]++;
    end

    initial
        for (int i = 0; i < 3; i++) strobes_timed[i] = 0;

    // The cases end by themselves within about 200 us; a run that does not
    // could not be judged, so it stops with an error.
    initial begin
        #1000000;
        $display("ctrl_tb: no result after 1 ms of simulated time");
        $fatal(1);
    end

    // ------------------------------------------------------------------
    initial begin
        real gains [0:6];
        real delays [0:2];
        int unsigned equal_before, ties_before;
        int unsigned timed_before [0:2];

        rst_n = 1'b0;
        gains[0] = 4.0; gains[1] = 4.5; gains[2] = 5.0; gains[3] = 6.0;
        gains[4] = 6.5; gains[5] = 7.3; gains[6] = 8.0;
        delays[0] = ctrl_delay_tt; delays[1] = 2.8e-9; delays[2] = 1.0e-9;

        // nominal
        set_model(5.7, 0.0, 0.0, 0.0, 0.0);
        run_case("nominal", 0, 1.0, CAL_AT_ZERO, 0.0);
        // the cases below are compared with this one, so it must itself calibrate
        if (check.record("gain_spread", finished && cal_error === 1'b0))
            $display("the nominal case did not calibrate and convert");
        for (int i = 0; i < INPUTS; i++) reference[i] = codes[i];
        reference_r    = case_r;
        reference_mean = case_mean;
        for (int i = 0; i < INPUTS; i++) $display("  %8.4f V  code %0d", inputs[i], reference[i]);

        // every release phase against clk_smp, R3, in both halves of the bit cycle
        for (int phase = 0; phase < 16; phase++) begin
            run_case($sformatf("release at cycle %0d", phase), phase, 1.0, CAL_AT_ZERO, 0.0);
            compare_exact("reset_phase");
            run_case($sformatf("release at cycle %0d.6", phase), phase, 4.0, CAL_AT_ZERO, 0.0);
            compare_exact("reset_phase");
        end

        // released just before clk_smp falls, with clk_smp falling late: the
        // first sample then runs two cycles behind and must be discarded
        smp_lag = 0.05;
        run_case("release at 2, smp late", 2, 1.0, CAL_AT_ZERO, 0.0);
        compare_exact("reset_phase");
        run_case("release at 1.6, smp late", 1, 4.0, CAL_AT_ZERO, 0.0);
        compare_exact("reset_phase");
        smp_lag = 0.0;

        // signals at the pins while calibrating, R5
        run_case("0.5 V at the pins", 5, 1.0, CAL_AT_DC, 0.5);
        compare_exact("pins_in_cal");
        run_case("1.2 V at the pins", 9, 1.0, CAL_AT_DC, 1.2);
        compare_exact("pins_in_cal");
        run_case("sine at the pins", 13, 1.0, CAL_AT_SINE, 0.0);
        compare_exact("pins_in_cal");

        // amplifier gain from 4 to 8
        foreach (gains[i]) begin
            set_model(gains[i], 0.0, 0.0, 0.0, 0.0);
            run_case($sformatf("gain %0.1f", gains[i]), 0, 1.0, CAL_AT_ZERO, 0.0);
            compare_near("gain_spread");
        end

        // offsets of 15 mV (3 sigma) at both ends of the gain range
        set_model(4.5, 0.015, 0.0, 0.0, 0.0);
        run_case("amplifier +15 mV", 0, 1.0, CAL_AT_ZERO, 0.0);
        compare_near("offset_spread");
        set_model(7.3, -0.015, 0.0, 0.0, 0.0);
        run_case("amplifier -15 mV", 0, 1.0, CAL_AT_ZERO, 0.0);
        compare_near("offset_spread");
        set_model(5.7, 0.0, 0.015, 0.0, 0.0);
        run_case("coarse +15 mV", 0, 1.0, CAL_AT_ZERO, 0.0);
        compare_near("offset_spread");
        set_model(5.7, 0.0, -0.015, 0.0, 0.0);
        run_case("coarse -15 mV", 0, 1.0, CAL_AT_ZERO, 0.0);
        compare_near("offset_spread");
        set_model(7.3, 0.0, 0.0, 0.015, -0.015);
        run_case("fine a +15, b -15 mV", 0, 1.0, CAL_AT_ZERO, 0.0);
        compare_near("offset_spread");
        set_model(7.3, 0.015, 0.015, -0.015, 0.015);
        run_case("all offsets at 7.3", 0, 1.0, CAL_AT_ZERO, 0.0);
        compare_near("offset_spread");
        check_span("fine_span");
        set_model(7.3, -0.015, -0.015, 0.015, -0.015);
        run_case("offsets reversed at 7.3", 0, 1.0, CAL_AT_ZERO, 0.0);
        compare_near("offset_spread");
        check_span("fine_span");
        set_model(4.0, -0.015, -0.015, 0.015, -0.015);
        run_case("all offsets at 4.0", 0, 1.0, CAL_AT_ZERO, 0.0);
        compare_near("offset_spread");

        // undecided comparators while calibrating, R2
        set_model(5.7, 0.0, 0.0, 0.0, 0.0);
        equal_before = check.equal_reads;
        fork
            run_case("equal latch outputs", 3, 1.0, CAL_AT_ZERO, 0.0);
            begin
                wait (rst_n === 1'b0);
                timing_mode = TIMING_EQUAL;
                wait ((cal_busy === 1'b0 && rst_n === 1'b1) || case_done);
                timing_mode = TIMING_OFF;
            end
        join
        timing_mode = TIMING_OFF;
        if (check.record("equal_outputs", check.equal_reads - equal_before >= 3 * 8))
            $display("only %0d equal reads", check.equal_reads - equal_before);
        compare_near("equal_outputs");

        // no decision through a whole calibration: every bit is forced or read
        // as 0, Dp - Dm is 0, and the calibration must give up with known outputs
        set_model(5.7, 0.0, 0.0, 0.0, 0.0);
        fork
            run_case("latch outputs stuck equal", 6, 1.0, CAL_AT_ZERO, 0.0);
            begin
                wait (rst_n === 1'b0);
                timing_mode = TIMING_STUCK;
                force dut.ctrl.cmp_b_p = 1'b0;
                force dut.ctrl.cmp_b_n = 1'b0;
                wait ((cal_busy === 1'b0 && rst_n === 1'b1) || case_done);
                timing_mode = TIMING_OFF;
                release dut.ctrl.cmp_b_p;
                release dut.ctrl.cmp_b_n;
            end
        join
        timing_mode = TIMING_OFF;
        if (check.record("equal_outputs", finished && cal_error === 1'b1 && check.attempts_failed == 3))
            $display("cal_error %b after %0d failed attempts", cal_error, check.attempts_failed);

        // decisions early, just before the falling edge and never, at random
        // once calibrated, with the controller's output delay of each corner
        // at the core
        foreach (delays[i]) begin
            set_model(5.7, 0.0, 0.0, 0.0, 0.0);
            dut.ctrl_delay = delays[i];
            for (int k = 0; k < 3; k++) timed_before[k] = strobes_timed[k];
            ties_before = check.tie_reads;
            fork
                run_case($sformatf("random timing, %0.2f ns", delays[i] * 1e9), 4, 1.0, CAL_AT_ZERO, 0.0);
                begin
                    wait (rst_n === 1'b0);
                    wait ((cal_busy === 1'b0 && rst_n === 1'b1) || case_done);
                    timing_mode = TIMING_RANDOM;
                    wait (case_done);
                    timing_mode = TIMING_OFF;
                end
            join
            if (check.record("decision_timing", finished && strobes_timed[EARLY] - timed_before[EARLY] >= 50
                                                && strobes_timed[LATE] - timed_before[LATE] >= 50
                                                && strobes_timed[NEVER] - timed_before[NEVER] >= 20
                                                && check.tie_reads - ties_before >= 20))
                $display("too few: strobes early %0d late %0d never %0d, tie reads %0d",
                         strobes_timed[EARLY] - timed_before[EARLY], strobes_timed[LATE] - timed_before[LATE],
                         strobes_timed[NEVER] - timed_before[NEVER], check.tie_reads - ties_before);
        end

        // Once calibrated, every decision between the routed read deadline
        // and the falling edge, then a quarter of them never: every array
        // bit's code must be its latch's, up for a late 1 and forced for a
        // late 0 or none. The seventh fine decisions are read as the routed
        // controller reads them, so a late one reads as 0.
        for (int mix = 0; mix < 2; mix++) begin
            set_model(5.7, 0.0, 0.0, 0.0, 0.0);
            dut.cmp_read_ahead = read_deadline;
            for (int i = 0; i < 3; i++)
                for (int k = 1; k <= 6; k++) begin
                    check.window_ones[i][k]  = 0;
                    check.window_zeros[i][k] = 0;
                end
            fork
                run_case(mix == 0 ? "late window" : "late window or never", 10, 1.0, CAL_AT_ZERO, 0.0);
                begin
                    wait (rst_n === 1'b0);
                    wait ((cal_busy === 1'b0 && rst_n === 1'b1) || case_done);
                    timing_mode = mix == 0 ? TIMING_WINDOW : TIMING_WINDOW_NEVER;
                    check.window_on = 1'b1;
                    wait (case_done);
                    timing_mode = TIMING_OFF;
                    check.window_on = 1'b0;
                end
            join
            if (check.record("late_decisions", finished && check.window_covered()))
                $display("not every array bit decided late both ways");
            if (mix == 0) compare_near("late_decisions");
        end
        dut.cmp_read_ahead = 0.0;

        // clipped denominator: both fine codes at full scale, R5
        set_model(5.7, 0.2, 0.0, 0.0, 0.0);
        run_case("clipped denominator", 0, 1.0, CAL_AT_ZERO, 0.0);
        expect_cal_error();

        // denominator above the window
        set_model(14.0, 0.0, 0.0, 0.0, 0.0);
        run_case("gain 14", 0, 1.0, CAL_AT_ZERO, 0.0);
        expect_cal_error();

        // first attempt clipped, the second one good
        set_model(5.7, 0.2, 0.0, 0.0, 0.0);
        fork
            run_case("clipped once", 0, 1.0, CAL_AT_ZERO, 0.0);
            begin
                wait (rst_n === 1'b0);
                wait (check.attempts_failed == 1 || case_done);
                dut.amp_offset = 0.0;
            end
        join
        if (check.record("cal_retry", finished && cal_error === 1'b0 && check.attempts_failed == 1))
            $display("cal_error %b after %0d failed attempts", cal_error, check.attempts_failed);
        compare_near("cal_retry");

        // the model's own noise draws, so that no two calibration conversions
        // are alike and R must follow the codes that were really converted
        set_model(5.7, 0.0, 0.0, 0.0, 0.0);
        dut.samp_noise  = 100e-6;
        dut.amp_noise   = 100e-6;
        dut.cmp_c_noise = 2e-3;
        dut.cmp_f_noise = 2e-3;
        run_case("noise draws on", 7, 1.0, CAL_AT_ZERO, 0.0);
        if (check.record("cal_reciprocal", finished && cal_error === 1'b0))
            $display("calibration with noise did not finish cleanly");

        check.summary();
        $display("failures = %0d", check.failures);
        $display("checks = %0d", check.checks_made());
        $finish;
    end

endmodule
