// One fine SAR: seven decisions on its own array, MSB first. The six decisions
// that move the array set its bit latches in the core. We arm them with a
// one-hot pointer a cycle ahead, force the 0 side of every bit at the falling
// edge after its strobe, clear them while the amplifier loads the array, and read
// the code from the up latches on the edge that reads the seventh decision.

`timescale 1ns / 1ps

module fine_sar (
    input  logic       clk_bit,
    input  logic       rst_n,
    input  logic       load,        // clear the latches: the amplifier loads the array
    input  logic       load_plus,   // this evaluation is the +1/2 one
    input  logic       arm,         // the next falling edge starts the SAR
    input  logic       start,
    input  logic       cmp_p,       // output stage, seventh decision only
    input  logic       cmp_n,
    input  logic [6:1] rd,          // up latches
    output logic [6:1] ptr,
    output logic       clr,
    output logic [2:0] tie,         // bit index mod 3
    output logic       strobe,
    output logic [6:0] code,
    output logic       plus,
    output logic       done
);

    // turn[k]: bit k was strobed at the last rising edge
    logic [6:0] turn;
    logic       busy;       // an array bit is in turn, |turn[6:1]

    // equal outputs of the output stage read as 0
    wire decision = cmp_p & ~cmp_n;

    wire [6:0] turn_next = start ? 7'b1000000 : turn >> 1;

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            turn <= '0;
            busy <= 1'b0;
            ptr  <= '0;
            clr  <= 1'b1;
            tie  <= '0;
            code <= '0;
            plus <= 1'b0;
            done <= 1'b0;
        end else begin
            turn <= turn_next;
            busy <= start | (busy & ~turn[1]);
            done <= turn[0];

            // Every bit keeps its pointer through its force cycle, so that the
            // force and the pointer overlap whatever the output delay.
            ptr <= turn_next[6:1] | turn[6:1];

            if (load) begin
                clr  <= 1'b1;
                plus <= load_plus;
            end
            if (start) clr <= 1'b0;

            // A tie force lasts one cycle on the line of its bit index mod 3,
            // so the next bit on that line is armed a whole cycle after it
            // ends. The seventh decision has no latch to force.
            tie[0] <= turn[6] | turn[3];
            tie[1] <= turn[4] | turn[1];
            tie[2] <= turn[5] | turn[2];

            // Bit 1 was forced a cycle before the seventh decision is read, so
            // every up latch is settled here; the array is cleared only at its
            // next load.
            if (turn[0]) code <= {rd, decision};
        end

    // Strobe enables from the rising edge before the first decision's strobe
    // to the rising edge of the last one. busy stands for |turn[6:1], because
    // the wide OR in the half period after the falling edge missed at
    // ss_n40C_1v60.
    always_ff @(posedge clk_bit or negedge rst_n)
        if (!rst_n) strobe <= 1'b0;
        else        strobe <= arm | busy;

endmodule
