`timescale 1ps / 1ps

module loop_mash #(
    parameter int NINT = 25,
    parameter int FRAC = 10066330,  // 0.6 of 2^24, rounded
    parameter int CLOCK_TO_OUTPUT = 50
) (
    input  logic [1:0] control,
    output logic [4:0] divide
);

    logic              tc, reset_n;
    logic signed [3:0] y;
    logic [2:0]        a;
    logic [1:0]        b;

    // d_cosim maps the instance nodes onto these vectors msb first, so the
    // deck lists [tc reset_n] and [a2 a1 a0 b1 b0].
    assign {tc, reset_n} = control;

    ilona_mash3 mash (
        .tc(tc),
        .reset_n(reset_n),
        .frac_enable(FRAC != 0),
        .frac(24'(FRAC)),
        .y(y)
    );

    ilona_divword #(
        .RESET_RATIO(NINT)
    ) divword (
        .tc(tc),
        .reset_n(reset_n),
        .nint(5'(NINT)),
        .y(y),
        .a(a),
        .b(b)
    );

    // The counters read A and B before any tc edge has reached the logic, so
    // the outputs start at the reset word rather than at zero.
    initial divide = 5'(NINT);

    always @(a, b)
        divide <= #CLOCK_TO_OUTPUT {a, b};

endmodule
