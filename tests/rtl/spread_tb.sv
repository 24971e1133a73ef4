`timescale 1ps / 1ps

module spread_tb (
    output int failures,
    output bit finished
);

    localparam int REF_HALF = 2000;
    localparam int TC_HALF = 2050;
    localparam longint MODULUS = 64'd1 << 24;
    localparam int WINDOW = 1000;

    // a word sampled by the modulator reaches N four tc edges after it leaves
    // the spread register
    localparam int LATENCY = 4;

    logic        ref_clk = 1'b0;
    logic        tc = 1'b0;
    logic        rst_n = 1'b0;
    logic        tc_reset_n = 1'b0;
    logic        reg_we = 1'b0;
    logic [2:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        run = 1'b0;

    logic              enable;
    logic [4:0]        nint;
    logic [23:0]       frac;
    logic [21:0]       step;
    logic [12:0]       rate;
    logic [3:0]        band;
    logic              band_override;
    logic              spread_enable;
    logic              update;
    logic              mode_change;
    logic [4:0]        ratio_nint;
    logic [23:0]       ratio_frac;
    logic              frac_enable;
    logic signed [3:0] y;
    logic [2:0]        a;
    logic [1:0]        b;

    int passed = 0;

    always #REF_HALF ref_clk = !ref_clk;
    always #TC_HALF tc = !tc;

    ilona_regs regs (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .reg_we(reg_we),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .run(1'b1),
        .enable(enable),
        .tc(tc),
        .tc_reset_n(tc_reset_n),
        .nint(nint),
        .frac(frac),
        .step(step),
        .rate(rate),
        .band(band),
        .band_override(band_override),
        .spread(spread_enable),
        .update(update),
        .mode_change(mode_change)
    );

    ilona_spread spread (
        .tc(tc),
        .reset_n(tc_reset_n),
        .run(run),
        .enable(spread_enable),
        .nint(nint),
        .frac(frac),
        .slope(step),
        .rate(rate),
        .ratio_nint(ratio_nint),
        .ratio_frac(ratio_frac),
        .frac_enable(frac_enable)
    );

    ilona_mash3 mash (
        .tc(tc),
        .reset_n(tc_reset_n),
        .frac_enable(frac_enable),
        .frac(ratio_frac),
        .y(y)
    );

    ilona_divword divword (
        .tc(tc),
        .reset_n(tc_reset_n),
        .nint(ratio_nint),
        .y(y),
        .a(a),
        .b(b)
    );

    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failures++;
            $display("FAIL  %s", name);
        end
    endtask

    task automatic write(input logic [2:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    // One word from reset: the triangle of the spread register against the
    // ideal one, the range of N, the modulator identity on the whole word
    // (which fails if the integer part and the fraction of one word reach
    // the divider in different cycles), and the mean N of every window.
    task automatic run_case(input int whole, input int fraction, input int depth, input int half,
                            input bit floored, input string label);
        longint word_top;
        longint expected_step;
        longint peak;
        int     periods;
        int     cycles;
        int     low_n, high_n;
        longint low_word, high_word;
        longint sum1, sum2, sum3;
        bit     shaped, in_range, started, crossed;
        longint words [$];
        int     ratios [$];
        bit     enables [$];
        int     first;
        bit     enabled_before;
        real    worst_window;

        word_top = longint'(whole) * MODULUS + longint'(fraction);
        expected_step = (word_top * longint'(depth) * 64) / (longint'(half) * 15625);
        peak = word_top * longint'(depth) / 1000000;

        rst_n = 1'b0;
        tc_reset_n = 1'b0;
        run = 1'b0;
        #10000;
        rst_n = 1'b1;
        @(negedge tc);
        tc_reset_n = 1'b1;

        write(3'd1, 16'(whole));
        write(3'd2, 16'(fraction & 16'hffff));
        write(3'd3, 16'(fraction >> 16));
        write(3'd4, 16'(depth));
        write(3'd5, 16'(half));
        write(3'd0, 16'b1011);
        @(posedge update);
        @(negedge tc);
        enabled_before = frac_enable;
        check(longint'(step) == expected_step,
              $sformatf("%s step %0d is word * depth / rate (%0d)", label, step, expected_step));

        periods = 2;
        cycles = periods * 2 * half + 164;
        low_n = 99;
        high_n = 0;
        low_word = word_top;
        high_word = 0;
        in_range = 1'b1;
        crossed = 1'b0;
        for (int n = 0; n < cycles; n++) begin
            @(negedge tc);
            if (n == 100)
                run = 1'b1;
            if (4 * int'(a) + int'(b) < 16 || 4 * int'(a) + int'(b) > 29)
                in_range = 1'b0;
            if (4 * int'(a) + int'(b) < low_n)
                low_n = 4 * int'(a) + int'(b);
            if (4 * int'(a) + int'(b) > high_n)
                high_n = 4 * int'(a) + int'(b);
            // the word register holds the old word for two cycles after update
            if (n >= 2 && longint'(spread.word) < low_word)
                low_word = longint'(spread.word);
            if (n >= 2 && longint'(spread.word) > high_word)
                high_word = longint'(spread.word);
            if (spread.word[28:24] != 5'(whole))
                crossed = 1'b1;
            words.push_back(frac_enable ? longint'({spread.word[28:1], 1'b1}) : longint'(spread.word));
            enables.push_back(frac_enable);
            ratios.push_back(4 * int'(a) + int'(b));
        end

        $display("      %s: N %0d to %0d, word %.6f to %.6f", label, low_n, high_n,
                 real'(low_word) / real'(MODULUS), real'(high_word) / real'(MODULUS));
        check(in_range, $sformatf("%s 16 <= N <= 29 on every cycle", label));
        check(high_word == word_top, $sformatf("%s triangle top at the word", label));

        if (floored) begin
            check(low_word == 64'd19 * MODULUS, $sformatf("%s word held at 19", label));
        end else begin
            // truncation of the step and of the offset each cost under 1e-7
            check(low_word - (word_top - peak) <= 4 && low_word - (word_top - peak) >= -4,
                  $sformatf("%s triangle bottom at word * (1 - depth), %0d LSB off", label,
                            low_word - (word_top - peak)));
        end

        // The modulator starts from zero when its enable rises, so the
        // identity y*M - x = -(1 - z^-1)^3 acc3 holds from there on.
        first = enables[0] && !enabled_before ? 0 : -1;
        for (int n = 1; n < words.size() && first < 0; n++)
            if (enables[n] && !enables[n - 1])
                first = n;
        started = first >= 0;
        check(started, $sformatf("%s modulator starts", label));

        shaped = 1'b1;
        sum1 = 0;
        sum2 = 0;
        sum3 = 0;
        if (started) begin
            for (int n = first; n + LATENCY < words.size(); n++) begin
                sum1 += longint'(ratios[n + LATENCY]) * MODULUS - words[n];
                sum2 += sum1;
                sum3 += sum2;
                if (sum3 > 0 || sum3 <= -MODULUS)
                    shaped = 1'b0;
            end
        end
        check(shaped, $sformatf("%s integer and fraction of each word reach N together", label));
        if (!floored && (word_top - peak) / MODULUS != longint'(whole))
            check(crossed, $sformatf("%s triangle crosses an integer", label));

        // mean N of every window against the ideal triangle, which starts
        // where the spread register first leaves the top
        if (!floored && started) begin
            int  origin;
            bit  aligned;
            origin = -1;
            for (int n = 0; n < words.size() && origin < 0; n++)
                if ((words[n] | 1) != (word_top | 1))
                    origin = n - 1;
            aligned = origin >= 0;
            worst_window = 0.0;
            for (int start = first; start + WINDOW + LATENCY < words.size(); start += WINDOW) begin
                real ideal, actual, error;
                ideal = 0.0;
                actual = 0.0;
                for (int n = start; n < start + WINDOW; n++) begin
                    int  t;
                    real shape;
                    t = (n - origin) % (2 * half);
                    shape = t <= half ? real'(t) / real'(half) : 2.0 - real'(t) / real'(half);
                    ideal += real'(word_top) / real'(MODULUS) * (1.0 - real'(depth) * 1.0e-6 * shape);
                    actual += real'(ratios[n + LATENCY]);
                end
                error = (actual - ideal) / (real'(peak) / real'(MODULUS) * real'(WINDOW));
                if (error < 0.0)
                    error = -error;
                if (error > worst_window)
                    worst_window = error;
            end
            $display("      %s: worst window mean off the triangle by %.2f %% of the depth", label,
                     100.0 * worst_window);
            // a window of the third-order modulator is within 4 counts
            check(aligned && worst_window <= 4.0 * real'(MODULUS) / real'(peak) / real'(WINDOW) + 0.005,
                  $sformatf("%s mean N of every window on the triangle", label));
        end
    endtask

    task automatic reset_word(input int whole, input int fraction, input int depth, input int half,
                              input bit spreading);
        rst_n = 1'b0;
        tc_reset_n = 1'b0;
        run = 1'b0;
        #10000;
        rst_n = 1'b1;
        @(negedge tc);
        tc_reset_n = 1'b1;

        write(3'd1, 16'(whole));
        write(3'd2, 16'(fraction & 16'hffff));
        write(3'd3, 16'(fraction >> 16));
        write(3'd4, 16'(depth));
        write(3'd5, 16'(half));
        write(3'd0, {12'h000, 2'b10, spreading, 1'b1});
        @(posedge update);
        repeat (4) @(negedge tc);
    endtask

    task automatic commit_settings(input int depth, input int half, input bit spreading);
        write(3'd4, 16'(depth));
        write(3'd5, 16'(half));
        write(3'd0, {12'h000, 2'b10, spreading, 1'b1});
    endtask

    // Spread settings committed while spreading at 20.0 with 5000 ppm and a
    // half-period of 4000: 1000 ppm committed at the bottom turn, 5000 ppm
    // with a half-period of 3788 committed on the way down of the next period,
    // then a stop on the way down of the one after. No word may step, each
    // setting must wait for the next top, and the stop must end at the top
    // with the word at 20 and the modulator drained.
    task automatic settings_case(input bit stop_by_depth, input string label);
        localparam int HALF = 4000;
        localparam int HALF_NEXT = 3788;
        localparam int CYCLES = 4 * HALF + 2 * HALF_NEXT + 3000;
        longint word_top, jump, worst_jump, limit, bottom, expected;
        longint words [$];
        int     ratios [$];
        int     updates [$];
        int     tops [$];
        bit     enables [$];
        int     origin, first, at_stop;
        longint phase;
        bit     drained;

        word_top = 64'd20 * MODULUS;
        reset_word(20, 0, 5000, HALF, 1'b1);
        run = 1'b1;

        // the commit's writes and transfer take about 40 tc cycles
        fork
            begin
                repeat (HALF - 40) @(negedge tc);
                commit_settings(1000, HALF, 1'b1);
                repeat (2 * HALF + HALF / 2 - HALF) @(negedge tc);
                commit_settings(5000, HALF_NEXT, 1'b1);
                repeat (2 * HALF + HALF_NEXT / 2 - HALF / 2 - 10) @(negedge tc);
                if (stop_by_depth)
                    commit_settings(0, HALF_NEXT, 1'b1);
                else
                    commit_settings(5000, HALF_NEXT, 1'b0);
            end
            for (int n = 0; n < CYCLES; n++) begin
                @(negedge tc);
                words.push_back(frac_enable ? longint'({spread.word[28:1], 1'b1}) : longint'(spread.word));
                enables.push_back(frac_enable);
                ratios.push_back(4 * int'(a) + int'(b));
                if (update)
                    updates.push_back(n);
            end
        join

        // the steepest slope, 5000 ppm of 20.0 over 3788 cycles, moves the cut by up
        // to 443 LSB a cycle, and the modulator's forced LSB adds one
        limit = (64'd20 * MODULUS * 5000 * 64 / (longint'(HALF_NEXT) * 15625)) / 4096 + 2;
        worst_jump = 0;
        origin = -1;
        first = -1;
        for (int n = 1; n < words.size(); n++) begin
            jump = words[n] - words[n - 1];
            jump = jump < 0 ? -jump : jump;
            if (jump > worst_jump)
                worst_jump = jump;
            if ((words[n] | 1) == (word_top | 1) && (words[n - 1] | 1) != (word_top | 1))
                tops.push_back(n);
            if (origin < 0 && (words[n] | 1) != (word_top | 1))
                origin = n - 1;
            if (first < 0 && enables[n] && !enables[n - 1])
                first = n;
        end
        check(worst_jump <= limit, $sformatf("%s no commit steps the word (largest change %0d LSB, limit %0d)",
                                             label, worst_jump, limit));
        check(updates.size() == 3, $sformatf("%s three commits arrive (%0d)", label, updates.size()));

        // tops against the start: one period of 2 x 4000 at 5000 ppm, one of
        // 2 x 4000 at 1000 ppm, one of 2 x 3788, then the stop
        if (updates.size() == 3 && tops.size() == 3 && origin >= 0) begin
            check(tops[0] - origin == 2 * HALF && updates[0] - origin - HALF >= -16
                  && updates[0] - origin - HALF <= 16,
                  $sformatf("%s 1000 ppm committed %0d cycles from the bottom turn waits for the top", label,
                            updates[0] - origin - HALF));
            bottom = word_top;
            for (int n = tops[0]; n < tops[1]; n++)
                bottom = words[n] < bottom ? words[n] : bottom;
            expected = word_top - word_top * 1000 / 1000000;
            check(bottom - expected <= 4 && bottom - expected >= -4,
                  $sformatf("%s 1000 ppm from that top on, bottom %0d LSB off", label, bottom - expected));
            check(tops[1] - tops[0] == 2 * HALF && updates[1] > tops[0] && updates[1] < tops[0] + HALF,
                  $sformatf("%s a half-period of 3788 committed on the way down waits for the top (%0d)",
                            label, tops[1] - tops[0]));
            check(tops[2] - tops[1] == 2 * HALF_NEXT && updates[2] > tops[1] && updates[2] < tops[1] + HALF_NEXT,
                  $sformatf("%s 3788 from that top on (%0d), the stop committed on the way down", label,
                            tops[2] - tops[1]));
        end else begin
            check(1'b0, $sformatf("%s three tops, found %0d", label, tops.size()));
        end

        // the stop ends at the first top after its commit
        at_stop = -1;
        if (updates.size() == 3)
            foreach (tops[k])
                if (at_stop < 0 && tops[k] > updates[2])
                    at_stop = tops[k];
        drained = at_stop > 0 && enables[at_stop - 1];
        if (drained)
            for (int n = at_stop; n < words.size(); n++)
                if (words[n] != word_top || enables[n] || (n >= at_stop + LATENCY + 3 && ratios[n] != 20))
                    drained = 1'b0;
        check(drained, $sformatf("%s the stop ends at the top, %0d cycles after its commit, in integer mode at 20",
                                 label, at_stop - (updates.size() == 3 ? updates[2] : 0)));

        // phase left by the stop: the sum of N less the words asked, from the
        // cycle the modulator starts
        phase = 0;
        for (int n = first; n >= 0 && n + LATENCY < words.size(); n++)
            phase += longint'(ratios[n + LATENCY]) * MODULUS - words[n];
        check(first >= 0 && 2 * (phase < 0 ? -phase : phase) < MODULUS,
              $sformatf("%s phase after the stop %.3f VCO cycles (limit 0.5)", label,
                        real'(phase) / real'(MODULUS)));
        run = 1'b0;
    endtask

    // Both halves of a new word reach the modulator in the same cycle: after a
    // commit of a new NINT and FRAC every word is the old or the new one.
    task automatic halves_case();
        longint old_word, new_word, held;
        int     mixed, changes;
        reset_word(20, 24'h123456, 0, 4000, 1'b0);
        old_word = {5'd20, 24'h123456};
        new_word = {5'd21, 24'habcdef};
        mixed = 0;
        changes = 0;
        held = longint'(spread.word);
        fork
            begin
                write(3'd1, 16'd21);
                write(3'd2, 16'hcdef);
                write(3'd3, 16'h00ab);
                write(3'd0, 16'b1001);
            end
            for (int n = 0; n < 200; n++) begin
                @(negedge tc);
                if (longint'(spread.word) != old_word && longint'(spread.word) != new_word)
                    mixed++;
                if (longint'(spread.word) != held)
                    changes++;
                held = longint'(spread.word);
            end
        join
        check(mixed == 0 && changes == 1 && held == new_word,
              $sformatf("NINT and FRAC change in one cycle (%0d mixed words, %0d changes)", mixed, changes));
    endtask

    initial begin
        failures = 0;
        finished = 1'b0;

        run_case(20, 0, 5000, 4000, 1'b0, "20.0 at 5000 ppm");
        run_case(25, 1, 5000, 4000, 1'b0, "25 + 1 LSB at 5000 ppm");
        run_case(24, 838861, 5000, 3788, 1'b0, "24.05 at 5000 ppm");
        run_case(25, 16777215, 5000, 4166, 1'b0, "25.99 at 5000 ppm");
        run_case(19, 838861, 5000, 4000, 1'b1, "19.05 at 5000 ppm");
        settings_case(1'b0, "spread bit cleared:");
        settings_case(1'b1, "depth 0:");
        halves_case();

        $display("%0d passed, %0d failed", passed, failures);
        finished = 1'b1;
    end

endmodule
