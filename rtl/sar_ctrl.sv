// schedinterp controller: sequences the coarse SAR, the two evaluations of the
// dynamic amplifier and the two fine SARs, runs the start-up calibration and
// forms the output code. The 16-cycle count follows clk_smp, which is sampled on
// falling edges of clk_bit; every other register changes on falling edges, so
// the switch controls move while clk_bit is low and the comparator strobes
// (clk_bit gated by stb_*) are never cut short.

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk_bit,
    input  logic       clk_smp,
    input  logic       rst_n,

    // comparator latch outputs, coarse and fine a, b
    input  logic       cmp_c_p,
    input  logic       cmp_c_n,
    input  logic       cmp_a_p,
    input  logic       cmp_a_n,
    input  logic       cmp_b_p,
    input  logic       cmp_b_n,

    // coarse array, one set a side
    output logic [5:1] c_hi_p,
    output logic [5:1] c_lo_p,
    output logic       c_lsb_p,
    output logic       c_sft_p,
    output logic [5:1] c_hi_n,
    output logic [5:1] c_lo_n,
    output logic       c_lsb_n,
    output logic       c_sft_n,

    // fine arrays a and b
    output logic [6:1] a_hi_p,
    output logic [6:1] a_lo_p,
    output logic [6:1] a_hi_n,
    output logic [6:1] a_lo_n,
    output logic [6:1] b_hi_p,
    output logic [6:1] b_lo_p,
    output logic [6:1] b_hi_n,
    output logic [6:1] b_lo_n,

    // amplifier, strobe enables, sampler
    output logic       amp_rst,
    output logic       amp_en,
    output logic       sel_a,
    output logic       sel_b,
    output logic       stb_c,
    output logic       stb_a,
    output logic       stb_b,
    output logic       smp_cal,

    output logic [8:0] dout,
    output logic       dvalid,
    output logic       cal_busy,
    output logic       cal_error,

    // raw codes of the last output sample, for test
    output logic [5:0] raw_d1,
    output logic [6:0] raw_dp,
    output logic [6:0] raw_dm
);

    // ------------------------------------------------------------------
    // cycle count
    logic        smp_seen, smp_prev, synced;
    logic [3:0]  cycle;
    logic [15:0] cycle_is;     // one-hot copy of cycle


    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) smp_seen <= 1'b0;
        else        smp_seen <= clk_smp;

    // The count restarts on the rising edge after clk_smp is seen high, so the
    // sample sequence lines up with the sampling clock whatever the reset phase.
    always_ff @(posedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            smp_prev <= 1'b0;
            synced   <= 1'b0;
            cycle    <= 4'd0;
            cycle_is <= 16'd1;
        end else begin
            smp_prev <= smp_seen;
            if (smp_seen && !smp_prev) begin
                cycle    <= 4'd1;
                cycle_is <= 16'd2;
                synced   <= 1'b1;
            end else begin
                cycle    <= cycle + 4'd1;
                cycle_is <= {cycle_is[14:0], cycle_is[15]};
            end
        end

    // The falling-edge logic below decodes the one-hot copy. Its paths from
    // the rising edge have half a period, too short at the slow corner for a
    // decoder of the binary count in front of the register enables.

    // A sample counts once its track phase began after synchronisation.
    logic running;
    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n)                                running <= 1'b0;
        else if (synced && cycle_is[1] && !running) running <= 1'b1;

    wire at = running;

    // Equal latch outputs (a comparator that did not decide) read as 0.
    wire dec_c = cmp_c_p & ~cmp_c_n;
    wire dec_a = cmp_a_p & ~cmp_a_n;
    wire dec_b = cmp_b_p & ~cmp_b_n;

    // ------------------------------------------------------------------
    // coarse SAR and shift
    logic [5:0] d1, d1_hold;
    logic       valid_now, valid_hold;     // sample tracked after synchronisation
    logic       cal_now, cal_hold;         // sample tracked vcm

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            c_hi_p  <= '1;  c_lo_p  <= '0;  c_lsb_p <= 1'b1;  c_sft_p <= 1'b1;
            c_hi_n  <= '1;  c_lo_n  <= '0;  c_lsb_n <= 1'b1;  c_sft_n <= 1'b1;
            stb_c   <= 1'b0;
            d1      <= '0;
            d1_hold <= '0;
            valid_now  <= 1'b0;
            valid_hold <= 1'b0;
            cal_now    <= 1'b0;
            cal_hold   <= 1'b0;
        end else if (at) begin
            if (cycle_is[1]) begin
                valid_now <= 1'b1;
                cal_now   <= smp_cal;
            end
            if (cycle_is[2]) stb_c <= 1'b1;

            // cycles 3 to 7: weight 2^k units, k = 5 .. 1, moved on both sides
            for (int k = 1; k <= 5; k++)
                if (cycle_is[8 - k]) begin
                    d1[k] <= dec_c;
                    if (dec_c) begin
                        c_hi_p[k] <= 1'b0;
                        c_lo_n[k] <= 1'b1;
                    end else begin
                        c_lo_p[k] <= 1'b1;
                        c_hi_n[k] <= 1'b0;
                    end
                end

            if (cycle_is[8]) begin
                // last decision moves the LSB unit, and the shift goes to +1/2
                d1[0] <= dec_c;
                if (dec_c) c_lsb_p <= 1'b0;
                else       c_lsb_n <= 1'b0;
                c_sft_n <= 1'b0;
                stb_c   <= 1'b0;
            end
            if (cycle_is[11]) begin
                // shift to -1/2: both shift units move at once
                c_sft_p <= 1'b0;
                c_sft_n <= 1'b1;
            end
            if (cycle_is[14]) begin
                // residue no longer needed: back to the track state
                d1_hold    <= d1;
                valid_hold <= valid_now;
                cal_hold   <= cal_now;
                c_hi_p  <= '1;  c_lo_p  <= '0;  c_lsb_p <= 1'b1;  c_sft_p <= 1'b1;
                c_hi_n  <= '1;  c_lo_n  <= '0;  c_lsb_n <= 1'b1;  c_sft_n <= 1'b1;
            end
        end

    // ------------------------------------------------------------------
    // amplifier and array selection
    // Ping takes the +1/2 evaluation (integrating from cycle 9), pong the -1/2
    // one (from cycle 12), and fine arrays a and b swap roles every sample.
    // dynamp opens its array switches before its reset starts, so the held
    // ping array and the amplifier reset may change on the same edge.
    logic ping_is_a;

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            amp_rst   <= 1'b1;
            amp_en    <= 1'b0;
            sel_a     <= 1'b0;
            sel_b     <= 1'b0;
            ping_is_a <= 1'b1;
        end else if (at) begin
            if (cycle_is[8]) begin
                sel_a <= ping_is_a;
                sel_b <= !ping_is_a;
            end
            if (cycle_is[9] || cycle_is[12]) begin
                amp_rst <= 1'b0;
                amp_en  <= 1'b1;
            end
            if (cycle_is[11]) begin
                amp_en  <= 1'b0;
                amp_rst <= 1'b1;
                sel_a   <= !ping_is_a;
                sel_b   <= ping_is_a;
            end
            if (cycle_is[14]) begin
                amp_en  <= 1'b0;
                amp_rst <= 1'b1;
                sel_a   <= 1'b0;
                sel_b   <= 1'b0;
            end
            if (cycle_is[15]) ping_is_a <= !ping_is_a;
        end

    // ------------------------------------------------------------------
    // fine SARs
    // An array is loaded when it is connected to the amplifier and starts
    // strobing one cycle before its first decision. Ping decides in cycles 12
    // to 2 of the next sample, pong in 15 to 5.
    logic [6:0] code_a, code_b;
    logic       role_p_a, role_p_b;     // array holds the +1/2 evaluation
    logic       done_a, done_b;
    logic [6:0] dp, dm;

    wire load_a  = at && ((cycle_is[8] && ping_is_a) || (cycle_is[11] && !ping_is_a));
    wire load_b  = at && ((cycle_is[8] && !ping_is_a) || (cycle_is[11] && ping_is_a));
    wire start_a = at && ((cycle_is[11] && ping_is_a) || (cycle_is[14] && !ping_is_a));
    wire start_b = at && ((cycle_is[11] && !ping_is_a) || (cycle_is[14] && ping_is_a));

    fine_sar sar_a (
        .clk_bit, .rst_n,
        .load (load_a), .load_plus (cycle_is[8]), .start (start_a), .decision (dec_a),
        .hi_p (a_hi_p), .lo_p (a_lo_p), .hi_n (a_hi_n), .lo_n (a_lo_n),
        .strobe (stb_a), .code (code_a), .plus (role_p_a), .done (done_a)
    );

    fine_sar sar_b (
        .clk_bit, .rst_n,
        .load (load_b), .load_plus (cycle_is[8]), .start (start_b), .decision (dec_b),
        .hi_p (b_hi_p), .lo_p (b_lo_p), .hi_n (b_hi_n), .lo_n (b_lo_n),
        .strobe (stb_b), .code (code_b), .plus (role_p_b), .done (done_b)
    );

    // finished codes by evaluation; a ping result arrives before the pong one
    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            dp <= '0;
            dm <= '0;
        end else begin
            if (done_a) begin
                if (role_p_a) dp <= code_a;
                else          dm <= code_a;
            end
            if (done_b) begin
                if (role_p_b) dp <= code_b;
                else          dm <= code_b;
            end
        end

    // A sample is complete when its pong engine finishes (cycle 5 of the next
    // sample); the coarse code of that sample was kept at its cycle 14.
    wire sample_done = (done_a && !role_p_a) || (done_b && !role_p_b);


    wire [6:0] dm_done = (done_a && !role_p_a) ? code_a : code_b;

    // ------------------------------------------------------------------
    // interpolation, calibration and output code
    sar_cal cal (
        .clk_bit, .rst_n, .at,
        .cycle_7 (cycle_is[7]), .cycle_14 (cycle_is[14]),
        .sample_done, .dp, .dm_done, .d1_hold, .valid_hold, .cal_hold,
        .smp_cal, .dout, .dvalid, .cal_busy, .cal_error, .raw_d1, .raw_dp, .raw_dm
    );

endmodule
