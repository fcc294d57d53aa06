// Real-number model of the schedinterp core around the real controller. Each
// analog block is its equation: the sampler holds the input with its error and
// a kT/C draw, each array is its unit weights over its plate capacitance, each
// comparator is its trip point plus a noise draw, and the amplifier is its
// measured transfer curve. Parameters are read from a `name value` file given
// by +params=FILE and can be overridden by hierarchical assignment once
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

    // noise draws
    integer noise_seed;
    bit     noise_frozen = 1'b0;
    bit     params_loaded = 1'b0;

    // ------------------------------------------------------------------
    // controller
    logic [5:1] c_hi_p, c_lo_p, c_hi_n, c_lo_n;
    logic       c_lsb_p, c_sft_p, c_lsb_n, c_sft_n;
    logic [6:1] a_hi_p, a_lo_p, a_hi_n, a_lo_n, b_hi_p, b_lo_p, b_hi_n, b_lo_n;
    logic       amp_rst, amp_en, sel_a, sel_b, stb_c, stb_a, stb_b, smp_cal;
    logic       cmp_c_p = 1'b0, cmp_c_n = 1'b0;
    logic       cmp_a_p = 1'b0, cmp_a_n = 1'b0;
    logic       cmp_b_p = 1'b0, cmp_b_n = 1'b0;

    sar_ctrl ctrl (.*);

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
                 + (cmp_f_noise == UNSET) + (noise_seed < 0);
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
        params_loaded = 1'b1;
    end

    // ------------------------------------------------------------------
    // noise draws, unit normal; frozen draws repeat the same sequence every sample
    integer draw_state;

    function real unit_normal();
        return $dist_normal(draw_state, 0, 1000000) / 1.0e6;
    endfunction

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
    end

    // call after changing noise_seed by hand
    task automatic reseed();
        draw_state = noise_seed;
    endtask

    initial draw_state = 1;
    always @(posedge params_loaded) reseed();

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

    function real coarse_residue();
        return held_p + coarse_p(c_hi_p, c_lo_p, c_lsb_p, c_sft_p)
             - held_n - coarse_n(c_hi_n, c_lo_n, c_lsb_n, c_sft_n);
    endfunction

    // amplifier output held on each fine array pair (V differential)
    real fine_a_held = 0.0, fine_b_held = 0.0;

    function real fine_a_input();
        return fine_a_held + fine_ap(a_hi_p, a_lo_p) - fine_an(a_hi_n, a_lo_n);
    endfunction

    function real fine_b_input();
        return fine_b_held + fine_bp(b_hi_p, b_lo_p) - fine_bn(b_hi_n, b_lo_n);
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
    // amplifier and comparators
    // The controller moves every switch on falling edges, so the amplifier's
    // output is taken on each rising edge while amp_en is high (the last one
    // holds), and each comparator decides on the rising edges of its strobe.
    // One block keeps the order of the draws fixed.
    always @(posedge clk_bit) begin
        real out;
        if (amp_en === 1'b1) begin
            out = amplify(held_cal, coarse_residue() + amp_noise * unit_normal());
            if (sel_a === 1'b1) fine_a_held = out;
            if (sel_b === 1'b1) fine_b_held = out;
        end
        if (stb_c === 1'b1) begin
            cmp_c_p = coarse_residue() > cmp_c_offset + cmp_c_noise * unit_normal();
            cmp_c_n = !cmp_c_p;
        end
        if (stb_a === 1'b1) begin
            cmp_a_p = fine_a_input() > cmp_a_offset + cmp_f_noise * unit_normal();
            cmp_a_n = !cmp_a_p;
        end
        if (stb_b === 1'b1) begin
            cmp_b_p = fine_b_input() > cmp_b_offset + cmp_f_noise * unit_normal();
            cmp_b_n = !cmp_b_p;
        end
    end

endmodule
