`timescale 1ps / 1ps

module ctrl_tb (
    output int failures,
    output bit finished
);

    localparam int REF_HALF = 2000;
    localparam int WINDOW = 64;

    // Stand-in oscillator: band b runs at scale * 2.9 GHz * 1.05^b at vpre
    // and reaches 6 % either side once the loop is closed. A closed loop whose
    // target lies in that range is taken as locked, with tc 100 ps after the
    // reference and its period longer by slip_ps.
    localparam real BAND_ZERO_HZ = 2.9e9;
    localparam real BAND_RATIO = 1.05;
    localparam real TUNING = 0.06;
    localparam int START_PS = 100000;
    localparam int LOCKED_PS = 100;
    localparam int RUN = 512;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        tc = 1'b0;
    logic        outside = 1'b0;
    logic        reg_we = 1'b0;
    logic [2:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;

    logic        en_bias, en_osc, en_cp;
    logic        preset, preset_b, hold;
    logic [14:0] seg;
    logic [2:0]  a;
    logic [1:0]  b;
    logic [3:0]  band;
    logic        lock, loss_of_lock, cal_fail;

    int  passed = 0;
    real scale = 1.0;
    bit  tc_stopped = 1'b0;
    bit  ref_stopped = 1'b0;
    bit  ring_ready = 1'b0;
    bit  aligned = 1'b0;
    int  slip_ps = 0;
    bit  forced = 1'b0;
    longint last_ref = 0;
    int  flag_late = 0;
    int  ratio;
    int  ratios [WINDOW];
    int  ratio_sum = 24 * WINDOW;
    int  ratio_index = 0;
    int  out_of_range = 0;
    int  seg_mismatch = 0;
    int  preset_mismatch = 0;
    longint ref_cycles = 0;

    ilona_ctrl dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .tc(tc),
        .outside(outside),
        .reg_we(reg_we),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .en_bias(en_bias),
        .en_osc(en_osc),
        .en_cp(en_cp),
        .preset(preset),
        .preset_b(preset_b),
        .hold(hold),
        .seg(seg),
        .a(a),
        .b(b),
        .band(band),
        .lock(lock),
        .loss_of_lock(loss_of_lock),
        .cal_fail(cal_fail)
    );

    assign ratio = 4 * int'(a) + int'(b);

    always #REF_HALF
        if (!ref_stopped)
            ref_clk = !ref_clk;

    always @(posedge ref_clk) begin
        ref_cycles <= ref_cycles + 1;
        last_ref = $time;
    end

    // ring start after its enable
    always @(en_osc) begin
        ring_ready = 1'b0;
        if (en_osc) begin
            #START_PS;
            if (en_osc)
                ring_ready = 1'b1;
        end
    end

    function automatic real band_hz(input logic [3:0] code);
        return scale * BAND_ZERO_HZ * (BAND_RATIO ** real'(code));
    endfunction

    function automatic real output_hz();
        real oscillator, target;
        oscillator = band_hz(band);
        if (preset)
            return oscillator;
        target = 250.0e6 * real'(ratio_sum) / real'(WINDOW);
        if (target > oscillator * (1.0 + TUNING))
            return oscillator * (1.0 + TUNING);
        if (target < oscillator * (1.0 - TUNING))
            return oscillator * (1.0 - TUNING);
        return target;
    endfunction

    function automatic bit in_reach();
        real oscillator, target;
        oscillator = band_hz(band);
        target = 250.0e6 * real'(ratio_sum) / real'(WINDOW);
        return target <= oscillator * (1.0 + TUNING) && target >= oscillator * (1.0 - TUNING);
    endfunction

    always begin
        if (tc_stopped || !ring_ready) begin
            aligned = 1'b0;
            #100;
        end else begin
            int period;
            if (!preset && in_reach()) begin
                if (!aligned) begin
                    @(posedge ref_clk);
                    #(LOCKED_PS);
                    aligned = 1'b1;
                end
                period = 2 * REF_HALF + slip_ps;
            end else begin
                aligned = 1'b0;
                period = int'(real'(ratio) / output_hz() * 1.0e12);
            end
            if (period < 200)
                period = 200;
            tc = 1'b1;
            #(period / 2);
            tc = 1'b0;
            #(period - period / 2);
        end
    end

    // Stand-in phase window: the detector compares each divided edge with the
    // reference edge before it, and a cycle is outside when the reference
    // leads by more than 4 VCO cycles or lags by more than 4 (B = 0) or 5. The
    // flag changes one prescaler cycle after the divided edge, and reads 0
    // under hold.
    always @(posedge tc) begin
        longint lead;
        real    vco_ps;
        bit     flag;
        lead = $time - last_ref;
        vco_ps = 2.0 * REF_HALF * real'(WINDOW) / real'(ratio_sum);
        if (lead <= REF_HALF)
            flag = real'(lead) > 4.0 * vco_ps;
        else
            flag = real'(2 * REF_HALF - lead) > (b != 2'd0 ? 5.0 : 4.0) * vco_ps;
        #(int'(4.0 * vco_ps));
        if (!forced)
            outside = flag && !hold;
    end

    // loss_of_lock falls with the edge that raises lock
    bit lock_before = 1'b0;
    always @(posedge tc) begin
        #1;
        if (lock && !lock_before && loss_of_lock)
            flag_late++;
        lock_before = lock;
    end

    // internal resets leave reset on their own clock's edge only
    longint ref_fall = 0;
    longint tc_rise = 0;
    int     off_edge = 0;
    always @(negedge ref_clk)
        ref_fall = $time;
    always @(posedge tc)
        tc_rise = $time;
    always @(posedge dut.ref_reset_n)
        if ($time != ref_fall)
            off_edge++;
    always @(posedge dut.beat_reset_n)
        if ($time != tc_rise)
            off_edge++;
    always @(posedge dut.tc_reset_n)
        if ($time != tc_rise)
            off_edge++;

    // monitors on every divided cycle
    logic [3:0] band_before = 4'd8;
    always @(posedge tc) begin
        #1;
        if (!dut.tc_reset_n)
            band_before = band;
        if (ratio < 16 || ratio > 29)
            out_of_range++;
        ratio_sum = ratio_sum - ratios[ratio_index] + ratio;
        ratios[ratio_index] = ratio;
        ratio_index = (ratio_index + 1) % WINDOW;
        for (int i = 0; i < 15; i++)
            if (seg[i] != (i >= int'(band_before)))
                seg_mismatch++;
        band_before = band;
    end

    always @(negedge ref_clk)
        if (ref_cycles > 4 && (preset != hold || preset == preset_b))
            preset_mismatch++;

    initial
        foreach (ratios[i])
            ratios[i] = 24;

    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failures++;
            $display("FAIL  %s", name);
            $display("      at %0t ps: lock %b loss_of_lock %b cal_fail %b band %0d preset %b N %0d",
                     $time, lock, loss_of_lock, cal_fail, band, preset, ratio);
        end
    endtask

    task automatic write(input logic [2:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(posedge ref_clk);
        #1 reg_we = 1'b0;
    endtask

    task automatic commit_word(input real word, input int depth, input bit spread,
                           input bit fixed, input int fixed_band);
        longint scaled;
        scaled = longint'(word * 16777216.0);
        write(3'd1, 16'(scaled >> 24));
        write(3'd2, 16'(scaled & 64'hffff));
        write(3'd3, 16'((scaled >> 16) & 64'hff));
        write(3'd4, 16'(depth));
        write(3'd6, 16'(fixed_band));
        write(3'd0, {12'h000, 1'b1, fixed, spread, 1'b1});
    endtask

    typedef enum {LOCK, CAL_FAIL} flag_t;

    function automatic logic flag(input flag_t which);
        return which == LOCK ? lock : cal_fail;
    endfunction

    // wait for a flag in reference cycles, false on time-out
    task automatic wait_for(input int limit, output bit met, input flag_t which, input logic level);
        met = 1'b0;
        for (int k = 0; k < limit && !met; k++) begin
            @(posedge ref_clk);
            #1;
            if (flag(which) === level)
                met = 1'b1;
        end
    endtask

    // the flag must first leave the level it waits for
    task automatic wait_change(input int limit, output bit met, input flag_t which, input logic level);
        wait_for(limit, met, which, !level);
        if (met)
            wait_for(limit, met, which, level);
    endtask

    function automatic real output_ghz();
        return 0.25 * real'(ratio_sum) / real'(WINDOW);
    endfunction

    task automatic hold_reset();
        rst_n = 1'b1;
        #1000;
        rst_n = 1'b0;
        #20000;
        rst_n = 1'b1;
    endtask

    // window ends since the loop closed, counted on the falling edge of tc
    task automatic wait_dones(input int count);
        int seen;
        seen = 0;
        while (seen < count) begin
            @(negedge tc);
            if (dut.done)
                seen++;
        end
    endtask

    initial begin
        bit     met;
        bit     closed_before;
        bit     beat_first;
        bit     beat_second;
        longint start;
        int     slips [2] = '{4, -4};
        failures = 0;
        finished = 1'b0;

        // reset with tc still
        tc_stopped = 1'b1;
        hold_reset();
        repeat (10) @(posedge ref_clk);
        check(!en_bias && !en_osc && !en_cp && preset && hold && !preset_b,
              "reset: enables low, preset and hold asserted");
        check(band == 4'd8 && seg == 15'h7f00 && ratio == 24 && !lock && !loss_of_lock && !cal_fail,
              "reset: band 8, N = 24, flags low");

        // enable with tc still
        write(3'd0, 16'h0001);
        @(posedge ref_clk);
        #1;
        check(en_bias && en_osc && en_cp, "enable raises the analog enables on the next cycle");
        repeat (1000) @(posedge ref_clk);
        check(preset && hold && band == 4'd8 && ratio == 24 && !lock && !dut.tc_reset_n,
              "without tc the divided domain stays in reset");

        // cold start at 5.0 GHz
        scale = 1.0;
        tc_stopped = 1'b0;
        write(3'd0, 16'h0000);
        repeat (4) @(posedge ref_clk);
        commit_word(20.0, 0, 1'b0, 1'b0, 0);
        start = ref_cycles;
        wait_for(4000, met, LOCK, 1'b1);
        check(met && band == 4'd11 && !cal_fail && !loss_of_lock,
              $sformatf("cold start at 20.0 locks at band %0d (11) in %.2f us", band,
                        real'(ref_cycles - start) * 0.004));
        check(output_ghz() > 4.999 && output_ghz() < 5.001,
              $sformatf("output at %.4f GHz", output_ghz()));

        // a word 10 % away while locked opens the loop and searches again
        commit_word(22.0, 0, 1'b0, 1'b0, 0);
        wait_for(1000, met, LOCK, 1'b0);
        check(met, "commit of 22.0 while locked at 20.0 drops lock");
        wait_for(5000, met, LOCK, 1'b1);
        check(met && band == 4'd13 && !cal_fail && !loss_of_lock,
              $sformatf("search again and relock at band %0d (13)", band));
        check(output_ghz() > 5.499 && output_ghz() < 5.501,
              $sformatf("output at %.4f GHz", output_ghz()));

        // a new word inside the band is searched again too
        commit_word(22.1, 0, 1'b0, 1'b0, 0);
        wait_for(1000, met, LOCK, 1'b0);
        check(met && !loss_of_lock, "commit of 22.1 opens the loop without loss_of_lock");
        wait_for(5000, met, LOCK, 1'b1);
        check(met && band == 4'd13 && !cal_fail, $sformatf("relock at 22.1 at band %0d (13)", band));

        // spread while locked
        commit_word(20.0, 5000, 1'b1, 1'b0, 0);
        wait_change(5000, met, LOCK, 1'b1);
        begin
            int low, high;
            longint total, cycles;
            low = 99;
            high = 0;
            total = 0;
            cycles = 0;
            for (int k = 0; k < 8000; k++) begin
                @(posedge tc);
                #1;
                low = ratio < low ? ratio : low;
                high = ratio > high ? ratio : high;
                total += longint'(ratio);
                cycles++;
            end
            check(met && lock && real'(total) / real'(cycles) > 19.949 && real'(total) / real'(cycles) < 19.951,
                  $sformatf("spread at 20.0, 5000 ppm: mean N %.4f (19.95), N %0d to %0d",
                            real'(total) / real'(cycles), low, high));
        end

        // tc stall while locked
        commit_word(20.0, 0, 1'b0, 1'b0, 0);
        wait_for(5000, met, LOCK, 1'b1);
        tc_stopped = 1'b1;
        start = ref_cycles;
        wait_for(400, met, LOCK, 1'b0);
        check(met && ref_cycles - start <= 2 * WINDOW + 4 && loss_of_lock,
              $sformatf("tc stall drops lock after %0d reference cycles", ref_cycles - start));
        repeat (4) @(posedge ref_clk);
        check(preset && hold && band == 4'd8 && ratio == 24 && loss_of_lock,
              "stall restores the start state");
        tc_stopped = 1'b0;
        wait_for(5000, met, LOCK, 1'b1);
        check(met && band == 4'd11 && !loss_of_lock && output_ghz() > 4.999 && output_ghz() < 5.001,
              $sformatf("relock after the stall at %.4f GHz", output_ghz()));

        // disable and enable without a commit
        write(3'd0, 16'h0000);
        repeat (4) @(posedge ref_clk);
        check(!en_osc && preset && !lock && !loss_of_lock, "disable opens the loop without loss of lock");
        write(3'd0, 16'h0001);
        begin
            int searched_at_reset;
            searched_at_reset = 0;
            met = 1'b0;
            for (int k = 0; k < 6000 && !met; k++) begin
                @(posedge tc);
                #1;
                if (band != 4'd8 && ratio == 24)
                    searched_at_reset++;
                met = lock;
            end
            check(met && searched_at_reset == 0 && band == 4'd11,
                  "after a restart the search waits for the committed word");
            check(output_ghz() > 4.999 && output_ghz() < 5.001,
                  $sformatf("restart relocks at %.4f GHz (5.0)", output_ghz()));
        end

        // a commit during the search restarts it with the new word
        commit_word(24.0, 0, 1'b0, 1'b0, 0);
        repeat (600) @(posedge ref_clk);
        check(!lock && preset, "commit of 24.0 during lock searches again");
        commit_word(21.0, 0, 1'b0, 1'b0, 0);
        wait_for(6000, met, LOCK, 1'b1);
        check(met && band == 4'd12 && output_ghz() > 5.249 && output_ghz() < 5.251,
              $sformatf("commit during the search ends at band %0d (12), %.4f GHz", band, output_ghz()));

        // target 1 % above the reach of band 15
        commit_word(band_hz(4'd15) * (1.0 + TUNING) * 1.01 / 250.0e6, 0, 1'b0, 1'b0, 0);
        wait_for(8000, met, CAL_FAIL, 1'b1);
        repeat (4) @(posedge ref_clk);
        // lock is judged to 1 count in 512, so it never rises 1 % off and
        // there is no lock to lose
        check(met && band == 4'd15 && !lock && preset && !loss_of_lock,
              "target 1 % above band 15 ends in cal_fail without lock, preset held");

        // a new word clears cal_fail
        commit_word(24.0, 0, 1'b0, 1'b0, 0);
        wait_for(6000, met, LOCK, 1'b1);
        check(met && !cal_fail && band == 4'd15, $sformatf("commit after cal_fail relocks at band %0d", band));

        // target 5 % above: no lock within 16 windows of closing
        commit_word(25.9, 0, 1'b0, 1'b0, 0);
        scale = 0.97;
        wait_for(8000, met, CAL_FAIL, 1'b1);
        repeat (4) @(posedge ref_clk);
        check(met && band == 4'd15 && !lock && preset, "target out of reach above band 15 ends in cal_fail");

        // too fast at band 0
        scale = 1.9;
        commit_word(19.0, 0, 1'b0, 1'b0, 0);
        wait_change(8000, met, CAL_FAIL, 1'b1);
        repeat (4) @(posedge ref_clk);
        check(met && band == 4'd0 && !lock && preset, "target below band 0 ends in cal_fail");

        // band override
        scale = 1.0;
        commit_word(20.0, 0, 1'b0, 1'b1, 12);
        begin
            bit other;
            other = 1'b0;
            met = 1'b0;
            for (int k = 0; k < 3000 && !met; k++) begin
                @(posedge ref_clk);
                #1;
                if (!preset && band != 4'd12)
                    other = 1'b1;
                met = lock;
            end
            check(met && band == 4'd12 && !other, "band override 12 locks without a search");
        end
        commit_word(20.0, 0, 1'b0, 1'b1, 5);
        wait_for(8000, met, CAL_FAIL, 1'b1);
        repeat (4) @(posedge ref_clk);
        check(met && band == 4'd5 && !lock && preset, "band override out of reach ends in cal_fail");


        // Lock rule: 512 clean tc cycles beside the count rule. At 21.0 a tc
        // period 4 ps long (0.1 %) meets the count rule, and the stand-in
        // window, which judges every slip across its whole width, gives clean
        // runs of at most 428 cycles.
        forced = 1'b0;
        scale = 1.0;
        foreach (slips[i]) begin
            int timeouts;
            bit rose;
            slip_ps = slips[i];
            commit_word(i % 2 ? 21.0 : 21.0 + 1.0 / 64.0, 0, 1'b0, 1'b0, 0);
            wait_for(6000, met, LOCK, 1'b0);
            @(posedge dut.closed);
            timeouts = 0;
            rose = 1'b0;
            for (int k = 0; k < 50 * WINDOW; k++) begin
                @(posedge ref_clk);
                #1;
                rose = rose || lock;
                if (!dut.closed && closed_before)
                    timeouts++;
                closed_before = dut.closed;
            end
            check(!rose && !cal_fail && timeouts >= 2,
                  $sformatf("0.1 %% %s (%0d ps a cycle): no lock over 50 windows, %0d searches again",
                            slips[i] > 0 ? "slow" : "fast", slips[i], timeouts));
        end

        // the same 0.1 % with the window's flag held low locks on the count alone
        slip_ps = 4;
        forced = 1'b1;
        outside = 1'b0;
        commit_word(21.0, 0, 1'b0, 1'b0, 0);
        wait_for(6000, met, LOCK, 1'b1);
        check(met, "0.1 % slow with outside held low locks on the count rule alone");

        // a drift of 0.025 % gives clean runs of 1714 cycles and locks
        slip_ps = 1;
        forced = 1'b0;
        commit_word(21.0 + 1.0 / 64.0, 0, 1'b0, 1'b0, 0);
        wait_change(6000, met, LOCK, 1'b1);
        check(met, "0.025 % slow locks through the window");

        // the same slip drops that lock at the first window end after its
        // pass, 1714 cycles from its start and 512 or more of them before
        // lock rose
        begin
            int cycles;
            cycles = 0;
            while (lock && cycles < 2000) begin
                @(posedge ref_clk);
                #1;
                cycles++;
            end
            check(!lock && loss_of_lock && !cal_fail && !dut.closed && cycles <= 1714 - RUN + WINDOW + 4,
                  $sformatf("0.025 %% slow: lock falls %0d cycles after rising (at most %0d), loss_of_lock, search",
                            cycles, 1714 - RUN + WINDOW + 4));
        end
        slip_ps = 0;

        // One flagged cycle while locked drops lock on the next window end,
        // and at an override band it raises cal_fail beside loss_of_lock.
        forced = 1'b1;
        outside = 1'b0;
        commit_word(20.0, 0, 1'b0, 1'b1, 11);
        wait_change(6000, met, LOCK, 1'b1);
        repeat (100) @(negedge tc);
        outside = 1'b1;
        @(negedge tc);
        outside = 1'b0;
        begin
            int edges;
            bit on_end;
            edges = 0;
            on_end = 1'b0;
            while (lock && edges < 200) begin
                on_end = dut.done;
                @(posedge tc);
                #1;
                edges++;
            end
            check(met && on_end && edges <= WINDOW + 1 && loss_of_lock && cal_fail,
                  $sformatf("one flagged cycle at an override band: lock falls %0d edges later (at most %0d) on a window end %b, loss %b, cal_fail %b",
                            edges, WINDOW + 1, on_end, loss_of_lock, cal_fail));
        end

        // The run counts exactly 512 samples: the flag held high from the
        // close, released, pulsed once after 300 clean samples and released
        // again. Lock must rise on the edge after the 512th clean sample.
        forced = 1'b1;
        outside = 1'b1;
        commit_word(20.0, 0, 1'b0, 1'b1, 11);
        @(posedge dut.closed);
        wait_dones(2);
        outside = 1'b0;
        repeat (300) @(negedge tc);
        outside = 1'b1;
        @(negedge tc);
        outside = 1'b0;
        begin
            int edges;
            edges = 0;
            while (!lock && edges < 2000) begin
                @(posedge tc);
                #1;
                edges++;
            end
            check(edges == RUN + 1, $sformatf("lock on edge %0d after the last outside sample (%0d)", edges,
                                              RUN + 1));
        end

        // Precedence over the timeout. The flag is released so that lock would
        // rise on the edge offset from the 16th window end after the close,
        // where the sequencer times out. Lock on that edge or the next one must
        // win: no cal_fail, no search and no lock pulse. Two edges later the
        // timeout has opened the loop and lock never rises.
        for (int offset = -1; offset <= 2; offset++) begin
            for (int fixed = 1; fixed >= 0; fixed--) begin
                int  window_ends;
                int  edges;
                int  lock_edge;
                int  timeout_edge;
                string what;
                bit  opened;
                bit  failed;
                bit  held;
                forced = 1'b1;
                outside = 1'b1;
                hold_reset();
                write(3'd0, 16'h0000);
                repeat (4) @(posedge ref_clk);
                if (fixed)
                    commit_word(20.0, 0, 1'b0, 1'b1, 11);
                else
                    commit_word(21.0, 0, 1'b0, 1'b0, 0);
                @(posedge dut.closed);
                wait_dones(7);
                window_ends = 7;
                edges = 0;
                // the release is on a falling edge whose window end the loop below counts
                while (edges < WINDOW + offset) begin
                    @(negedge tc);
                    edges++;
                    if (dut.done && edges < WINDOW + offset)
                        window_ends++;
                end
                outside = 1'b0;

                // the 16th window end after the close, 8 windows after the 8th
                lock_edge = -1;
                timeout_edge = -1;
                opened = 1'b0;
                failed = 1'b0;
                held = 1'b1;
                for (int k = 1; k <= 12 * WINDOW; k++) begin
                    bit ending;
                    ending = dut.done;
                    @(posedge tc);
                    #1;
                    if (ending)
                        window_ends++;
                    if (ending && window_ends == 16)
                        timeout_edge = k;
                    if (lock && lock_edge < 0)
                        lock_edge = k;
                    held = held && (lock || lock_edge < 0);
                    opened = opened || !dut.closed;
                    failed = failed || cal_fail;
                    @(negedge tc);
                end
                what = fixed ? " over cal_fail" : " over a search";
                if (offset <= 1)
                    check(lock_edge == RUN + 1 && lock_edge - timeout_edge == offset && held && !opened && !failed,
                          $sformatf("lock %0d edges from the timeout's window end wins%s (lock %0d edges after it)",
                                    offset, what, lock_edge - timeout_edge));
                what = fixed ? ", cal_fail" : ", search again";
                if (offset > 1)
                    check(timeout_edge > 0 && lock_edge < 0 && opened && failed == fixed,
                          $sformatf("lock %0d edges after the timeout's window end is too late%s, no lock pulse",
                                    offset, what));
            end
        end
        forced = 1'b0;

        // reference stopped for 10 us while locked
        hold_reset();
        write(3'd0, 16'h0000);
        repeat (4) @(posedge ref_clk);
        commit_word(21.0, 0, 1'b0, 1'b0, 0);
        wait_for(6000, met, LOCK, 1'b1);
        repeat (100) @(posedge ref_clk);
        @(negedge ref_clk);
        ref_stopped = 1'b1;
        begin
            int edges;
            bit held;
            edges = 0;
            while (!loss_of_lock && edges < 200) begin
                @(posedge tc);
                #1;
                edges++;
            end
            check(loss_of_lock && !lock && edges <= 75,
                  $sformatf("reference stop: loss_of_lock %0d tc cycles after the last reference edge (75)",
                            edges));
            held = 1'b1;
            repeat (2400) begin
                @(posedge tc);
                #1;
                held = held && loss_of_lock && !lock;
            end
            ref_stopped = 1'b0;
            check(held, "loss_of_lock held and lock low while the reference is missing");
            wait_for(6000, met, LOCK, 1'b1);
            check(met && !loss_of_lock, "relock after the reference returns clears loss_of_lock");
        end

        // disable while a tc stall holds loss_of_lock
        tc_stopped = 1'b1;
        wait_for(400, met, LOCK, 1'b0);
        repeat (8) @(posedge ref_clk);
        begin
            longint edge_before;
            check(loss_of_lock, "tc stall raises loss_of_lock");
            edge_before = tc_rise;
            write(3'd0, 16'h0000);
            repeat (4) @(posedge ref_clk);
            #1;
            check(!loss_of_lock && tc_rise == edge_before && preset && !en_osc,
                  "disable clears loss_of_lock with tc stopped");
        end
        tc_stopped = 1'b0;

        // Reset synchronisers. rst_n asserts every domain at once, between
        // edges, and leaves the reference domain on the next falling edge and
        // the heartbeat on the second tc edge.
        commit_word(20.0, 0, 1'b0, 1'b0, 0);
        wait_for(6000, met, LOCK, 1'b1);
        @(negedge ref_clk);
        #700;
        rst_n = 1'b0;
        #1;
        check(!en_bias && !en_osc && preset && hold && !lock && !loss_of_lock && !cal_fail && band == 4'd8
              && ratio == 24 && !dut.beat_reset_n,
              "rst_n asserts both domains without a clock edge");
        repeat (4) @(posedge ref_clk);
        #100;
        rst_n = 1'b1;
        fork
            begin
                @(posedge tc);
                #1;
                beat_first = dut.beat_reset_n || dut.start.heartbeat != 4'd0;
                @(posedge tc);
                #1;
                beat_second = dut.beat_reset_n;
            end
        join_none
        #1;
        check(!dut.ref_reset_n, "rst_n released after a rising edge holds the reference domain");
        write(3'd0, 16'h0001);
        check(dut.ref_reset_n, "the reference domain leaves reset on the next falling edge");
        @(posedge ref_clk);
        #1;
        @(posedge ref_clk);
        #1;
        check(en_bias, "a write on the first rising edge after the release is taken");
        @(posedge ring_ready);
        repeat (4) @(posedge ref_clk);
        check(!beat_first && beat_second, "the heartbeat leaves reset on the second tc edge");

        // released just after a falling edge, a write on the next rising edge is lost
        @(posedge ref_clk);
        #700;
        rst_n = 1'b0;
        @(negedge ref_clk);
        #100;
        rst_n = 1'b1;
        reg_we = 1'b1;
        reg_addr = 3'd0;
        reg_wdata = 16'h0001;
        @(posedge ref_clk);
        #1 reg_we = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1;
        check(!en_bias && dut.ref_reset_n, "a write on the rising edge before the falling edge that releases is lost");
        write(3'd0, 16'h0001);
        repeat (2) @(posedge ref_clk);
        #1;
        check(en_bias, "the next write is taken");
        commit_word(20.0, 0, 1'b0, 1'b0, 0);
        wait_for(6000, met, LOCK, 1'b1);
        check(met && output_ghz() > 4.999 && output_ghz() < 5.001, "relock at 20.0 after the resets");

        // monitors
        check(out_of_range == 0, $sformatf("16 <= N <= 29 on every divided cycle (%0d outside)", out_of_range));
        check(seg_mismatch == 0, "seg is the thermometer code of band");
        check(preset_mismatch == 0, "hold follows preset and preset_b its inverse");
        check(flag_late == 0, $sformatf("loss_of_lock low on every edge that raises lock (%0d late)", flag_late));
        check(off_edge == 0, $sformatf("internal resets leave reset on their clock's edge (%0d off)", off_edge));

        $display("%0d passed, %0d failed", passed, failures);
        finished = 1'b1;
    end

endmodule
