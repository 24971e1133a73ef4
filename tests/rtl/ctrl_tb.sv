`timescale 1ps / 1ps

module ctrl_tb (
    output int failures,
    output bit finished
);

    localparam int REF_HALF = 2000;
    localparam int WINDOW = 64;

    // Stand-in oscillator: band b runs at scale * 2.9 GHz * 1.05^b at vpre
    // and reaches 6 % either side once the loop is closed. A closed loop whose
    // target lies in that range is taken as locked, with tc at the reference.
    localparam real BAND_ZERO_HZ = 2.9e9;
    localparam real BAND_RATIO = 1.05;
    localparam real TUNING = 0.06;
    localparam int START_PS = 100000;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        tc = 1'b0;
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
    bit  ring_ready = 1'b0;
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
        .outside(1'b0),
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

    always #REF_HALF ref_clk = !ref_clk;

    always @(posedge ref_clk)
        ref_cycles <= ref_cycles + 1;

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
            #100;
        end else begin
            int period;
            if (!preset && in_reach())
                period = 2 * REF_HALF;
            else
                period = int'(real'(ratio) / output_hz() * 1.0e12);
            if (period < 200)
                period = 200;
            tc = 1'b1;
            #(period / 2);
            tc = 1'b0;
            #(period - period / 2);
        end
    end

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

    initial begin
        bit     met;
        longint start;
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

        // monitors
        check(out_of_range == 0, $sformatf("16 <= N <= 29 on every divided cycle (%0d outside)", out_of_range));
        check(seg_mismatch == 0, "seg is the thermometer code of band");
        check(preset_mismatch == 0, "hold follows preset and preset_b its inverse");

        $display("%0d passed, %0d failed", passed, failures);
        finished = 1'b1;
    end

endmodule
