module ilona_bandcal (
    input  logic       tc,
    input  logic       reset_n,
    input  logic       start,
    input  logic       band_override,
    input  logic [3:0] override_value,
    input  logic       done,
    input  logic [7:0] count,
    output logic [3:0] band,
    output logic       finished
);

    // two windows of 64 reference cycles
    localparam logic [8:0] TARGET = 9'd128;
    localparam logic [3:0] FIRST_TRIAL = 4'd8;
    localparam logic [3:0] TOP_BAND = 4'd15;

    // The preset needs about 500 ns to bring vctrl back from a rail, so the
    // search waits for three window ends before its first count.
    localparam logic [1:0] SETTLE_LAST = 2'd2;

    typedef enum logic [1:0] {IDLE, SETTLE, MEASURE} phase_t;

    phase_t     phase;
    logic [1:0] settled;
    logic [2:0] decision;
    logic       second;
    logic [7:0] first_count;
    logic [8:0] known;
    logic       kept_last;

    logic [8:0] total;
    logic       kept;
    logic [3:0] mask;
    logic [3:0] decided;
    logic [3:0] next_trial;
    logic [8:0] distance_now;
    logic [8:0] distance_known;

    assign total = {1'b0, first_count} + {1'b0, count};
    assign kept  = total <= TARGET;

    // four binary decisions from the top bit down
    assign mask       = 4'b1000 >> decision;
    assign decided    = kept ? band : band & ~mask;
    assign next_trial = decided | (mask >> 1);

    assign distance_now   = total > TARGET ? total - TARGET : TARGET - total;
    assign distance_known = known > TARGET ? known - TARGET : TARGET - known;

    always_ff @(posedge tc or negedge reset_n) begin
        if (!reset_n) begin
            phase       <= IDLE;
            band        <= FIRST_TRIAL;
            finished    <= 1'b0;
            settled     <= '0;
            decision    <= '0;
            second      <= 1'b0;
            first_count <= '0;
            known       <= '0;
            kept_last   <= 1'b0;
        end else begin
            finished <= 1'b0;

            if (start) begin
                phase    <= SETTLE;
                band     <= band_override ? override_value : FIRST_TRIAL;
                settled  <= '0;
                decision <= '0;
                second   <= 1'b0;
            end else if (done) begin
                case (phase)
                    SETTLE:
                        if (settled == SETTLE_LAST) begin
                            if (band_override) begin
                                phase    <= IDLE;
                                finished <= 1'b1;
                            end else begin
                                phase <= MEASURE;
                            end
                        end else begin
                            settled <= settled + 2'd1;
                        end

                    MEASURE:
                        if (!second) begin
                            first_count <= count;
                            second      <= 1'b1;
                        end else begin
                            second <= 1'b0;
                            if (decision != 3'd4) begin
                                known     <= total;
                                kept_last <= kept;
                                decision  <= decision + 3'd1;
                                if (decision != 3'd3) begin
                                    band <= next_trial;
                                end else if (kept && decided == TOP_BAND) begin
                                    band     <= TOP_BAND;
                                    phase    <= IDLE;
                                    finished <= 1'b1;
                                end else begin
                                    // fifth decision on the band not yet counted
                                    band <= kept ? decided + 4'd1 : decided;
                                end
                            end else begin
                                // keep the nearer of the pair, the lower on a tie
                                if (kept_last && distance_known <= distance_now)
                                    band <= band - 4'd1;
                                else if (!kept_last && distance_known < distance_now)
                                    band <= band + 4'd1;
                                phase    <= IDLE;
                                finished <= 1'b1;
                            end
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
