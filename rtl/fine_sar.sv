// One fine SAR: seven decisions on its own array, MSB first. load returns the
// array to its reset state while the amplifier resets it; start enables the
// strobe one cycle before the first decision. The last decision moves nothing.

`timescale 1ns / 1ps

module fine_sar (
    input  logic       clk_bit,
    input  logic       rst_n,
    input  logic       load,
    input  logic       load_plus,   // this evaluation is the +1/2 one
    input  logic       start,
    input  logic       decision,
    output logic [6:1] hi_p,
    output logic [6:1] lo_p,
    output logic [6:1] hi_n,
    output logic [6:1] lo_n,
    output logic       strobe,
    output logic [6:0] code,
    output logic       plus,
    output logic       done
);

    logic [2:0] step;

    always_ff @(negedge clk_bit or negedge rst_n)
        if (!rst_n) begin
            hi_p   <= '1;
            lo_p   <= '0;
            hi_n   <= '1;
            lo_n   <= '0;
            strobe <= 1'b0;
            step   <= '0;
            code   <= '0;
            plus   <= 1'b0;
            done   <= 1'b0;
        end else begin
            done <= 1'b0;
            if (load) begin
                hi_p <= '1;
                lo_p <= '0;
                hi_n <= '1;
                lo_n <= '0;
                plus <= load_plus;
            end
            if (start) begin
                strobe <= 1'b1;
                step   <= '0;
            end else if (strobe) begin
                code[6 - step] <= decision;
                if (step != 3'd6) begin
                    if (decision) begin
                        hi_p[6 - step] <= 1'b0;
                        lo_n[6 - step] <= 1'b1;
                    end else begin
                        lo_p[6 - step] <= 1'b1;
                        hi_n[6 - step] <= 1'b0;
                    end
                    step <= step + 3'd1;
                end else begin
                    strobe <= 1'b0;
                    done   <= 1'b1;
                end
            end
        end

endmodule
