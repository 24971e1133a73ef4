module ilona_window (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       tc,
    input  logic       tc_reset_n,
    input  logic       strict,
    output logic       done,
    output logic       missing,
    output logic [7:0] count
);

    // window of 64 reference cycles
    logic [5:0] phase;
    logic       toggle;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= '0;
            toggle <= 1'b0;
        end else begin
            phase <= phase + 6'd1;
            if (phase == 6'd63)
                toggle <= !toggle;
        end
    end

    // A locked window ends after 64 +- 1 tc cycles, so one still open after 72
    // means the reference has stopped. Unlocked, only a count at the top of
    // the counter does.
    localparam logic [7:0] LATE_LOCKED   = 8'd72;
    localparam logic [7:0] LATE_UNLOCKED = 8'd254;

    // tc side
    logic [2:0] seen;
    logic [2:0] filled;
    logic       boundary;
    logic       primed;
    logic [7:0] counter;

    // The first change after reset is only the synchroniser filling, so no
    // boundary is taken until all three stages hold real samples.
    assign boundary = filled[2] && (seen[1] ^ seen[2]);
    assign missing  = !boundary && counter == (strict ? LATE_LOCKED : LATE_UNLOCKED);

    always_ff @(posedge tc or negedge tc_reset_n) begin
        if (!tc_reset_n) begin
            seen    <= '0;
            filled  <= '0;
            primed  <= 1'b0;
            counter <= '0;
        end else begin
            seen   <= {seen[1:0], toggle};
            filled <= {filled[1:0], 1'b1};

            // the window around a missing reference is not reported
            if (missing)
                primed <= 1'b0;

            if (boundary) begin
                primed  <= 1'b1;
                counter <= 8'd1;
            end else if (counter != 8'hff) begin
                counter <= counter + 8'd1;
            end
        end
    end

    // the window before the first boundary is partial
    assign done  = boundary && primed;
    assign count = counter;

endmodule
