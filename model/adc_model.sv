// Real-number model of the schedinterp core around the real controller. Each
// analog block is its equation: the sampler holds the input with its error and
// a kT/C draw, each array is its unit weights over its plate capacitance and
// settles after each step, each comparator is its trip point plus a noise draw
// and decides after a delay that grows as its input shrinks, each bit latch is
// set by its comparator's rail while its pointer is high or forced to its 0 side,
// and the controller reads the codes from the up latches. The amplifier is its
// measured transfer curve. Parameters are read from a `name value` file
// given by +params=FILE and can be overridden by hierarchical assignment once
// params_loaded is set.

`timescale 1ns / 1ps

module adc_model (
    input  logic       clk_bit,
    input  logic       clk_smp,
    input  logic       rst_n,
    output logic [8:0] dout,
    output logic       dvalid,
    output logic       cal_busy,
    output logic       cal_error,
    output logic [5:0] raw_d1,
    output logic [6:0] raw_dp,
    output logic [6:0] raw_dm
);

    // differential input at the pins (V); the testbench sets it
    real vin = 0.0;

    // references (V)
    real vrefp;
    real vrefn;

    // sampler: gain, third-order error (1/V^2) and kT/C (V rms differential)
    real samp_gain;
    real samp_k3;
    real samp_noise;

    // held input as the coarse arrays see it: gain and third-order terms (1, 1/V^2)
    real plate_k1;
    real plate_k3;

    // coarse arrays: capacitance of each control (F) and whole plate (F)
    // index 0 to 11: hi5 hi4 hi3 hi2 hi1 lo5 lo4 lo3 lo2 lo1 lsb sft
    real c6p_w [0:11];
    real c6n_w [0:11];
    real c6p_total;
    real c6n_total;

    // fine arrays a and b, index 0 to 11: hi6 .. hi1 lo6 .. lo1
    real c7ap_w [0:11];
    real c7an_w [0:11];
    real c7bp_w [0:11];
    real c7bn_w [0:11];
    real c7ap_total;
    real c7an_total;
    real c7bp_total;
    real c7bn_total;

    // amplifier: held input (V) against differential output (V) at nine points,
    // at the calibration and at the conversion common mode
    real amp_cal_in   [0:8];
    real amp_cal_out  [0:8];
    real amp_conv_in  [0:8];
    real amp_conv_out [0:8];
    real amp_gain_scale;    // multiplies the curve about its zero-input output
    real amp_offset;        // added to the held input (V)
    real amp_noise;         // input-referred, each evaluation (V rms)
    real amp_swing;         // output clips at +-amp_swing (V differential)

    // comparators: trip point (V) and input noise (V rms)
    real cmp_c_offset;
    real cmp_a_offset;
    real cmp_b_offset;
    real cmp_c_noise;
    real cmp_f_noise;

    // decision delay from the strobe to the rail (s): at 0.5 mV, its growth per
    // e-fold of smaller input, and its floor for large inputs
    real cmp_c_delay;
    real cmp_c_regen;
    real cmp_c_delay_min;
    real cmp_f_delay;
    real cmp_f_regen;
    real cmp_f_delay_min;

    // timing of the core (s): clk_bit to a strobe, rail to a driver input
    // through a bit latch, clk_bit to a controller output at the core
    real strobe_delay;
    real latch_delay;
    real ctrl_delay;

    // How long before clk_bit falls the routed controller samples the fine
    // output stages (s). The parameter file does not set it, and 0 reads them
    // at the edge.
    real cmp_read_ahead = 0.0;

    // array settling from a driver input (s): dead time, then exponential
    real c6_settle_delay;
    real c6_settle_tau;
    real c7_settle_delay;
    real c7_settle_tau;

    // noise draws
    integer noise_seed;
    bit     noise_frozen = 1'b0;
    bit     params_loaded = 1'b0;

    // ------------------------------------------------------------------
    // controller
    logic [5:0] c_ptr;
    logic       c_clr, c_sft_p, c_sft_n;
    logic [2:0] c_tie, a_tie, b_tie;
    logic [6:1] a_ptr, b_ptr;
    logic       a_clr, b_clr;
    logic       amp_rst, amp_en, sel_a, sel_b, stb_c, stb_a, stb_b, smp_cal;
    logic       cmp_a_p = 1'b0, cmp_a_n = 1'b0;
    logic       cmp_b_p = 1'b0, cmp_b_n = 1'b0;
    logic       cmp_a_p_read = 1'b0, cmp_a_n_read = 1'b0;
    logic       cmp_b_p_read = 1'b0, cmp_b_n_read = 1'b0;
    logic [5:0] c_rd;
    logic [6:1] a_rd, b_rd;

    sar_ctrl ctrl (
        .clk_bit, .clk_smp, .rst_n,
        .cmp_a_p (cmp_a_p_read), .cmp_a_n (cmp_a_n_read),
        .cmp_b_p (cmp_b_p_read), .cmp_b_n (cmp_b_n_read),
        .c_rd, .a_rd, .b_rd,
        .c_ptr, .c_clr, .c_tie, .c_sft_p, .c_sft_n,
        .a_ptr, .a_clr, .a_tie, .b_ptr, .b_clr, .b_tie,
        .amp_rst, .amp_en, .sel_a, .sel_b, .stb_c, .stb_a, .stb_b, .smp_cal,
        .dout, .dvalid, .cal_busy, .cal_error, .raw_d1, .raw_dp, .raw_dm
    );

    // the fine output stages as the controller's registers see them
    always @(cmp_a_p or cmp_a_n or cmp_b_p or cmp_b_n) begin
        cmp_a_p_read <= #(cmp_read_ahead * 1e9) cmp_a_p;
        cmp_a_n_read <= #(cmp_read_ahead * 1e9) cmp_a_n;
        cmp_b_p_read <= #(cmp_read_ahead * 1e9) cmp_b_p;
        cmp_b_n_read <= #(cmp_read_ahead * 1e9) cmp_b_n;
    end

    // ------------------------------------------------------------------
    // parameter file
    localparam real UNSET = -1.0e30;

    string coarse_controls [0:11] = '{"hi5", "hi4", "hi3", "hi2", "hi1",
                                      "lo5", "lo4", "lo3", "lo2", "lo1", "lsb", "sft"};
    string fine_controls [0:11]   = '{"hi6", "hi5", "hi4", "hi3", "hi2", "hi1",
                                      "lo6", "lo5", "lo4", "lo3", "lo2", "lo1"};

    // Icarus mis-compiles a case statement on strings, so names are compared
    // one by one. Returns 0 for a name the model does not have.
    function automatic bit set_param(string name, real value);
        if      (name == "vrefp")          vrefp = value;
        else if (name == "vrefn")          vrefn = value;
        else if (name == "samp_gain")      samp_gain = value;
        else if (name == "samp_k3")        samp_k3 = value;
        else if (name == "samp_noise")     samp_noise = value;
        else if (name == "plate_k1")       plate_k1 = value;
        else if (name == "plate_k3")       plate_k3 = value;
        else if (name == "c6p_total")      c6p_total = value;
        else if (name == "c6n_total")      c6n_total = value;
        else if (name == "c7ap_total")     c7ap_total = value;
        else if (name == "c7an_total")     c7an_total = value;
        else if (name == "c7bp_total")     c7bp_total = value;
        else if (name == "c7bn_total")     c7bn_total = value;
        else if (name == "amp_gain_scale") amp_gain_scale = value;
        else if (name == "amp_offset")     amp_offset = value;
        else if (name == "amp_noise")      amp_noise = value;
        else if (name == "amp_swing")      amp_swing = value;
        else if (name == "cmp_c_offset")   cmp_c_offset = value;
        else if (name == "cmp_a_offset")   cmp_a_offset = value;
        else if (name == "cmp_b_offset")   cmp_b_offset = value;
        else if (name == "cmp_c_noise")    cmp_c_noise = value;
        else if (name == "cmp_f_noise")    cmp_f_noise = value;
        else if (name == "cmp_c_delay")    cmp_c_delay = value;
        else if (name == "cmp_c_regen")    cmp_c_regen = value;
        else if (name == "cmp_c_delay_min") cmp_c_delay_min = value;
        else if (name == "cmp_f_delay")    cmp_f_delay = value;
        else if (name == "cmp_f_regen")    cmp_f_regen = value;
        else if (name == "cmp_f_delay_min") cmp_f_delay_min = value;
        else if (name == "strobe_delay")   strobe_delay = value;
        else if (name == "latch_delay")    latch_delay = value;
        else if (name == "ctrl_delay")     ctrl_delay = value;
        else if (name == "c6_settle_delay") c6_settle_delay = value;
        else if (name == "c6_settle_tau")  c6_settle_tau = value;
        else if (name == "c7_settle_delay") c7_settle_delay = value;
        else if (name == "c7_settle_tau")  c7_settle_tau = value;
        else if (name == "noise_seed")     noise_seed = $rtoi(value);
        else begin
            for (int k = 0; k < 12; k++) begin
                if (name == $sformatf("c6p_%s", coarse_controls[k])) begin
                    c6p_w[k] = value;
                    return 1'b1;
                end
                if (name == $sformatf("c6n_%s", coarse_controls[k])) begin
                    c6n_w[k] = value;
                    return 1'b1;
                end
                if (name == $sformatf("c7ap_%s", fine_controls[k])) begin
                    c7ap_w[k] = value;
                    return 1'b1;
                end
                if (name == $sformatf("c7an_%s", fine_controls[k])) begin
                    c7an_w[k] = value;
                    return 1'b1;
                end
                if (name == $sformatf("c7bp_%s", fine_controls[k])) begin
                    c7bp_w[k] = value;
                    return 1'b1;
                end
                if (name == $sformatf("c7bn_%s", fine_controls[k])) begin
                    c7bn_w[k] = value;
                    return 1'b1;
                end
            end
            for (int k = 0; k < 9; k++) begin
                if (name == $sformatf("amp_cal_in%0d", k)) begin
                    amp_cal_in[k] = value;
                    return 1'b1;
                end
                if (name == $sformatf("amp_cal_out%0d", k)) begin
                    amp_cal_out[k] = value;
                    return 1'b1;
                end
                if (name == $sformatf("amp_conv_in%0d", k)) begin
                    amp_conv_in[k] = value;
                    return 1'b1;
                end
                if (name == $sformatf("amp_conv_out%0d", k)) begin
                    amp_conv_out[k] = value;
                    return 1'b1;
                end
            end
            return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic clear_params;
        vrefp = UNSET;  vrefn = UNSET;
        samp_gain = UNSET;  samp_k3 = UNSET;  samp_noise = UNSET;  plate_k1 = UNSET;  plate_k3 = UNSET;
        c6p_total = UNSET;  c6n_total = UNSET;
        c7ap_total = UNSET; c7an_total = UNSET; c7bp_total = UNSET; c7bn_total = UNSET;
        amp_gain_scale = UNSET; amp_offset = UNSET; amp_noise = UNSET; amp_swing = UNSET;
        cmp_c_offset = UNSET; cmp_a_offset = UNSET; cmp_b_offset = UNSET;
        cmp_c_noise = UNSET;  cmp_f_noise = UNSET;
        cmp_c_delay = UNSET;  cmp_c_regen = UNSET;  cmp_c_delay_min = UNSET;
        cmp_f_delay = UNSET;  cmp_f_regen = UNSET;  cmp_f_delay_min = UNSET;
        strobe_delay = UNSET;  latch_delay = UNSET;  ctrl_delay = UNSET;
        c6_settle_delay = UNSET;  c6_settle_tau = UNSET;  c7_settle_delay = UNSET;  c7_settle_tau = UNSET;
        noise_seed = -1;
        for (int k = 0; k < 12; k++) begin
            c6p_w[k] = UNSET;  c6n_w[k] = UNSET;
            c7ap_w[k] = UNSET; c7an_w[k] = UNSET; c7bp_w[k] = UNSET; c7bn_w[k] = UNSET;
        end
        for (int k = 0; k < 9; k++) begin
            amp_cal_in[k] = UNSET;  amp_cal_out[k] = UNSET;
            amp_conv_in[k] = UNSET; amp_conv_out[k] = UNSET;
        end
    endtask

    // every parameter must come from the file
    function automatic int count_unset();
        int missing;
        missing = 0;
        foreach (c6p_w[k])
            missing += (c6p_w[k] == UNSET) + (c6n_w[k] == UNSET) + (c7ap_w[k] == UNSET)
                     + (c7an_w[k] == UNSET) + (c7bp_w[k] == UNSET) + (c7bn_w[k] == UNSET);
        foreach (amp_cal_in[k])
            missing += (amp_cal_in[k] == UNSET) + (amp_cal_out[k] == UNSET)
                     + (amp_conv_in[k] == UNSET) + (amp_conv_out[k] == UNSET);
        missing += (vrefp == UNSET) + (vrefn == UNSET) + (samp_gain == UNSET) + (samp_k3 == UNSET)
                 + (samp_noise == UNSET) + (plate_k1 == UNSET) + (plate_k3 == UNSET) + (c6p_total == UNSET) + (c6n_total == UNSET)
                 + (c7ap_total == UNSET) + (c7an_total == UNSET) + (c7bp_total == UNSET)
                 + (c7bn_total == UNSET) + (amp_gain_scale == UNSET) + (amp_offset == UNSET)
                 + (amp_noise == UNSET) + (amp_swing == UNSET) + (cmp_c_offset == UNSET)
                 + (cmp_a_offset == UNSET) + (cmp_b_offset == UNSET) + (cmp_c_noise == UNSET)
                 + (cmp_f_noise == UNSET) + (cmp_c_delay == UNSET) + (cmp_c_regen == UNSET)
                 + (cmp_c_delay_min == UNSET) + (cmp_f_delay == UNSET) + (cmp_f_regen == UNSET)
                 + (cmp_f_delay_min == UNSET) + (strobe_delay == UNSET) + (latch_delay == UNSET)
                 + (ctrl_delay == UNSET) + (c6_settle_delay == UNSET) + (c6_settle_tau == UNSET)
                 + (c7_settle_delay == UNSET) + (c7_settle_tau == UNSET) + (noise_seed < 0);
        return missing;
    endfunction

    task automatic load_params(string path);
        integer file, line_number, fields;
        string  line, name, extra;
        real    value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "adc_model: cannot open parameter file %s", path);
        clear_params();
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            fields = $sscanf(line, "%s", name);
            if (fields < 1 || name.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields != 2)
                $fatal(1, "adc_model: %s line %0d is not 'name value': %s", path, line_number, line);
            if (!set_param(name, value))
                $fatal(1, "adc_model: %s line %0d: unknown parameter %s", path, line_number, name);
        end
        $fclose(file);
        if (count_unset() != 0)
            $fatal(1, "adc_model: %s leaves %0d parameters unset", path, count_unset());
    endtask

    // linear amplifier for the controller's bench: both curves at one gain and
    // input offset (V), nine points from -65 to +65 mV
    task automatic set_amp_linear(real gain, real offset);
        for (int k = 0; k < 9; k++) begin
            amp_cal_in[k]   = -65.0e-3 + 16.25e-3 * k;
            amp_conv_in[k]  = amp_cal_in[k];
            amp_cal_out[k]  = gain * (amp_cal_in[k] + offset);
            amp_conv_out[k] = amp_cal_out[k];
        end
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "adc_model: no parameter file; give +params=FILE");
        load_params(path);
        tabulate_arrays();
        reseed();
        params_loaded = 1'b1;
    end

    // ------------------------------------------------------------------
    // noise draws, unit normal; frozen draws repeat the same sequence every sample
    integer draw_state = 1;

    function real unit_normal();
        return $dist_normal(draw_state, 0, 1000000) / 1.0e6;
    endfunction

    // arrays by index
    localparam int COARSE = 0, FINE_A = 1, FINE_B = 2;

    // ------------------------------------------------------------------
    // sampler
    real held_p = 0.0, held_n = 0.0;
    bit  held_cal = 1'b1;

    always @(negedge clk_smp) begin
        real held;
        if (noise_frozen)
            draw_state = noise_seed;
        if (smp_cal)
            held = samp_noise * unit_normal();
        else
            held = samp_gain * vin + samp_k3 * vin * vin * vin + samp_noise * unit_normal();
        held = held + plate_k1 * held + plate_k3 * held * held * held;
        held_p   = held / 2.0;
        held_n   = -held / 2.0;
        held_cal = smp_cal;
        forget_steps(COARSE);
    end

    // call after changing noise_seed by hand
    task automatic reseed();
        draw_state = noise_seed;
    endtask


    // ------------------------------------------------------------------
    // arrays: plate = held + (vrefp - vrefn) sum(C_k (s_k - s_k,reset)) / C_total
    // Each control moved from its reset level adds or takes its capacitance.
    // The sums are written out because a loop over real arrays made the model
    // five times slower in Icarus.
    function real coarse_p(input logic [5:1] hi, input logic [5:1] lo, input logic lsb, input logic sft);
        return (vrefp - vrefn) / c6p_total * (
              (!hi[5] ? -c6p_w[0] : 0.0) + (!hi[4] ? -c6p_w[1] : 0.0) + (!hi[3] ? -c6p_w[2] : 0.0)
            + (!hi[2] ? -c6p_w[3] : 0.0) + (!hi[1] ? -c6p_w[4] : 0.0) + (lo[5] ? +c6p_w[5] : 0.0)
            + (lo[4] ? +c6p_w[6] : 0.0) + (lo[3] ? +c6p_w[7] : 0.0) + (lo[2] ? +c6p_w[8] : 0.0)
            + (lo[1] ? +c6p_w[9] : 0.0) + (!lsb ? -c6p_w[10] : 0.0) + (!sft ? -c6p_w[11] : 0.0));
    endfunction

    function real coarse_n(input logic [5:1] hi, input logic [5:1] lo, input logic lsb, input logic sft);
        return (vrefp - vrefn) / c6n_total * (
              (!hi[5] ? -c6n_w[0] : 0.0) + (!hi[4] ? -c6n_w[1] : 0.0) + (!hi[3] ? -c6n_w[2] : 0.0)
            + (!hi[2] ? -c6n_w[3] : 0.0) + (!hi[1] ? -c6n_w[4] : 0.0) + (lo[5] ? +c6n_w[5] : 0.0)
            + (lo[4] ? +c6n_w[6] : 0.0) + (lo[3] ? +c6n_w[7] : 0.0) + (lo[2] ? +c6n_w[8] : 0.0)
            + (lo[1] ? +c6n_w[9] : 0.0) + (!lsb ? -c6n_w[10] : 0.0) + (!sft ? -c6n_w[11] : 0.0));
    endfunction

    function real fine_ap(input logic [6:1] hi, input logic [6:1] lo);
        return (vrefp - vrefn) / c7ap_total * (
              (!hi[6] ? -c7ap_w[0] : 0.0) + (!hi[5] ? -c7ap_w[1] : 0.0) + (!hi[4] ? -c7ap_w[2] : 0.0)
            + (!hi[3] ? -c7ap_w[3] : 0.0) + (!hi[2] ? -c7ap_w[4] : 0.0) + (!hi[1] ? -c7ap_w[5] : 0.0)
            + (lo[6] ? +c7ap_w[6] : 0.0) + (lo[5] ? +c7ap_w[7] : 0.0) + (lo[4] ? +c7ap_w[8] : 0.0)
            + (lo[3] ? +c7ap_w[9] : 0.0) + (lo[2] ? +c7ap_w[10] : 0.0) + (lo[1] ? +c7ap_w[11] : 0.0));
    endfunction

    function real fine_an(input logic [6:1] hi, input logic [6:1] lo);
        return (vrefp - vrefn) / c7an_total * (
              (!hi[6] ? -c7an_w[0] : 0.0) + (!hi[5] ? -c7an_w[1] : 0.0) + (!hi[4] ? -c7an_w[2] : 0.0)
            + (!hi[3] ? -c7an_w[3] : 0.0) + (!hi[2] ? -c7an_w[4] : 0.0) + (!hi[1] ? -c7an_w[5] : 0.0)
            + (lo[6] ? +c7an_w[6] : 0.0) + (lo[5] ? +c7an_w[7] : 0.0) + (lo[4] ? +c7an_w[8] : 0.0)
            + (lo[3] ? +c7an_w[9] : 0.0) + (lo[2] ? +c7an_w[10] : 0.0) + (lo[1] ? +c7an_w[11] : 0.0));
    endfunction

    function real fine_bp(input logic [6:1] hi, input logic [6:1] lo);
        return (vrefp - vrefn) / c7bp_total * (
              (!hi[6] ? -c7bp_w[0] : 0.0) + (!hi[5] ? -c7bp_w[1] : 0.0) + (!hi[4] ? -c7bp_w[2] : 0.0)
            + (!hi[3] ? -c7bp_w[3] : 0.0) + (!hi[2] ? -c7bp_w[4] : 0.0) + (!hi[1] ? -c7bp_w[5] : 0.0)
            + (lo[6] ? +c7bp_w[6] : 0.0) + (lo[5] ? +c7bp_w[7] : 0.0) + (lo[4] ? +c7bp_w[8] : 0.0)
            + (lo[3] ? +c7bp_w[9] : 0.0) + (lo[2] ? +c7bp_w[10] : 0.0) + (lo[1] ? +c7bp_w[11] : 0.0));
    endfunction

    function real fine_bn(input logic [6:1] hi, input logic [6:1] lo);
        return (vrefp - vrefn) / c7bn_total * (
              (!hi[6] ? -c7bn_w[0] : 0.0) + (!hi[5] ? -c7bn_w[1] : 0.0) + (!hi[4] ? -c7bn_w[2] : 0.0)
            + (!hi[3] ? -c7bn_w[3] : 0.0) + (!hi[2] ? -c7bn_w[4] : 0.0) + (!hi[1] ? -c7bn_w[5] : 0.0)
            + (lo[6] ? +c7bn_w[6] : 0.0) + (lo[5] ? +c7bn_w[7] : 0.0) + (lo[4] ? +c7bn_w[8] : 0.0)
            + (lo[3] ? +c7bn_w[9] : 0.0) + (lo[2] ? +c7bn_w[10] : 0.0) + (lo[1] ? +c7bn_w[11] : 0.0));
    endfunction

    // ------------------------------------------------------------------
    // controller outputs as the core sees them, ctrl_delay after their edge
    logic [5:0] c_ptr_core = '0;
    logic       c_clr_core = 1'b1, c_sft_p_core = 1'b1, c_sft_n_core = 1'b1;
    logic [2:0] c_tie_core = '0, a_tie_core = '0, b_tie_core = '0;
    logic [6:1] a_ptr_core = '0, b_ptr_core = '0;
    logic       a_clr_core = 1'b1, b_clr_core = 1'b1;

    always @(c_ptr or c_clr or c_tie or c_sft_p or c_sft_n) begin
        c_ptr_core   <= #(ctrl_delay * 1e9) c_ptr;
        c_clr_core   <= #(ctrl_delay * 1e9) c_clr;
        c_tie_core   <= #(ctrl_delay * 1e9) c_tie;
        c_sft_p_core <= #(ctrl_delay * 1e9) c_sft_p;
        c_sft_n_core <= #(ctrl_delay * 1e9) c_sft_n;
    end

    always @(a_ptr or a_clr or a_tie) begin
        a_ptr_core <= #(ctrl_delay * 1e9) a_ptr;
        a_clr_core <= #(ctrl_delay * 1e9) a_clr;
        a_tie_core <= #(ctrl_delay * 1e9) a_tie;
    end

    always @(b_ptr or b_clr or b_tie) begin
        b_ptr_core <= #(ctrl_delay * 1e9) b_ptr;
        b_clr_core <= #(ctrl_delay * 1e9) b_clr;
        b_tie_core <= #(ctrl_delay * 1e9) b_tie;
    end

    // ------------------------------------------------------------------
    // comparator rails: dp or dn rises when the comparator decides and both
    // fall when its strobe ends
    logic rail_c_p = 1'b0, rail_c_n = 1'b0;
    logic rail_a_p = 1'b0, rail_a_n = 1'b0;
    logic rail_b_p = 1'b0, rail_b_n = 1'b0;

    // ------------------------------------------------------------------
    // bit latches: a pair a bit, up set by dp and down by dn or the tie force
    // of its line, each only while the bit's pointer is high and its partner
    // is not set; the clear holds both at 0. Bit k takes the force tie[k % 3],
    // so the replications start from the top bit's line. The controller forces
    // every bit, so the force sets the down latch only where no rail has.
    logic [5:0] c_up = '0, c_down = '0;
    logic [6:1] a_up = '0, a_down = '0, b_up = '0, b_down = '0;

    always @(c_ptr_core or c_clr_core or c_tie_core or rail_c_p or rail_c_n)
        if (c_clr_core !== 1'b0) begin
            c_up   = '0;
            c_down = '0;
        end else begin
            c_up   = c_up | (c_ptr_core & {6{rail_c_p & !rail_c_n}} & ~c_down);
            c_down = c_down | (c_ptr_core & ({6{rail_c_n & !rail_c_p}} | {2{c_tie_core}}) & ~c_up);
        end

    always @(a_ptr_core or a_clr_core or a_tie_core or rail_a_p or rail_a_n)
        if (a_clr_core !== 1'b0) begin
            a_up   = '0;
            a_down = '0;
        end else begin
            a_up   = a_up | (a_ptr_core & {6{rail_a_p & !rail_a_n}} & ~a_down);
            a_down = a_down | (a_ptr_core & ({6{rail_a_n & !rail_a_p}} | {2{a_tie_core[0], a_tie_core[2], a_tie_core[1]}}) & ~a_up);
        end

    always @(b_ptr_core or b_clr_core or b_tie_core or rail_b_p or rail_b_n)
        if (b_clr_core !== 1'b0) begin
            b_up   = '0;
            b_down = '0;
        end else begin
            b_up   = b_up | (b_ptr_core & {6{rail_b_p & !rail_b_n}} & ~b_down);
            b_down = b_down | (b_ptr_core & ({6{rail_b_n & !rail_b_p}} | {2{b_tie_core[0], b_tie_core[2], b_tie_core[1]}}) & ~b_up);
        end

    // latch outputs at the switch drivers; the controller reads the up latches
    // through the cell's buffered copy, taken as late as the drivers
    logic [5:0] c_up_drv = '0, c_down_drv = '0;
    logic [6:1] a_up_drv = '0, a_down_drv = '0, b_up_drv = '0, b_down_drv = '0;

    assign c_rd = c_up_drv;
    assign a_rd = a_up_drv;
    assign b_rd = b_up_drv;

    always @(c_up or c_down) begin
        c_up_drv   <= #(latch_delay * 1e9) c_up;
        c_down_drv <= #(latch_delay * 1e9) c_down;
    end

    always @(a_up or a_down or b_up or b_down) begin
        a_up_drv   <= #(latch_delay * 1e9) a_up;
        a_down_drv <= #(latch_delay * 1e9) a_down;
        b_up_drv   <= #(latch_delay * 1e9) b_up;
        b_down_drv <= #(latch_delay * 1e9) b_down;
    end

    // ------------------------------------------------------------------
    // settling: what is left of a step of an array's plate difference is the
    // whole step for a dead time, then exp(-(t - t_step - delay) / tau). Every
    // array's steps share one dead time, so they leave it in the order they
    // came: each waits in a queue and then joins one decaying sum, kept as its
    // value at decay_time. Both are brought up to date only when read.
    localparam int QUEUE = 16;
    real queue_due [0:3*QUEUE-1];
    real queue_step [0:3*QUEUE-1];
    int  queue_head [0:2] = '{0, 0, 0};
    int  queue_tail [0:2] = '{0, 0, 0};
    real waiting [0:2]    = '{0.0, 0.0, 0.0};
    real decaying [0:2]   = '{0.0, 0.0, 0.0};
    real decay_time [0:2] = '{0.0, 0.0, 0.0};
    real ideal [0:2]      = '{0.0, 0.0, 0.0};

    function real settle_tau(input int array);
        return (array == COARSE ? c6_settle_tau : c7_settle_tau) * 1e9;
    endfunction

    task add_step(input int array, input real value);
        int i;
        if (value != ideal[array]) begin
            i = array * QUEUE + queue_tail[array];
            queue_due[i]  = $realtime + (array == COARSE ? c6_settle_delay : c7_settle_delay) * 1e9;
            queue_step[i] = value - ideal[array];
            waiting[array] = waiting[array] + queue_step[i];
            queue_tail[array] = (queue_tail[array] + 1) % QUEUE;
            if (queue_tail[array] == queue_head[array])
                $fatal(1, "adc_model: more than %0d array steps inside one dead time", QUEUE);
        end
        ideal[array] = value;
    endtask

    // a plate overwritten by the sampler or the amplifier keeps none of its steps
    task forget_steps(input int array);
        queue_head[array] = queue_tail[array];
        waiting[array]    = 0.0;
        decaying[array]   = 0.0;
    endtask

    function real unsettled(input int array);
        int i;
        while (queue_head[array] != queue_tail[array]
               && queue_due[array * QUEUE + queue_head[array]] <= $realtime) begin
            i = array * QUEUE + queue_head[array];
            decaying[array] = decaying[array] * $exp(-(queue_due[i] - decay_time[array]) / settle_tau(array))
                              + queue_step[i];
            decay_time[array] = queue_due[i];
            waiting[array] = waiting[array] - queue_step[i];
            queue_head[array] = (queue_head[array] + 1) % QUEUE;
        end
        return waiting[array] + decaying[array] * $exp(-($realtime - decay_time[array]) / settle_tau(array));
    endfunction

    // Plate difference of each array for every state of its latches, from
    // the sums above: index {up, down}, where up drives hi_p = qb and lo_n = q,
    // down lo_p = q and hi_n = qb, and the coarse LSB units are up.qb and
    // down.qb. A testbench that changes a weight calls tabulate_arrays().
    real coarse_table [0:4095];
    real shift_table [0:3];
    real fine_a_table [0:4095];
    real fine_b_table [0:4095];

    task tabulate_arrays();
        logic [5:0] up, down;
        for (int i = 0; i < 4096; i++) begin
            {up, down} = 12'(i);
            coarse_table[i] = coarse_p(~up[5:1], down[5:1], ~up[0], 1'b1)
                              - coarse_n(~down[5:1], up[5:1], ~down[0], 1'b1);
            fine_a_table[i] = fine_ap(~up, down) - fine_an(~down, up);
            fine_b_table[i] = fine_bp(~up, down) - fine_bn(~down, up);
        end
        for (int i = 0; i < 4; i++)
            shift_table[i] = coarse_p('1, '0, 1'b1, i[1]) - coarse_n('1, '0, 1'b1, i[0]);
    endtask

    always @(c_up_drv or c_down_drv or c_sft_p_core or c_sft_n_core)
        add_step(COARSE, coarse_table[{c_up_drv, c_down_drv}] + shift_table[{c_sft_p_core, c_sft_n_core}]);

    always @(a_up_drv or a_down_drv)
        add_step(FINE_A, fine_a_table[{a_up_drv, a_down_drv}]);

    always @(b_up_drv or b_down_drv)
        add_step(FINE_B, fine_b_table[{b_up_drv, b_down_drv}]);

    function real coarse_residue();
        return held_p - held_n + ideal[COARSE] - unsettled(COARSE);
    endfunction

    // amplifier output held on each fine array pair (V differential)
    real fine_a_held = 0.0, fine_b_held = 0.0;

    function real fine_a_input();
        return fine_a_held + ideal[FINE_A] - unsettled(FINE_A);
    endfunction

    function real fine_b_input();
        return fine_b_held + ideal[FINE_B] - unsettled(FINE_B);
    endfunction

    // ------------------------------------------------------------------
    // amplifier: piecewise-linear curve, extended by its end segments
    function real curve(input bit calibration, input real x);
        int  k;
        real x0, x1, y0, y1;
        k = 0;
        while (k < 7 && x > (calibration ? amp_cal_in[k + 1] : amp_conv_in[k + 1]))
            k++;
        x0 = calibration ? amp_cal_in[k]      : amp_conv_in[k];
        x1 = calibration ? amp_cal_in[k + 1]  : amp_conv_in[k + 1];
        y0 = calibration ? amp_cal_out[k]     : amp_conv_out[k];
        y1 = calibration ? amp_cal_out[k + 1] : amp_conv_out[k + 1];
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function real amplify(input bit calibration, input real x);
        real zero, y;
        zero = curve(calibration, 0.0);
        y = zero + amp_gain_scale * (curve(calibration, x + amp_offset) - zero);
        if (y > amp_swing)  y = amp_swing;
        if (y < -amp_swing) y = -amp_swing;
        return y;
    endfunction

    // ------------------------------------------------------------------
    // comparators
    // The decision takes delay + regen ln(0.5 mV / |v|), at least delay_min,
    // from the strobe; an input of exactly 0 never decides. A comparator that
    // has not decided when its strobe ends raises no rail, so the tie force
    // sets its bit's 0 side, and a fine comparator's output stage stays with
    // both outputs high (the controller reads a 0). The coarse comparator has
    // rails only.
    localparam real DELAY_INPUT = 0.5e-3;

    function real decision_ns(input real v, input bit coarse);
        real t;
        if (v == 0.0)
            return 1.0e6;
        t = (coarse ? cmp_c_delay : cmp_f_delay)
            + (coarse ? cmp_c_regen : cmp_f_regen) * $ln(DELAY_INPUT / (v < 0.0 ? -v : v));
        if (t < (coarse ? cmp_c_delay_min : cmp_f_delay_min))
            t = coarse ? cmp_c_delay_min : cmp_f_delay_min;
        return t * 1e9;
    endfunction

    // The amplifier's output is taken on each rising edge while amp_en is
    // high (the last one holds). The strobe enables are read at the rising
    // edge, as the core's clock gate holds them, and each enabled comparator
    // samples its input strobe_delay later. One block keeps the order of the
    // draws fixed.
    real half_period = 3.125;
    real last_rise = 0.0;

    always @(posedge clk_bit) begin
        real out, v, t;
        bit  enable_c, enable_a, enable_b, up;
        if (last_rise > 0.0)
            half_period = ($realtime - last_rise) / 2.0;
        last_rise = $realtime;
        if (amp_en === 1'b1) begin
            out = amplify(held_cal, coarse_residue() + amp_noise * unit_normal());
            if (sel_a === 1'b1) begin
                fine_a_held = out;
                forget_steps(FINE_A);
            end
            if (sel_b === 1'b1) begin
                fine_b_held = out;
                forget_steps(FINE_B);
            end
        end
        enable_c = stb_c === 1'b1;
        enable_a = stb_a === 1'b1;
        enable_b = stb_b === 1'b1;
        #(strobe_delay * 1e9);

        if (enable_c) begin
            v = coarse_residue() - cmp_c_offset - cmp_c_noise * unit_normal();
            t = decision_ns(v, 1'b1);
            up = v > 0.0;
            if (t < half_period) begin
                rail_c_p <= #(t) up;
                rail_c_n <= #(t) !up;
            end
        end
        if (enable_a) begin
            v = fine_a_input() - cmp_a_offset - cmp_f_noise * unit_normal();
            t = decision_ns(v, 1'b0);
            up = v > 0.0;
            {cmp_a_p, cmp_a_n} = 2'b11;
            if (t < half_period) begin
                cmp_a_p  <= #(t) up;
                cmp_a_n  <= #(t) !up;
                rail_a_p <= #(t) up;
                rail_a_n <= #(t) !up;
            end
        end
        if (enable_b) begin
            v = fine_b_input() - cmp_b_offset - cmp_f_noise * unit_normal();
            t = decision_ns(v, 1'b0);
            up = v > 0.0;
            {cmp_b_p, cmp_b_n} = 2'b11;
            if (t < half_period) begin
                cmp_b_p  <= #(t) up;
                cmp_b_n  <= #(t) !up;
                rail_b_p <= #(t) up;
                rail_b_n <= #(t) !up;
            end
        end
    end

    // every strobe ends strobe_delay after clk_bit falls, and its rails with it
    always @(negedge clk_bit) begin
        #(strobe_delay * 1e9);
        {rail_c_p, rail_c_n, rail_a_p, rail_a_n, rail_b_p, rail_b_n} = '0;
    end

endmodule
