`timescale 1ps / 1ps

module mash_tb (
    output int failures,
    output bit finished
);

    localparam longint MODULUS = 64'd1 << 24;
    localparam int LONG_RUN = 1 << 20;
    localparam int WINDOW = 4096;
    localparam int HALF_PERIOD = 2000;
    localparam int LATENCY = 2;

    logic              tc = 1'b0;
    logic              reset_n = 1'b0;
    logic              frac_enable = 1'b0;
    logic [23:0]       frac = '0;
    logic [4:0]        nint = 5'd25;
    logic signed [3:0] y;
    logic [2:0]        a;
    logic [1:0]        b;

    logic [4:0]        slice_nint = 5'd24;
    logic signed [3:0] slice_y = '0;
    logic [2:0]        slice_a;
    logic [1:0]        slice_b;

    int passed = 0;

    logic signed [3:0] history [2 * WINDOW];

    ilona_mash3 mash (
        .tc(tc),
        .reset_n(reset_n),
        .frac_enable(frac_enable),
        .frac(frac),
        .y(y)
    );

    ilona_divword divword (
        .tc(tc),
        .reset_n(reset_n),
        .nint(nint),
        .y(y),
        .a(a),
        .b(b)
    );

    ilona_divword slicer (
        .tc(tc),
        .reset_n(reset_n),
        .nint(slice_nint),
        .y(slice_y),
        .a(slice_a),
        .b(slice_b)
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

    task automatic cycle();
        #HALF_PERIOD tc = 1'b1;
        #HALF_PERIOD tc = 1'b0;
    endtask

    task automatic restart();
        #HALF_PERIOD reset_n = 1'b0;
        #HALF_PERIOD reset_n = 1'b1;
    endtask

    // Run one word from reset and check the output against the exact MASH
    // identity y*M - x = -(1 - z^-1)^3 acc3, so the triple sum of the error
    // must stay inside (-M, 0] on every cycle. The word reaches the output
    // LATENCY cycles after reset.
    task automatic run_word(input logic [23:0] value, input string label);
        longint word;
        longint total;
        longint sum1, sum2, sum3;
        longint bound;
        real    mean_error;
        int     low, high;
        bit     in_range, shaped, counted;
        int     period;
        bit     repeats;
        logic signed [3:0] previous;

        word = longint'({value[23:1], 1'b1});
        frac = value;
        frac_enable = 1'b1;
        nint = 5'd22;
        restart();

        total = 0;
        sum1 = 0;
        sum2 = 0;
        sum3 = 0;
        low = 0;
        high = 0;
        in_range = 1'b1;
        shaped = 1'b1;
        counted = 1'b1;
        previous = '0;

        for (int n = -LATENCY; n < LONG_RUN; n++) begin
            cycle();

            if (y < -3 || y > 4)
                in_range = 1'b0;
            if (int'(y) < low)
                low = int'(y);
            if (int'(y) > high)
                high = int'(y);

            sum1 += longint'(y) * MODULUS - (n >= 0 ? word : 0);
            sum2 += sum1;
            sum3 += sum2;
            if (sum3 > 0 || sum3 <= -MODULUS)
                shaped = 1'b0;

            if (4 * int'(a) + int'(b) != int'(nint) + int'(previous))
                counted = 1'b0;
            previous = y;

            if (n >= 0) begin
                total += longint'(y);
                history[n % (2 * WINDOW)] = y;
            end
        end

        // the identity leaves (1 - z^-1)^2 acc3 in the sum, and the forced lsb
        // adds n/M
        bound = 2 * MODULUS + longint'(LONG_RUN);
        mean_error = (real'(total) - real'(LONG_RUN) * real'(value) / real'(MODULUS))
                   / real'(LONG_RUN);
        $display("      %s frac 0x%06h: mean error %e, range %0d to %0d", label, value,
                 mean_error, low, high);

        check(in_range, $sformatf("%s output within -3 to +4", label));
        check(total * MODULUS - longint'(LONG_RUN) * longint'(value) <= bound
              && total * MODULUS - longint'(LONG_RUN) * longint'(value) >= -bound,
              $sformatf("%s mean within %e of the word", label,
                        real'(bound) / real'(MODULUS) / real'(LONG_RUN)));
        check(shaped, $sformatf("%s third-order noise shaping", label));
        check(counted, $sformatf("%s divider word follows nint + y", label));

        // the last window must not repeat with any lag up to its own length
        repeats = 1'b0;
        period = 0;
        for (int lag = 1; lag <= WINDOW && !repeats; lag++) begin
            bit same;
            same = 1'b1;
            for (int k = 0; k < WINDOW && same; k++) begin
                int now;
                now = LONG_RUN - 1 - k;
                if (history[now % (2 * WINDOW)] != history[(now - lag) % (2 * WINDOW)])
                    same = 1'b0;
            end
            if (same) begin
                repeats = 1'b1;
                period = lag;
            end
        end
        if (repeats)
            $display("      %s repeats with period %0d", label, period);
        check(!repeats, $sformatf("%s no period up to %0d cycles", label, WINDOW));
    endtask

    initial begin
        failures = 0;
        finished = 1'b0;

        run_word(24'h800000, "1/2");
        run_word(24'h100000, "1/16");
        run_word(24'h500000, "5/16");
        run_word(24'd10066330, "0.6");
        run_word(24'hffffff, "1 - 2^-24");
        run_word(24'h000001, "2^-24");
        run_word(24'h000000, "zero with dither");

        // integer mode
        begin
            bit zero;
            bit counted;
            frac = 24'd10066330;
            frac_enable = 1'b0;
            nint = 5'd25;
            restart();
            zero = 1'b1;
            counted = 1'b1;
            for (int n = 0; n < 10000; n++) begin
                cycle();
                if (y != 0)
                    zero = 1'b0;
                if (a != 3'd6 || b != 2'd1)
                    counted = 1'b0;
            end
            check(zero, "integer mode holds 0");
            check(counted, "integer mode divides by nint");
        end

        // fractional to integer mode while running: the carries in flight
        // leave within three cycles, and the counted sum stays within half a
        // cycle of the words fed, at several lengths of the run
        for (int length = 997; length < 1005; length++) begin
            bit zero;
            longint fed, counted;
            frac = 24'd10066330;
            frac_enable = 1'b1;
            restart();
            fed = 0;
            counted = 0;
            for (int n = 0; n < length; n++) begin
                cycle();
                fed += longint'({frac[23:1], 1'b1});
                counted += longint'(y);
            end
            frac_enable = 1'b0;
            zero = 1'b1;
            for (int n = 0; n < 1000; n++) begin
                cycle();
                counted += longint'(y);
                if (n >= 3 && y != 0)
                    zero = 1'b0;
            end
            check(zero, $sformatf("leaving fractional mode after %0d cycles clears the output in 3", length));
            check(2 * (counted * MODULUS - fed) <= MODULUS && 2 * (fed - counted * MODULUS) <= MODULUS,
                  $sformatf("after %0d cycles the output sums to %0d for %.4f fed", length, counted,
                            real'(fed) / real'(MODULUS)));
        end

        // asynchronous reset
        begin
            bit nonzero;
            frac = 24'h800000;
            frac_enable = 1'b1;
            restart();
            nonzero = 1'b0;
            for (int n = 0; n < 16; n++) begin
                cycle();
                if (y != 0)
                    nonzero = 1'b1;
            end
            #(HALF_PERIOD / 2) reset_n = 1'b0;
            #1;
            check(nonzero && y == 0 && a == 3'd6 && b == 2'd0,
                  "reset clears the modulator and loads N = 24 without a clock");
            #(HALF_PERIOD / 2) reset_n = 1'b1;
        end

        // slicing of every legal ratio
        restart();
        for (int ratio = 16; ratio <= 29; ratio++) begin
            bit sliced;
            sliced = 1'b1;
            for (int whole = 19; whole <= 25; whole++) begin
                if (ratio - whole >= -3 && ratio - whole <= 4) begin
                    slice_nint = 5'(whole);
                    slice_y = 4'(ratio - whole);
                    cycle();
                    if (int'(slice_a) != ratio / 4 || int'(slice_b) != ratio % 4)
                        sliced = 1'b0;
                end
            end
            check(sliced, $sformatf("N = %0d gives A = %0d, B = %0d", ratio, ratio / 4,
                                    ratio % 4));
        end

        // clamping outside the legal ratios
        begin
            automatic int cases [4][3] = '{'{15, -3, 16}, '{0, -3, 16}, '{28, 4, 29},
                                           '{31, 4, 29}};
            for (int i = 0; i < 4; i++) begin
                slice_nint = 5'(cases[i][0]);
                slice_y = 4'(cases[i][1]);
                cycle();
                check(4 * int'(slice_a) + int'(slice_b) == cases[i][2],
                      $sformatf("nint %0d with y %0d is held at %0d", cases[i][0],
                                cases[i][1], cases[i][2]));
            end
        end

        $display("%0d passed, %0d failed", passed, failures);
        finished = 1'b1;
    end

endmodule
