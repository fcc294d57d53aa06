// sar_ctrl inside ngspice's d_cosim, with a trace of every output code. The
// ports are vectors of at most 32 bits (wider ones stall the Icarus shim), and
// ngspice fills them in declaration order, most significant bit first.

`timescale 1ns / 1ps

module sar_ctrl_cosim (
    input  logic [24:0] din,
    output logic [11:0] q_coarse,
    output logic [19:0] q_fine,
    output logic [19:0] q_misc
);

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

    sar_ctrl ctrl (
        .clk_bit (din[24]), .clk_smp (din[23]), .rst_n (din[22]),
        .cmp_a_p (din[21]), .cmp_a_n (din[20]),
        .cmp_b_p (din[19]), .cmp_b_n (din[18]),
        .c_rd (din[17:12]), .a_rd (din[11:6]), .b_rd (din[5:0]),
        .*
    );

    // The deck clocks this copy through a chain of the kit's cells, so that
    // the controller's delay follows the corner; d_cosim's own delay is small.
    assign q_coarse = {c_ptr, c_clr, c_tie, c_sft_p, c_sft_n};
    assign q_fine   = {a_ptr, a_clr, a_tie, b_ptr, b_clr, b_tie};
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
