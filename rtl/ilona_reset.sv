module ilona_reset (
    input  logic ref_clk,
    input  logic tc,
    input  logic rst_n,
    output logic ref_reset_n,
    output logic beat_reset_n
);

    // reference domain
    // The release is taken on the falling edge, so a write on the first rising
    // edge after rst_n rises is kept. Half a reference period (2 ns) to settle
    // is more than a whole tc period, which each stage of the tc synchronisers
    // gets.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_reset_n <= 1'b0;
        else
            ref_reset_n <= 1'b1;
    end

    // tc heartbeat
    logic [1:0] beat_sync;

    always_ff @(posedge tc or negedge rst_n) begin
        if (!rst_n)
            beat_sync <= '0;
        else
            beat_sync <= {beat_sync[0], 1'b1};
    end

    assign beat_reset_n = beat_sync[1];

endmodule
