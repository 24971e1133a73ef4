module ilona_flag (
    input  logic tc,
    input  logic set,
    input  logic clear_n,
    input  logic d,
    output logic q
);

`ifdef SYNTHESIS
    // The slang front end infers no flop with both an asynchronous set and an
    // asynchronous clear, so the kit's cell is placed by hand.
    logic q_n;

    DFFASRHQNx1_ASAP7_75t_R flop (
        .CLK(tc),
        .D(d),
        .SETN(!set),
        .RESETN(clear_n),
        .QN(q_n)
    );

    assign q = !q_n;
`else
    always_ff @(posedge tc or posedge set or negedge clear_n) begin
        if (!clear_n)
            q <= 1'b0;
        else if (set)
            q <= 1'b1;
        else
            q <= d;
    end
`endif

endmodule
