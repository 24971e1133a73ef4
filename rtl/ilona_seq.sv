module ilona_seq (
    input  logic       tc,
    input  logic       reset_n,
    input  logic       update,
    input  logic       mode_change,
    input  logic       band_override,
    input  logic [3:0] band,
    input  logic       done,
    input  logic       search_done,
    input  logic       lock,
    input  logic       ready,
    input  logic       loss,
    input  logic       drift,
    output logic       search_start,
    output logic       closed,
    output logic       spread_run,
    output logic       cal_fail
);

    localparam logic [3:0] ACQUIRE_LAST = 4'd15;

    typedef enum logic [1:0] {WAIT, SEARCH, CLOSED, FAILED} state_t;

    state_t     state;
    logic       searched;
    logic       acquired;
    logic [3:0] windows;
    logic       expired;

    logic extreme;
    logic give_up;
    logic timeout;

    assign extreme = band == 4'd0 || band == 4'd15;
    assign give_up = band_override || (searched && extreme);

    // The timeout acts one cycle after the window end that expires it, so
    // that a lock raised on that window end, or one cycle later, comes first.
    assign timeout = expired && !lock && !ready;

    always_comb begin
        case (state)
            WAIT, SEARCH, FAILED:
                search_start = update;
            CLOSED:
                search_start = mode_change || loss || ((drift || timeout) && !give_up);
            default:
                search_start = 1'b0;
        endcase
    end

    assign spread_run = closed && lock;

    always_ff @(posedge tc or negedge reset_n) begin
        if (!reset_n) begin
            state    <= WAIT;
            closed   <= 1'b0;
            cal_fail <= 1'b0;
            searched <= 1'b0;
            acquired <= 1'b0;
            windows  <= '0;
            expired  <= 1'b0;
        end else begin
            expired <= state == CLOSED && !search_start && !acquired && !lock && done
                       && windows == ACQUIRE_LAST;

            case (state)
                WAIT:
                    if (update)
                        state <= SEARCH;

                SEARCH:
                    if (search_done && !update) begin
                        state    <= CLOSED;
                        closed   <= 1'b1;
                        searched <= !band_override;
                        acquired <= 1'b0;
                        windows  <= '0;
                    end

                CLOSED:
                    if (search_start) begin
                        state  <= SEARCH;
                        closed <= 1'b0;
                    end else if (drift || timeout) begin
                        state    <= FAILED;
                        closed   <= 1'b0;
                        cal_fail <= 1'b1;
                    end else begin
                        // new spread settings are applied to the closed loop
                        if (update)
                            searched <= 1'b0;
                        if (lock)
                            acquired <= 1'b1;
                        else if (done && !acquired)
                            windows <= windows + 4'd1;
                    end

                FAILED:
                    if (update) begin
                        state    <= SEARCH;
                        cal_fail <= 1'b0;
                    end

                default:
                    state <= WAIT;
            endcase
        end
    end

endmodule
