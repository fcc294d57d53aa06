// sar_ctrl inside ngspice's d_cosim, with a trace of every output code. The
// ports are vectors of at most 32 bits (wider ones stall the Icarus shim), and
// ngspice fills them in declaration order, most significant bit first.

`timescale 1ns / 1ps

module sar_ctrl_cosim (
    input  logic [8:0]  din,
    output logic [23:0] q_coarse,
    output logic [23:0] q_fine_a,
    output logic [23:0] q_fine_b,
    output logic [19:0] q_misc
);

    logic [5:1] c_hi_p, c_lo_p, c_hi_n, c_lo_n;
    logic       c_lsb_p, c_sft_p, c_lsb_n, c_sft_n;
    logic [6:1] a_hi_p, a_lo_p, a_hi_n, a_lo_n, b_hi_p, b_lo_p, b_hi_n, b_lo_n;
    logic       amp_rst, amp_en, sel_a, sel_b, stb_c, stb_a, stb_b, smp_cal;
    logic [8:0] dout;
    logic       dvalid, cal_busy, cal_error;
    logic [5:0] raw_d1;
    logic [6:0] raw_dp, raw_dm;

    sar_ctrl ctrl (
        .clk_bit (din[8]), .clk_smp (din[7]), .rst_n (din[6]),
        .cmp_c_p (din[5]), .cmp_c_n (din[4]),
        .cmp_a_p (din[3]), .cmp_a_n (din[2]),
        .cmp_b_p (din[1]), .cmp_b_n (din[0]),
        .*
    );

    // the output delay of the controller is d_cosim's own delay parameter
    assign q_coarse = {c_hi_p, c_lo_p, c_lsb_p, c_sft_p, c_hi_n, c_lo_n, c_lsb_n, c_sft_n};
    assign q_fine_a = {a_hi_p, a_lo_p, a_hi_n, a_lo_n};
    assign q_fine_b = {b_hi_p, b_lo_p, b_hi_n, b_lo_n};
    assign q_misc   = {amp_rst, amp_en, sel_a, sel_b, stb_c, stb_a, stb_b, smp_cal,
                       dout, dvalid, cal_busy, cal_error};

    // trace for the bench's post script
    integer trace;
    initial trace = $fopen("ctrl_trace.txt", "w");

    always @(posedge dvalid)
    begin
        $fwrite(trace, "code %0.3f %0d %0d %0d %0d %0d %0d\n",
                $realtime, dout, raw_d1, raw_dp, raw_dm, cal_busy, cal_error);
        $fflush(trace);
    end

    always @(negedge cal_busy)
    begin
        $fwrite(trace, "cal %0.3f %0d %0d %0d\n",
                $realtime, ctrl.cal.r_gain, ctrl.cal.cal_mean, cal_error);
        $fflush(trace);
    end

    always @(posedge ctrl.sample_done)
    begin
        $fwrite(trace, "sample %0.3f %0d %0d %0d %0d\n",
                $realtime, ctrl.d1_hold, ctrl.dp, ctrl.dm_done, ctrl.cal_hold);
        $fflush(trace);
    end

endmodule
