`timescale 1ps / 1ps

module regs_tb (
    output int failures,
    output bit finished
);

    localparam int REF_HALF = 2000;
    localparam int SEED = 20261221;
    localparam int HISTORY = 512;

    logic        ref_clk = 1'b0;
    logic        tc = 1'b0;
    logic        rst_n = 1'b0;
    logic        run = 1'b0;
    logic        tc_reset_n;
    logic        reg_we = 1'b0;
    logic [2:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;

    logic        enable;
    logic [4:0]  nint;
    logic [23:0] frac;
    logic [21:0] step;
    logic [12:0] rate;
    logic [3:0]  band;
    logic        band_override;
    logic        spread;
    logic        update;
    logic        mode_change;

    int passed = 0;
    int tc_half = 765;
    int updates = 0;
    int torn = 0;

    // the register model of the testbench
    logic [4:0]  model_nint = 5'd24;
    logic [23:0] model_frac = '0;
    logic [15:0] model_frac_low = '0;
    logic [12:0] model_depth = '0;
    logic [12:0] model_rate = 13'd4000;
    logic [3:0]  model_band = 4'd8;
    logic        model_override = 1'b0;
    logic        model_spread = 1'b0;
    logic        model_enable = 1'b0;

    // state of every commit: nint, frac, rate, band, override, spread
    logic [47:0] history [HISTORY];
    int          written = 0;

    always #REF_HALF ref_clk = !ref_clk;

    bit tc_stopped = 1'b0;

    always begin
        #(tc_half);
        if (!tc_stopped)
            tc = !tc;
    end

    // divided-domain reset as ilona_start makes it
    logic [1:0] release_sync;
    always_ff @(posedge tc or negedge run) begin
        if (!run)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};
    end
    assign tc_reset_n = release_sync[1];

    ilona_regs regs (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .reg_we(reg_we),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .run(run),
        .enable(enable),
        .tc(tc),
        .tc_reset_n(tc_reset_n),
        .nint(nint),
        .frac(frac),
        .step(step),
        .rate(rate),
        .band(band),
        .band_override(band_override),
        .spread(spread),
        .update(update),
        .mode_change(mode_change)
    );

    function automatic logic [47:0] shadow_state();
        return {model_nint, model_frac, model_rate, model_band, model_override, model_spread};
    endfunction

    function automatic logic [47:0] taken_state();
        return {nint, frac, rate, band, band_override, spread};
    endfunction

    function automatic longint expected_step(input logic [4:0] whole, input logic [23:0] fraction,
                                             input logic [12:0] depth, input logic [12:0] half);
        longint word;
        word = longint'({whole, fraction});
        return (word * longint'(depth) * 64) / (longint'(half) * 15625);
    endfunction

    task automatic committed();
        history[written % HISTORY] = shadow_state();
        written++;
    endtask

    // every word taken in tc must be the state of one commit
    always @(posedge tc) begin
        if (update) begin
            bit found;
            found = 1'b0;
            updates++;
            for (int k = 0; k < HISTORY && k < written; k++)
                if (history[k] == taken_state())
                    found = 1'b1;
            if (!found)
                torn++;
        end
    end

    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failures++;
            $display("FAIL  %s", name);
        end
    endtask

    function automatic logic [15:0] clamp(input logic [15:0] value, input logic [15:0] low,
                                          input logic [15:0] high);
        return value < low ? low : value > high ? high : value;
    endfunction

    // write on one reference cycle and keep the register model
    task automatic write(input logic [2:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(posedge ref_clk);
        case (address)
            3'd0: begin
                model_enable = data[0];
                model_spread = data[1];
                model_override = data[2];
            end
            3'd1: model_nint = 5'(clamp(data, 16'd19, 16'd25));
            3'd2: model_frac_low = data;
            3'd3: model_frac = {data[7:0], model_frac_low};
            3'd4: model_depth = 13'(clamp(data, 16'd0, 16'd5000));
            3'd5: model_rate = 13'(clamp(data, 16'd3788, 16'd4166));
            3'd6: model_band = data[3:0];
            default: ;
        endcase
        if (address == 3'd0 && data[3])
            committed();
        #1 reg_we = 1'b0;
    endtask

    task automatic settle();
        repeat (200) @(posedge ref_clk);
    endtask

    task automatic check_taken(input string name);
        check(taken_state() == shadow_state()
              && longint'(step) == expected_step(model_nint, model_frac, model_depth, model_rate),
              $sformatf("%s: nint %0d frac %06h rate %0d band %0d step %0d", name, nint, frac, rate,
                        band, step));
    endtask

    initial begin
        int seed;
        int commits;
        failures = 0;
        finished = 1'b0;

        committed();
        #10000;
        rst_n = 1'b1;
        #20000;
        run = 1'b1;
        settle();
        check(updates == 1, "reset snapshot sent once the divided domain is released");
        check_taken("reset values");

        // words on consecutive reference cycles, then commit
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = 3'd1;
        reg_wdata = 16'd21;
        @(negedge ref_clk);
        reg_addr = 3'd2;
        reg_wdata = 16'h3456;
        @(negedge ref_clk);
        reg_addr = 3'd3;
        reg_wdata = 16'hff12;
        @(negedge ref_clk);
        reg_addr = 3'd4;
        reg_wdata = 16'd3000;
        @(negedge ref_clk);
        reg_addr = 3'd0;
        reg_wdata = 16'b1011;
        @(negedge ref_clk);
        reg_we = 1'b0;
        model_nint = 5'd21;
        model_frac = 24'h123456;
        model_frac_low = 16'h3456;
        model_depth = 13'd3000;
        model_enable = 1'b1;
        model_spread = 1'b1;
        committed();
        settle();
        check_taken("writes on consecutive cycles");
        check(enable, "enable acts on the write");

        // writes without commit stay in the shadow registers
        write(3'd1, 16'd23);
        settle();
        check(nint == 5'd21, "a write without commit does not reach tc");
        write(3'd0, 16'b1001);
        settle();
        check_taken("commit takes the shadow registers");

        // bad values
        begin
            automatic logic [15:0] nint_values [7] = '{16'd0, 16'd18, 16'd19, 16'd25, 16'd26,
                                                       16'hffff, 16'h0118};
            automatic logic [15:0] depth_values [4] = '{16'd5000, 16'd5001, 16'hffff, 16'h2000};
            automatic logic [15:0] rate_values [8] = '{16'd0, 16'd3787, 16'd3788, 16'd4166,
                                                       16'd4167, 16'd4168, 16'hffff, 16'h8fa0};
            foreach (nint_values[i]) begin
                write(3'd1, nint_values[i]);
                write(3'd0, 16'b1001);
                settle();
                check(nint == model_nint && (nint >= 5'd19 && nint <= 5'd25),
                      $sformatf("NINT %0d held at %0d", nint_values[i], nint));
            end
            foreach (depth_values[i]) begin
                write(3'd4, depth_values[i]);
                write(3'd0, 16'b1011);
                settle();
                check(longint'(step) == expected_step(nint, frac, 13'd5000, rate),
                      $sformatf("SPREAD_DEPTH %0d acts as 5000", depth_values[i]));
            end
            foreach (rate_values[i]) begin
                write(3'd5, rate_values[i]);
                write(3'd0, 16'b1011);
                settle();
                check(rate == model_rate && rate >= 13'd3788 && rate <= 13'd4166,
                      $sformatf("SPREAD_RATE %0d held at %0d", rate_values[i], rate));
            end
            write(3'd6, 16'hfff5);
            write(3'd3, 16'hab00);
            write(3'd7, 16'h0013);
            write(3'd0, 16'b1101);
            settle();
            check(band == 4'd5 && band_override && frac[23:16] == 8'h00,
                  "BAND and FRAC_HI keep their low bits, address 7 is ignored");
            check_taken("after the bad values");
        end

        // a commit during a transfer waits for the acknowledge with the
        // registers of its own write, whatever is written after it
        begin
            int earlier;
            earlier = updates;
            write(3'd1, 16'd20);
            write(3'd0, 16'b1001);
            repeat (40) @(posedge ref_clk);
            check(regs.transfer != 2'd0, "second commit lands during a transfer");
            write(3'd1, 16'd22);
            write(3'd0, 16'b1001);
            write(3'd1, 16'd23);
            settle();
            check(updates == earlier + 2, $sformatf("both commits sent (%0d)", updates - earlier));
            check(nint == 5'd22, $sformatf("commit during a transfer sends its own word (%0d, 22)", nint));
            write(3'd1, 16'd22);
            check_taken("commit during a transfer");
        end

        // FRAC_LO enters the word with FRAC_HI, so a commit between the
        // halves sends the last whole word
        begin
            logic [23:0] kept;
            kept = frac;
            write(3'd2, 16'h9abc);
            write(3'd0, 16'b1001);
            settle();
            check(frac == kept, $sformatf("commit between the halves keeps %06h (%06h)", kept, frac));
            write(3'd3, 16'h0042);
            write(3'd0, 16'b1001);
            settle();
            check(frac == 24'h429abc, $sformatf("commit after FRAC_HI sends the whole word (%06h)", frac));
        end

        // commits on consecutive cycles, the second changing CTRL
        write(3'd0, 16'b1001);
        write(3'd0, 16'b1011);
        settle();
        check(spread, "commit on the cycle after a commit");
        check_taken("two commits on consecutive cycles");

        // random burst, fixed seed, tc at 1.53 ns and then 7.7 ns
        seed = SEED;
        commits = 0;
        for (int pass = 0; pass < 2; pass++) begin
            tc_half = pass == 0 ? 765 : 3850;
            for (int k = 0; k < 3000; k++) begin
                int gap;
                int address;
                logic [15:0] data;
                gap = $urandom(seed) % 13;
                seed = seed + 1;
                if (gap > 8)
                    gap = 0;
                repeat (gap) @(posedge ref_clk);
                address = 1 + $urandom(seed) % 7;
                seed = seed + 1;
                data = 16'($urandom(seed));
                seed = seed + 1;
                if (address == 7) begin
                    address = 0;
                    data = {12'h000, 1'b1, data[2:1], 1'b1};
                    commits++;
                end
                write(3'(address), data);
            end
            write(3'd0, 16'b1001);
            settle();
            check_taken($sformatf("burst with tc half period %0d ps, %0d commits", tc_half, commits));
        end
        check(torn == 0, $sformatf("every word taken in tc was the state of a commit (%0d others)", torn));

        // the divided domain loses its word in reset and gets the last
        // committed one again
        write(3'd1, 16'd20);
        write(3'd2, 16'h8000);
        write(3'd3, 16'h0000);
        write(3'd0, 16'b1001);
        settle();
        write(3'd1, 16'd25);
        @(negedge ref_clk);
        run = 1'b0;
        #1;
        check(nint == 5'd24 && frac == 24'h0, "divided-domain reset gives N = 24");
        repeat (20) @(negedge ref_clk);
        run = 1'b1;
        settle();
        check(nint == 5'd20 && frac == 24'h008000, "last committed word sent again after reset");

        // stop tc during a transfer and release it again
        write(3'd0, 16'b1001);
        repeat (38) @(posedge ref_clk);
        tc_stopped = 1'b1;
        repeat (20) @(posedge ref_clk);
        run = 1'b0;
        repeat (4) @(posedge ref_clk);
        tc_half = 2100;
        tc_stopped = 1'b0;
        run = 1'b1;
        settle();
        check_taken("transfer cut by a divided-domain reset is sent again");

        $display("%0d passed, %0d failed", passed, failures);
        finished = 1'b1;
    end

endmodule
