`timescale 1ps / 1ps

module reset_tb;

    localparam int REF_HALF = 2000;

    // rst_n starts unknown, as at power-up, and tc never moves
    logic        ref_clk = 1'b0;
    logic        rst_n;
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

    always #REF_HALF ref_clk = !ref_clk;

    // every output bit, in port order
    logic [32:0] outputs;
    logic [32:0] unknown = '0;
    string       enables [6] = '{"en_bias", "en_osc", "en_cp", "preset", "preset_b", "hold"};
    string       flags [3] = '{"lock", "loss_of_lock", "cal_fail"};
    int          samples = 0;

    assign outputs = {en_bias, en_osc, en_cp, preset, preset_b, hold, seg, a, b, band, lock,
                      loss_of_lock, cal_fail};

    function automatic string bit_name(input int index);
        if (index >= 27)
            return enables[32 - index];
        if (index >= 12)
            return $sformatf("seg[%0d]", index - 12);
        if (index >= 9)
            return $sformatf("a[%0d]", index - 9);
        if (index >= 7)
            return $sformatf("b[%0d]", index - 7);
        if (index >= 3)
            return $sformatf("band[%0d]", index - 3);
        return flags[2 - index];
    endfunction

    task automatic sample(input int cycles);
        repeat (cycles) begin
            @(negedge ref_clk);
            samples++;
            for (int i = 0; i < $bits(outputs); i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
        end
    endtask

    initial begin
        int count;

        #1000 rst_n = 1'b0;

        // during reset, after its release, and after enable with tc still
        repeat (2) @(negedge ref_clk);
        sample(20);
        rst_n = 1'b1;
        sample(200);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = 3'd0;
        reg_wdata = 16'h0001;
        @(negedge ref_clk);
        reg_we = 1'b0;
        sample(300);

        count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (unknown[i]) begin
                count++;
                $display("unknown: %s", bit_name(i));
            end
        if (!en_bias || !preset || !hold)
            $display("enable with tc still did not give en_bias with preset and hold");
        $display("reference cycles sampled = %0d", samples);
        $display("reset_unknowns = %0d", count);
        if (count > 0 || !en_bias || !preset || !hold)
            $fatal(1, "outputs unknown after reset with tc still");
        $finish;
    end

endmodule
