// One fine SAR: seven decisions on its own array, MSB first. The decisions set
// the array's bit latches in the core; we only arm them with a one-hot pointer a
// cycle ahead, clear them while the amplifier loads the array, and force the 0
// side of a bit whose comparator has not decided by the falling edge.

`timescale 1ns / 1ps

module fine_sar (
    input  logic       clk_bit,
    input  logic       rst_n,
    input  logic       load,        // clear the latches: the amplifier loads the array
    input  logic       load_plus,   // this evaluation is the +1/2 one
    input  logic       arm,         // the next falling edge starts the SAR
    input  logic       start,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic [6:1] ptr,
    output logic       clr,
    output logic [2:0] tie,         // bit index mod 3
    output logic       strobe,
    output logic [6:0] code,
    output logic       plus,
    output logic       done
);

    // turn[k]: bit k is read at the next falling edge
    logic [6:0] turn;

    // Equal latch outputs mean no decision by the falling edge: a 0, and a tie.
    wire decision = cmp_p & ~cmp_n;
    wire undecided = cmp_p ~^ cmp_n;

    wire [6:0] turn_next = start ? 7'b1000000 : turn >> 1;

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            turn       <= '0;
            ptr        <= '0;
            clr        <= 1'b1;
            tie        <= '0;
            code       <= '0;
            plus       <= 1'b0;
            done       <= 1'b0;
        end else begin
            turn <= turn_next;
            done <= turn[0];

            // A tied bit keeps its pointer one more cycle, so that the force
            // and the pointer overlap whatever the output delay.
            ptr <= turn_next[6:1] | (undecided ? turn[6:1] : 6'b0);

            if (load) begin
                clr  <= 1'b1;
                plus <= load_plus;
            end
            if (start) clr <= 1'b0;

            code <= (code & ~turn) | (turn & {7{decision}});

            // A tie force lasts one cycle on the line of its bit index mod 3,
            // so the next bit on that line is armed a whole cycle after it
            // ends. The seventh decision has no latch to force.
            tie[0] <= undecided && |(turn & 7'b1001000);
            tie[1] <= undecided && |(turn & 7'b0010010);
            tie[2] <= undecided && |(turn & 7'b0100100);
        end

    // strobe enables from the rising edge before the first decision's strobe
    // to the rising edge of the last one
    always_ff @(posedge clk_bit or negedge rst_n)
        if (!rst_n) strobe <= 1'b0;
        else        strobe <= arm | (|turn[6:1]);

endmodule
