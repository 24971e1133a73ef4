module ilona_mash3 (
    input  logic              tc,
    input  logic              reset_n,
    input  logic              frac_enable,
    input  logic [23:0]       frac,
    output logic signed [3:0] y
);

    logic [23:0] acc1, acc2, acc3;
    logic [23:0] sum1, sum2, sum3;
    logic        carry1, carry2, carry3;

    logic [2:0]  c1_q, c2_q, c3_q;

    // The input lsb is forced high so that an even word never settles into a
    // short periodic pattern. The mean moves by at most 2^-24.
    logic [23:0] word;
    assign word = frac | 24'd1;

    // Every stage adds the registered residue of the stage before it, so each
    // path holds one adder. The carries are realigned below and the word
    // reaches the output two cycles late.
    assign {carry1, sum1} = {1'b0, acc1} + {1'b0, word};
    assign {carry2, sum2} = {1'b0, acc2} + {1'b0, acc1};
    assign {carry3, sum3} = {1'b0, acc3} + {1'b0, acc2};

    always_ff @(posedge tc or negedge reset_n) begin
        if (!reset_n) begin
            acc1 <= '0;
            acc2 <= '0;
            acc3 <= '0;
            c1_q <= '0;
            c2_q <= '0;
            c3_q <= '0;
        end else if (!frac_enable) begin
            // The carries in flight still leave through the output, so the
            // differenced stages sum to zero. The first stage's residue is
            // rounded to a whole cycle on the way out, which keeps the phase
            // step of the switch to integer mode within half a VCO cycle.
            acc1 <= '0;
            acc2 <= '0;
            acc3 <= '0;
            c1_q <= {c1_q[1:0], acc1[23]};
            c2_q <= {c2_q[1:0], 1'b0};
            c3_q <= {c3_q[1:0], 1'b0};
        end else begin
            acc1 <= sum1;
            acc2 <= sum2;
            acc3 <= sum3;
            c1_q <= {c1_q[1:0], carry1};
            c2_q <= {c2_q[1:0], carry2};
            c3_q <= {c3_q[1:0], carry3};
        end
    end

    // noise cancellation
    logic [3:0] first, second, third;
    assign first  = {3'b000, c1_q[2]};
    assign second = {3'b000, c2_q[1]} - {3'b000, c2_q[2]};
    assign third  = {3'b000, c3_q[0]} - {2'b00, c3_q[1], 1'b0} + {3'b000, c3_q[2]};
    assign y = signed'(first + second + third);

endmodule
