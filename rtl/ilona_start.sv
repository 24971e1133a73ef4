module ilona_start (
    input  logic ref_clk,
    input  logic ref_reset_n,
    input  logic enable,
    input  logic tc,
    input  logic beat_reset_n,
    input  logic closed,
    input  logic losing,
    input  logic lock_rising,
    output logic en_bias,
    output logic en_osc,
    output logic en_cp,
    output logic preset,
    output logic preset_b,
    output logic hold,
    output logic run,
    output logic loss_of_lock,
    output logic tc_reset_n
);

    // two windows of the reference
    localparam logic [6:0] QUIET_LAST = 7'd127;

    // Heartbeat on tc, reset only from rst_n so that it runs while the divided
    // domain is held. Its top bit changes every 8 tc cycles, slow enough for
    // the reference to sample at the shortest tc period of 1.5 ns.
    logic [3:0] heartbeat;

    always_ff @(posedge tc or negedge beat_reset_n) begin
        if (!beat_reset_n)
            heartbeat <= '0;
        else
            heartbeat <= heartbeat + 4'd1;
    end

    // reference side
    logic [2:0] beat_sync;
    logic [1:0] closed_sync;
    logic       beat;
    logic [1:0] beats;
    logic [6:0] quiet;
    logic       release_n;
    logic       armed;
    logic       stall;

    assign beat = beat_sync[1] ^ beat_sync[2];

    always_ff @(posedge ref_clk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            beat_sync   <= '0;
            closed_sync <= '0;
            beats       <= '0;
            quiet       <= '0;
            run         <= 1'b0;
            release_n   <= 1'b0;
            armed       <= 1'b0;
            stall       <= 1'b0;
            en_bias     <= 1'b0;
            en_osc      <= 1'b0;
            en_cp       <= 1'b0;
            preset      <= 1'b1;
            preset_b    <= 1'b0;
            hold        <= 1'b1;
        end else begin
            beat_sync   <= {beat_sync[1:0], heartbeat[3]};
            closed_sync <= {closed_sync[0], closed};

            en_bias <= enable;
            en_osc  <= enable;
            en_cp   <= enable;

            // the flag's clear follows a cycle after a stall's set has fallen
            armed <= en_bias;

            // Two heartbeat changes are asked for, because one may be a
            // change already in the synchroniser when enable rises.
            if (!enable) begin
                run       <= 1'b0;
                release_n <= 1'b0;
                beats     <= '0;
                quiet     <= '0;
                stall     <= 1'b0;
            end else if (!run) begin
                quiet <= '0;
                if (beat) begin
                    beats <= beats + 2'd1;
                    if (beats == 2'd1) begin
                        run       <= 1'b1;
                        release_n <= 1'b1;
                        stall     <= 1'b0;
                    end
                end
            end else begin
                if (beat)
                    quiet <= '0;
                else
                    quiet <= quiet + 7'd1;

                if (!beat && quiet == QUIET_LAST) begin
                    run       <= 1'b0;
                    release_n <= 1'b0;
                    beats     <= '0;
                    stall     <= 1'b1;
                end
            end

            preset   <= !(run && closed_sync[1]);
            hold     <= !(run && closed_sync[1]);
            preset_b <= run && closed_sync[1];
        end
    end

    // divided-domain reset, asserted at once and released on tc
    logic [1:0] release_sync;

    always_ff @(posedge tc or negedge release_n) begin
        if (!release_n)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign tc_reset_n = release_sync[1];

    // loss of lock
    // One flop on tc, so that it falls on the edge where lock rises. A tc stall
    // sets it from the reference side, since tc may not move again, and the
    // flop then holds it through the divided domain's reset and search. Set
    // and clear come straight from reference flops and never overlap. The set
    // is released only with the release of the divided domain after a stall,
    // and the clear only with enable, while that domain is still held. D then
    // equals the forced value, so a release that misses recovery against tc
    // can't move the output.
    ilona_flag flag (
        .tc(tc),
        .set(stall),
        .clear_n(armed),
        .d((loss_of_lock || losing) && !lock_rising),
        .q(loss_of_lock)
    );

endmodule
