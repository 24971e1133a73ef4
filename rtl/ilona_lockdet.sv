module ilona_lockdet (
    input  logic       tc,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       done,
    input  logic       missing,
    input  logic [7:0] count,
    input  logic       outside,
    input  logic       restart,
    output logic       lock,
    output logic       rising,
    output logic       ready,
    output logic       loss,
    output logic       drift
);

    localparam logic signed [8:0] TARGET = 9'sd64;

    // lock is judged on the last eight windows, 512 reference cycles
    localparam int SPAN = 8;
    localparam logic [3:0] SPAN_LAST = 4'(SPAN - 1);

    // A persistent frequency error e moves the detector's phase by e x 4 ns a
    // cycle. The first pass after hold falls starts while the loop still
    // slews, and the count rule outlasts it. What a run must hold off is the
    // pass that repeats after each slip, on which the phase comes back near
    // zero and leaves on the same side, so that a clean run lasts about
    // 5 x 201 ps / (e x 4 ns) cycles at 4.975 GHz. A run of 512 stops that
    // pass from 0.05 % up, where 256 would let it through to 0.1 %. Below
    // that a lock can rise, and the window end after its first flagged cycle
    // drops it.
    localparam logic [9:0] RUN = 10'd512;

    logic signed [8:0] error;
    logic signed [4:0] clipped;
    logic signed [5:0] total;
    logic              good;
    logic              distant;
    logic              tripped;
    logic              slipped;

    logic [3:0]        good_run;
    logic [2*SPAN-1:0] recent;
    logic signed [4:0] span_sum;
    logic signed [4:0] span_next;
    logic              settled;
    logic              distant_before;
    logic signed [5:0] sum;

    logic [9:0]        clean;
    logic              counted;
    logic              due;

    assign error   = signed'({1'b0, count}) - TARGET;
    assign good    = error >= -9'sd1 && error <= 9'sd1;
    assign distant = error > 9'sd4 || error < -9'sd4;
    assign clipped = error > 9'sd8 ? 5'sd8 : error < -9'sd8 ? -5'sd8 : 5'(error);
    assign total   = sum + 6'(clipped);
    assign tripped = total > 6'sd3 || total < -6'sd3;

    // Consecutive windows share their boundaries, so the sum of their errors
    // is the count over all of them and keeps the synchroniser's +-1 only once.
    assign span_next = span_sum + 5'(clipped) - 5'(signed'(recent[2*SPAN-1 -: 2]));
    assign settled   = good_run == SPAN_LAST && span_next >= -5'sd1 && span_next <= 5'sd1;

    // Lock needs the count rule and the clean run, and may rise on any tc edge
    // but one where the sequencer opens the loop for a new word. The run is
    // counted in registered samples, so outside reaches no further than the
    // counter. ready leaves out the count of a window that ends on this edge,
    // so that the sequencer's timeout can look at it without the count's
    // arithmetic in front.
    assign due    = enable && !lock && !missing && !restart && clean == RUN;
    assign ready  = due && counted;
    assign rising = due && (done ? good && settled : counted);

    // A window off by more than 4 that also trips the sum counts as loss of
    // lock, and so does a window that does not end. A sum that creeps past 3
    // in small steps, or a cycle outside the phase window since the last
    // window end, counts as drift, which gives up at band 0, 15 or under
    // override. The flag waits for the window end because a stopped
    // reference flags its cycles at once, and it must still be taken as a
    // missing reference.
    assign loss  = enable && lock && (missing || (done && distant && (distant_before || tripped)));
    assign drift = enable && done && lock && !loss && (tripped || slipped);

    always_ff @(posedge tc or negedge reset_n) begin
        if (!reset_n) begin
            lock           <= 1'b0;
            good_run       <= '0;
            recent         <= '0;
            span_sum       <= '0;
            distant_before <= 1'b0;
            sum            <= '0;
            clean          <= '0;
            counted        <= 1'b0;
            slipped        <= 1'b0;
        end else if (!enable || loss || drift || missing) begin
            lock           <= 1'b0;
            good_run       <= '0;
            recent         <= '0;
            span_sum       <= '0;
            distant_before <= 1'b0;
            sum            <= '0;
            clean          <= '0;
            counted        <= 1'b0;
            slipped        <= 1'b0;
        end else begin
            // cycles outside the detector's window
            if (done)
                slipped <= outside && lock;
            else if (outside && lock)
                slipped <= 1'b1;

            if (outside)
                clean <= '0;
            else if (clean != RUN)
                clean <= clean + 10'd1;

            if (rising)
                lock <= 1'b1;

            if (done) begin
                if (!lock) begin
                    counted <= good && settled;
                    if (!good) begin
                        good_run <= '0;
                        recent   <= '0;
                        span_sum <= '0;
                    end else begin
                        recent   <= {recent[2*SPAN-3:0], clipped[1:0]};
                        span_sum <= span_next;
                        if (good_run != SPAN_LAST)
                            good_run <= good_run + 4'd1;
                    end
                end else begin
                    distant_before <= distant;
                    sum            <= total;
                end
            end
        end
    end

endmodule
