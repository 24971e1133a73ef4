module ilona_lockdet (
    input  logic       tc,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       done,
    input  logic [7:0] count,
    output logic       lock,
    output logic       loss,
    output logic       drift
);

    localparam logic signed [8:0] TARGET = 9'sd64;

    logic signed [8:0] error;
    logic signed [4:0] clipped;
    logic signed [5:0] total;
    logic              good;
    logic              distant;
    logic              tripped;

    logic [1:0]        good_run;
    logic              distant_before;
    logic signed [5:0] sum;

    assign error   = signed'({1'b0, count}) - TARGET;
    assign good    = error >= -9'sd1 && error <= 9'sd1;
    assign distant   = error > 9'sd4 || error < -9'sd4;
    assign clipped = error > 9'sd8 ? 5'sd8 : error < -9'sd8 ? -5'sd8 : 5'(error);
    assign total   = sum + 6'(clipped);
    assign tripped = total > 6'sd3 || total < -6'sd3;

    // A window off by more than 4 that also trips the sum counts as loss of
    // lock. Only a sum that creeps past 3 in small steps counts as drift.
    assign loss  = enable && done && lock && distant && (distant_before || tripped);
    assign drift = enable && done && lock && !loss && tripped;

    always_ff @(posedge tc or negedge reset_n) begin
        if (!reset_n) begin
            lock         <= 1'b0;
            good_run     <= '0;
            distant_before <= 1'b0;
            sum          <= '0;
        end else if (!enable || loss || drift) begin
            lock         <= 1'b0;
            good_run     <= '0;
            distant_before <= 1'b0;
            sum          <= '0;
        end else if (done) begin
            if (!lock) begin
                if (!good)
                    good_run <= '0;
                else if (good_run == 2'd3)
                    lock <= 1'b1;
                else
                    good_run <= good_run + 2'd1;
            end else begin
                distant_before <= distant;
                sum          <= total;
            end
        end
    end

endmodule
