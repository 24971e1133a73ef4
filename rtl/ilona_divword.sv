module ilona_divword #(
    parameter int RESET_RATIO = 24
) (
    input  logic              tc,
    input  logic              reset_n,
    input  logic [4:0]        nint,
    input  logic signed [3:0] y,
    output logic [2:0]        a,
    output logic [1:0]        b
);

    localparam int MIN_RATIO = 16;
    localparam int MAX_RATIO = 29;
    localparam logic [4:0] RESET_WORD = 5'(RESET_RATIO);

    logic signed [6:0] requested;
    logic [4:0]        ratio;

    assign requested = signed'({2'b00, nint}) + 7'(y);

    // Ratios outside 16 to 29 are clamped. Below 16 A can fall under B, where
    // the counters no longer count 4A + B, and above 31 the word would wrap.
    assign ratio = requested < 7'(MIN_RATIO) ? 5'(MIN_RATIO)
                 : requested > 7'(MAX_RATIO) ? 5'(MAX_RATIO)
                 : requested[4:0];

    always_ff @(posedge tc or negedge reset_n) begin
        if (!reset_n) begin
            a <= RESET_WORD[4:2];
            b <= RESET_WORD[1:0];
        end else begin
            a <= ratio[4:2];
            b <= ratio[1:0];
        end
    end

endmodule
