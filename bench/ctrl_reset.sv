// sar_ctrl reset test: no output may be unknown from the first clock edge in reset on

`timescale 1ns / 1ps

module ctrl_reset;

    logic       clk_bit = 1'b0;
    logic       clk_smp = 1'b0;
    logic       rst_n;
    logic       cmp_a_p, cmp_a_n, cmp_b_p, cmp_b_n;
    logic [5:0] c_rd;
    logic [6:1] a_rd, b_rd;

    logic [5:0] c_ptr;
    logic       c_clr, c_sft_p, c_sft_n;
    logic [2:0] c_tie, a_tie, b_tie;
    logic [6:1] a_ptr, b_ptr;
    logic       a_clr, b_clr;
    logic       amp_rst, amp_en, sel_a, sel_b, stb_c, stb_a, stb_b, smp_cal;
    logic [8:0] dout;
    logic       dvalid, cal_busy, cal_error;
    logic [5:0] raw_d1;
    logic [6:0] raw_dp, raw_dm;

    sar_ctrl ctrl (.*);

    wire [71:0] outputs = {
        c_ptr, c_clr, c_tie, c_sft_p, c_sft_n, a_ptr, a_clr, a_tie, b_ptr, b_clr, b_tie,
        amp_rst, amp_en, sel_a, sel_b, stb_c, stb_a, stb_b, smp_cal,
        dout, dvalid, cal_busy, cal_error, raw_d1, raw_dp, raw_dm
    };

    // clocks as in adc_steps: clk_smp high from the rise of cycle 0 to the fall of cycle 2
    int unsigned cycle = 0;
    initial begin
        #10;
        forever begin
            if (cycle == 0) clk_smp = 1'b1;
            clk_bit = 1'b1;
            #3.125;
            if (cycle == 2) clk_smp = 1'b0;
            clk_bit = 1'b0;
            #3.125;
            cycle = (cycle + 1) % 16;
        end
    end

    // comparators and latch taps: unknown while in reset, then random, equal
    // outputs included
    integer seed = 20261220;

    always @(posedge clk_bit or negedge rst_n)
        if (!rst_n)
            {cmp_a_p, cmp_a_n, cmp_b_p, cmp_b_n, c_rd, a_rd, b_rd} <= 22'bx;
        else
            {cmp_a_p, cmp_a_n, cmp_b_p, cmp_b_n, c_rd, a_rd, b_rd} <= 22'($random(seed));

    // watch every output bit
    logic         armed = 1'b0;
    logic [71:0]  unknown_bits = '0;
    int unsigned  edges = 0;

    always @(posedge clk_bit or negedge clk_bit)
        if (!armed && rst_n === 1'b0) armed <= 1'b1;

    always @(outputs or clk_bit or rst_n or armed)
        if (armed) begin
            // look once the time step has settled, so that no delta-cycle order counts
            #0.001;
            for (int i = 0; i < $bits(outputs); i++)
                if ($isunknown(outputs[i]) && !unknown_bits[i]) begin
                    unknown_bits[i] = 1'b1;
                    $display("unknown output bit %0d at %0.3f ns: %b", i, $realtime, outputs);
                end
        end

    always @(negedge clk_bit) edges++;

    // activity seen, so the run is not empty
    int unsigned cal_ends = 0, codes = 0;
    always @(negedge cal_busy) cal_ends++;
    always @(posedge dvalid) codes++;

    task automatic release_at(input real at_ns);
        #(at_ns - $realtime);
        rst_n = 1'b1;
    endtask

    task automatic reset_at(input real at_ns);
        #(at_ns - $realtime);
        rst_n = 1'b0;
    endtask

    initial begin
        #1 rst_n = 1'b0;

        // power-up in reset, release mid-sample, calibrate and convert
        release_at(237.3);
        reset_at(2912.6);

        // reset in the middle of a conversion, released during the track phase
        release_at(3008.1);
        reset_at(5702.2);

        // a reset pulse shorter than half a bit clock
        release_at(5703.4);
        #2700;

        if (edges < 500 || cal_ends < 3 || codes < 10) begin
            $display("ctrl_reset: the controller did not run (%0d clock edges, %0d calibrations, %0d codes)",
                     edges, cal_ends, codes);
            $fatal(1);
        end

        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $display("outputs_checked = %0d", $bits(outputs));
        $finish;
    end

endmodule
