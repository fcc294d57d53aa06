// Testbench of the real-number model: +mode=sine, +mode=transitions or +mode=steps.

`timescale 1ns / 1ps

module adc_model_tb;

    localparam real BIT_PERIOD    = 6.25;
    localparam real SAMPLE_PERIOD = 100.0;
    localparam real EDGE          = 0.05;     // mid-point of the benches' 100 ps edges
    localparam real RESET_RELEASE = 37.0;

    // sine: coherent, -0.5 dBFS of a 2 Vpp full scale, 2007 cycles (4.9 MHz) unless +cycles=N
    localparam int  SINE_SAMPLES = 4096;
    int             sine_cycles  = 2007;

    // transitions: both sample parities, because fine arrays a and b swap roles
    localparam int  TRANSITIONS = 511;
    localparam int  SLOTS       = 2 * TRANSITIONS;
    localparam real LSB_IDEAL   = 2.0 / 512.0;
    localparam real BRACKET     = 16 * LSB_IDEAL;

    // steps: the inputs of adc_steps, step k sampled by sample 11 + k
    localparam int  STEPS      = 12;
    localparam int  FIRST_STEP = 11;
    real step_vin [0:STEPS-1] = '{-0.92, -0.73, -0.52, -0.3125, -0.14, 0.0,
                                  0.171875, 0.33, 0.5, 0.61, 0.78, 0.94};

    logic       clk_bit = 1'b0, clk_smp = 1'b0, rst_n = 1'b0;
    logic [8:0] dout;
    logic       dvalid, cal_busy, cal_error;
    logic [5:0] raw_d1;
    logic [6:0] raw_dp, raw_dm;

    adc_model dut (.*);

    // clocks as in adc_steps: clk_smp high for cycles 0 to 2
    initial begin
        #(EDGE);
        forever begin
            clk_bit = 1'b1;
            #(BIT_PERIOD / 2);
            clk_bit = 1'b0;
            #(BIT_PERIOD / 2);
        end
    end

    initial begin
        #(EDGE);
        forever begin
            clk_smp = 1'b1;
            #(2.5 * BIT_PERIOD);
            clk_smp = 1'b0;
            #(SAMPLE_PERIOD - 2.5 * BIT_PERIOD);
        end
    end

    initial #(RESET_RELEASE) rst_n = 1'b1;

    // ------------------------------------------------------------------
    // bookkeeping: each converted sample's tag, in order, against each output
    typedef enum {MODE_SINE, MODE_TRANSITIONS, MODE_STEPS} mode_t;
    mode_t mode;
    int    sample_index = -1;     // sample n tracks from n x 100 ns
    int    tags [$];
    int    outputs = 0;
    int    conversions = 0;
    bit    calibrated = 1'b0;

    always @(posedge clk_smp) sample_index++;

    always @(negedge cal_busy) begin
        calibrated = 1'b1;
        $display("r_gain = %0d", dut.ctrl.cal.r_gain);
        $display("cal_mean_lsb = %0.4f", dut.ctrl.cal.cal_mean / 1024.0 - 256.0);
        $display("cal_error = %0d", cal_error);
    end

    // raw codes of calibration conversions, for mean Dp - Dm
    int delta_sum = 0, delta_count = 0;
    always @(posedge dut.ctrl.sample_done)
        if (dut.ctrl.cal_hold && dut.ctrl.valid_hold) begin
            #0.1;
            delta_sum += int'(dut.ctrl.dp) - int'(dut.ctrl.dm_done);
            delta_count++;
        end

    // ------------------------------------------------------------------
    // sine
    int sine_codes [0:SINE_SAMPLES-1];

    function automatic real sine_input(int n);
        real amplitude;
        amplitude = 10.0 ** (-0.5 / 20.0);
        return amplitude * $sin(2.0 * 3.14159265358979 * sine_cycles * n / SINE_SAMPLES);
    endfunction

    // ------------------------------------------------------------------
    // transitions: 1022 bisections advance together, one conversion a sample
    int  rounds;
    real low  [0:SLOTS-1];
    real high [0:SLOTS-1];

    function automatic real bracket_low(int slot);
        return -1.0 + (slot / 2) * LSB_IDEAL - BRACKET;
    endfunction

    function automatic real bracket_high(int slot);
        return -1.0 + (slot / 2) * LSB_IDEAL + BRACKET;
    endfunction

    function automatic real midpoint(int slot);
        return (low[slot] + high[slot]) / 2.0;
    endfunction

    // ------------------------------------------------------------------
    // inputs, set at the start of each track phase for its sampling edge
    int          step_codes [0:STEPS-1];
    logic [19:0] step_raw [0:STEPS-1];

    always @(posedge clk_smp) begin
        #0.01;
        case (mode)
            MODE_SINE: if (calibrated && !dut.smp_cal && conversions < SINE_SAMPLES) begin
                dut.vin = sine_input(conversions);
                tags.push_back(conversions);
                conversions++;
            end
            MODE_TRANSITIONS: if (calibrated && !dut.smp_cal && conversions < rounds * SLOTS) begin
                dut.vin = midpoint(conversions % SLOTS);
                tags.push_back(conversions % SLOTS);
                conversions++;
            end
            MODE_STEPS: begin
                if (sample_index >= FIRST_STEP && sample_index < FIRST_STEP + STEPS) begin
                    if (!calibrated || dut.smp_cal)
                        $fatal(1, "adc_model_tb: still calibrating at sample %0d", sample_index);
                    dut.vin = step_vin[sample_index - FIRST_STEP];
                    tags.push_back(sample_index - FIRST_STEP);
                    conversions++;
                end else if (sample_index < FIRST_STEP) begin
                    dut.vin = step_vin[0];
                    if (calibrated && !dut.smp_cal)
                        tags.push_back(-1);
                end
            end
            default: ;
        endcase
    end

    // outputs
    always @(posedge dvalid) begin
        int tag, code;
        #0.1;
        if ($isunknown(dout))
            $fatal(1, "adc_model_tb: unknown output code at %0t", $realtime);
        if (tags.size() == 0)
            $fatal(1, "adc_model_tb: an output with no converted sample at %0t", $realtime);
        tag  = tags.pop_front();
        code = dout;
        case (mode)
            MODE_SINE: sine_codes[tag] = code;
            MODE_TRANSITIONS: begin
                if (code >= tag / 2 + 1) high[tag] = midpoint(tag);
                else                     low[tag]  = midpoint(tag);
            end
            MODE_STEPS: if (tag >= 0) begin
                step_codes[tag] = code;
                step_raw[tag]   = {raw_d1, raw_dp, raw_dm};
            end
            default: ;
        endcase
        if (tag >= 0)
            outputs++;
    end

    // ------------------------------------------------------------------
    // run
    int  file;
    real gain_scale;

    task automatic wait_for_outputs(int count);
        fork
            wait (outputs >= count);
            begin
                #(SAMPLE_PERIOD * (count + 40));
                $fatal(1, "adc_model_tb: %0d of %0d outputs came", outputs, count);
            end
        join_any
        disable fork;
    endtask

    initial begin
        string mode_name;
        if (!$value$plusargs("mode=%s", mode_name))
            mode_name = "";
        // Icarus mis-compiles a case statement on strings
        if (mode_name == "sine")             mode = MODE_SINE;
        else if (mode_name == "transitions") mode = MODE_TRANSITIONS;
        else if (mode_name == "steps")       mode = MODE_STEPS;
        else $fatal(1, "adc_model_tb: give +mode=sine, transitions or steps");
        if ($value$plusargs("cycles=%d", sine_cycles) && (sine_cycles % 2 == 0 || sine_cycles >= SINE_SAMPLES / 2))
            $fatal(1, "adc_model_tb: +cycles must be odd and below %0d", SINE_SAMPLES / 2);
        if (!$value$plusargs("rounds=%d", rounds))
            rounds = 12;
        for (int slot = 0; slot < SLOTS; slot++) begin
            low[slot]  = bracket_low(slot);
            high[slot] = bracket_high(slot);
        end

        wait (dut.params_loaded);
        if ($value$plusargs("gain_scale=%f", gain_scale))
            dut.amp_gain_scale = gain_scale;
        fork
            wait (calibrated);
            #(SAMPLE_PERIOD * 40) $fatal(1, "adc_model_tb: calibration did not finish");
        join_any
        disable fork;
        // A failed calibration is a result, not a fault of the testbench: the
        // controller converts on with its default R and the figures show it.
        if (cal_error)
            $display("adc_model_tb: calibration failed three times, converting with the default R");
        $display("cal_delta_mean = %0.3f", delta_count ? real'(delta_sum) / delta_count : -1.0);

        case (mode)
            MODE_SINE: begin
                wait_for_outputs(SINE_SAMPLES);
                file = $fopen("codes.txt", "w");
                for (int n = 0; n < SINE_SAMPLES; n++)
                    $fdisplay(file, "%0d", sine_codes[n]);
                $fclose(file);
            end
            MODE_TRANSITIONS: begin
                dut.noise_frozen = 1'b1;
                wait_for_outputs(rounds * SLOTS);
                file = $fopen("levels.txt", "w");
                for (int k = 0; k < TRANSITIONS; k++) begin
                    // a search that never left its bracket has no transition inside it
                    for (int slot = 2 * k; slot < 2 * k + 2; slot++)
                        if (low[slot] == bracket_low(slot) || high[slot] == bracket_high(slot))
                            $fatal(1, "adc_model_tb: transition %0d not inside its bracket", k + 1);
                    $fdisplay(file, "%.9f", (midpoint(2 * k) + midpoint(2 * k + 1)) / 2.0);
                end
                $fclose(file);
            end
            MODE_STEPS: begin
                wait_for_outputs(STEPS);
                file = $fopen("steps.txt", "w");
                for (int k = 0; k < STEPS; k++)
                    $fdisplay(file, "%.6f %0d %0d %0d %0d", step_vin[k], step_codes[k],
                              step_raw[k][19:14], step_raw[k][13:7], step_raw[k][6:0]);
                $fclose(file);
            end
            default: ;
        endcase
        $display("conversions = %0d", conversions);
        $finish;
    end

endmodule
