// The schedinterp controller. Each comparator decision sets a bit latch beside
// its array's drivers in the core. We arm those latches with one pointer a bit,
// force the 0 side of every bit at the falling edge after its strobe (a latch
// already set blocks its partner, so only an undecided bit takes the force), clear
// them, and read each code from the up latches once the forces have acted. The
// 16-cycle count follows clk_smp and also sequences the amplifier's two
// evaluations into the ping and pong fine SARs and the calibration.

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk_bit,
    input  logic       clk_smp,
    input  logic       rst_n,

    // fine comparator output stages, for the seventh decisions
    input  logic       cmp_a_p,
    input  logic       cmp_a_n,
    input  logic       cmp_b_p,
    input  logic       cmp_b_n,

    // up latches of the array bits, 1 for a decision up
    input  logic [5:0] c_rd,
    input  logic [6:1] a_rd,
    input  logic [6:1] b_rd,

    // coarse bit latches and shift units
    output logic [5:0] c_ptr,
    output logic       c_clr,
    output logic [2:0] c_tie,      // bit index mod 3
    output logic       c_sft_p,
    output logic       c_sft_n,

    // fine bit latches a and b
    output logic [6:1] a_ptr,
    output logic       a_clr,
    output logic [2:0] a_tie,
    output logic [6:1] b_ptr,
    output logic       b_clr,
    output logic [2:0] b_tie,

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


    // cycle_ahead is the one-hot count that the next rising edge will load,
    // restart included, for the falling-edge decodes of cycles 3 to 15 and the
    // coarse strobe enable. Those then get a whole period from a falling-edge
    // register where cycle_is left them half of one, which missed at
    // ss_n40C_1v60. The restart is predicted from the same sample of clk_smp
    // that smp_seen takes.
    logic [15:1] cycle_ahead;
    wire         restart_ahead = clk_smp && !smp_seen;

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            smp_seen    <= 1'b0;
            cycle_ahead <= '0;
        end else begin
            smp_seen    <= clk_smp;
            cycle_ahead <= restart_ahead ? 15'd1 : cycle_is[14:0];
        end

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

    // The falling-edge logic below decodes the one-hot copies, since a decoder
    // of the binary count in front of the register enables was too slow.

    // A sample counts once its track phase began after synchronisation.
    logic running;
    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n)                                running <= 1'b0;
        else if (synced && cycle_is[1] && !running) running <= 1'b1;

    wire at = running;

    // ------------------------------------------------------------------
    // coarse SAR and shift
    // Bit k is strobed at the rising edge of cycle 8 - k. Its pointer rises a
    // falling edge before, its tie force at the falling edge after, and both
    // fall a cycle later. The code is read from the up latches at cycle 9.
    logic [5:0] d1, d1_hold;
    logic       valid_now, valid_hold;     // sample tracked after synchronisation
    logic       cal_now, cal_hold;         // sample tracked vcm
    logic       keep_codes;

    // pointer rises, tie force rises
    wire [5:0] c_arm   = {cycle_is[2], cycle_ahead[3], cycle_ahead[4], cycle_ahead[5], cycle_ahead[6], cycle_ahead[7]};
    wire [5:0] c_force = {cycle_ahead[3], cycle_ahead[4], cycle_ahead[5], cycle_ahead[6], cycle_ahead[7], cycle_ahead[8]};

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            c_ptr   <= '0;
            c_clr   <= 1'b1;
            c_sft_p <= 1'b1;
            c_sft_n <= 1'b1;
            c_tie   <= '0;
            d1      <= '0;
            d1_hold <= '0;
            keep_codes <= 1'b0;
            valid_now  <= 1'b0;
            valid_hold <= 1'b0;
            cal_now    <= 1'b0;
            cal_hold   <= 1'b0;
        end else if (at) begin
            if (cycle_is[1]) begin
                valid_now <= 1'b1;
                cal_now   <= smp_cal;
            end

            // Every bit keeps its pointer through its force cycle, so that the
            // force and the pointer overlap whatever the output delay.
            c_ptr <= c_arm | c_force;

            // A tie force lasts one cycle on the line of its bit index mod 3,
            // so the next bit on that line is armed a whole cycle after it ends.
            c_tie[0] <= |(c_force & 6'b001001);
            c_tie[1] <= |(c_force & 6'b010010);
            c_tie[2] <= |(c_force & 6'b100100);

            // The LSB was forced at cycle 8, so every up latch is settled here
            // and stays so until the clear at cycle 14.
            if (cycle_ahead[9]) d1 <= c_rd;

            // The sample's codes are kept at cycle 15, from a register set at
            // 14, so that the eight enables are driven by one register. Nothing
            // reads them before the next sample's cycle 5.
            keep_codes <= cycle_ahead[14];
            if (keep_codes) begin
                d1_hold    <= d1;
                valid_hold <= valid_now;
                cal_hold   <= cal_now;
            end

            if (cycle_is[2]) c_clr <= 1'b0;
            if (cycle_ahead[8]) begin
                // after the last decision the shift goes to +1/2
                c_sft_n <= 1'b0;
            end
            if (cycle_ahead[11]) begin
                // shift to -1/2: both shift units move at once
                c_sft_p <= 1'b0;
                c_sft_n <= 1'b1;
            end
            if (cycle_ahead[14]) begin
                // residue no longer needed: back to the track state
                c_clr   <= 1'b1;
                c_sft_p <= 1'b1;
                c_sft_n <= 1'b1;
            end
        end

    // Coarse strobes at the rising edges of cycles 3 to 8. The enable is
    // decided on the falling edge before, with running and the count as that
    // rising edge will see them: cycle_ahead holds the count of the last
    // rising edge, and running can still be set on this falling edge.
    logic stb_c_ahead;

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) stb_c_ahead <= 1'b0;
        else        stb_c_ahead <= (running || (synced && cycle_is[1])) && !restart_ahead && (|cycle_ahead[6:1]);

    always_ff @(posedge clk_bit or negedge rst_n)
        if (!rst_n) stb_c <= 1'b0;
        else        stb_c <= stb_c_ahead;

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
            if (cycle_ahead[8]) begin
                sel_a <= ping_is_a;
                sel_b <= !ping_is_a;
            end
            if (cycle_ahead[9] || cycle_ahead[12]) begin
                amp_rst <= 1'b0;
                amp_en  <= 1'b1;
            end
            if (cycle_ahead[11]) begin
                amp_en  <= 1'b0;
                amp_rst <= 1'b1;
                sel_a   <= !ping_is_a;
                sel_b   <= ping_is_a;
            end
            if (cycle_ahead[14]) begin
                amp_en  <= 1'b0;
                amp_rst <= 1'b1;
                sel_a   <= 1'b0;
                sel_b   <= 1'b0;
            end
            if (cycle_ahead[15]) ping_is_a <= !ping_is_a;
        end

    // ------------------------------------------------------------------
    // fine SARs
    // An array's latches are cleared when it is connected to the amplifier,
    // and its first pointer rises three cycles later. Ping decides at the
    // rising edges of cycles 12 to 2 of the next sample, pong 15 to 5.
    logic [6:0] code_a, code_b;
    logic       role_p_a, role_p_b;     // array holds the +1/2 evaluation
    logic       done_a, done_b;
    logic [6:0] dp, dm;

    wire load_a  = at && ((cycle_ahead[8] && ping_is_a) || (cycle_ahead[11] && !ping_is_a));
    wire load_b  = at && ((cycle_ahead[8] && !ping_is_a) || (cycle_ahead[11] && ping_is_a));
    wire start_a = at && ((cycle_ahead[11] && ping_is_a) || (cycle_ahead[14] && !ping_is_a));
    wire start_b = at && ((cycle_ahead[11] && !ping_is_a) || (cycle_ahead[14] && ping_is_a));
    logic arm_a, arm_b;

    // The first strobe enable of a fine SAR leaves on the rising edge of cycle
    // 11 or 14. We decide it on the falling edge before, because a decode of
    // the next count from smp_seen had only half a period and missed at
    // ss_n40C_1v60.
    // A restart of the count at that rising edge (clk_smp out of step) is not
    // seen here; the enable then strobes a comparator with every pointer low.
    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            arm_a <= 1'b0;
            arm_b <= 1'b0;
        end else begin
            arm_a <= running && ((cycle_ahead[10] && ping_is_a) || (cycle_ahead[13] && !ping_is_a));
            arm_b <= running && ((cycle_ahead[10] && !ping_is_a) || (cycle_ahead[13] && ping_is_a));
        end

    fine_sar sar_a (
        .clk_bit, .rst_n,
        .load (load_a), .load_plus (cycle_ahead[8]), .arm (arm_a), .start (start_a),
        .cmp_p (cmp_a_p), .cmp_n (cmp_a_n), .rd (a_rd),
        .ptr (a_ptr), .clr (a_clr), .tie (a_tie),
        .strobe (stb_a), .code (code_a), .plus (role_p_a), .done (done_a)
    );

    fine_sar sar_b (
        .clk_bit, .rst_n,
        .load (load_b), .load_plus (cycle_ahead[8]), .arm (arm_b), .start (start_b),
        .cmp_p (cmp_b_p), .cmp_n (cmp_b_n), .rd (b_rd),
        .ptr (b_ptr), .clr (b_clr), .tie (b_tie),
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
        .cycle_7 (cycle_ahead[7]), .cycle_14 (cycle_ahead[14]),
        .sample_done, .dp, .dm_done, .d1_hold, .valid_hold, .cal_hold,
        .smp_cal, .dout, .dvalid, .cal_busy, .cal_error, .raw_d1, .raw_dp, .raw_dm
    );

endmodule
