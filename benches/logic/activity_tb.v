`timescale 1fs/1fs

// Replays a stimulus of the logic bench on the synthesised ilona_ctrl and dumps its switching activity over the
// span that the stimulus names. Before every new time the netlist's outputs are compared with the outputs that
// the RTL gave after the last change.
module activity_tb;

    reg        ref_clk = 0;
    reg        rst_n = 0;
    reg        tc = 0;
    reg        outside = 0;
    reg        reg_we = 0;
    reg [2:0]  reg_addr = 0;
    reg [15:0] reg_wdata = 0;

    wire        en_bias, en_osc, en_cp, preset, preset_b, hold, lock, loss_of_lock, cal_fail;
    wire [14:0] seg;
    wire [2:0]  a;
    wire [1:0]  b;
    wire [3:0]  band;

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

    wire [32:0] observed = {en_bias, en_osc, en_cp, preset, preset_b, hold, lock, loss_of_lock, cal_fail,
                            seg, a, b, band};

    reg [1023:0] stimulus_path, vcd_path;
    integer file, fields, changes, mismatches, compared;
    reg [63:0] start, stop, time_fs;
    reg [31:0] next_ref, next_rst, next_tc, next_outside, next_we, next_addr, next_data;
    reg [32:0] expected, next_expected;
    reg dumping;

    task compare;
        begin
            compared = compared + 1;
            if (observed !== expected) begin
                if (mismatches == 0)
                    $display("# first mismatch at %0d fs: netlist %h, RTL %h", $time, observed, expected);
                mismatches = mismatches + 1;
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("vcd=%s", vcd_path)) begin
            $display("activity_tb: give +stimulus=FILE +vcd=FILE");
            $finish_and_return(2);
        end
        file = $fopen(stimulus_path, "r");
        if (file == 0) begin
            $display("activity_tb: can't open %0s", stimulus_path);
            $finish_and_return(2);
        end
        fields = $fscanf(file, "%d %d\n", start, stop);
        if (fields != 2 || stop <= start) begin
            $display("activity_tb: the stimulus names no span");
            $finish_and_return(2);
        end

        changes = 0;
        mismatches = 0;
        compared = 0;
        dumping = 0;
        expected = observed;
        while (!$feof(file) && $time < stop) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %h %h\n", time_fs, next_ref, next_rst, next_tc, next_outside,
                             next_we, next_addr, next_data, next_expected);
            if (fields != 9 || time_fs < $time) begin
                $display("activity_tb: unreadable stimulus line after %0d changes", changes);
                $finish_and_return(2);
            end

            // dumping starts at the span's start, between two changes
            if (!dumping && time_fs >= start) begin
                #(start - $time);
                $dumpfile(vcd_path);
                $dumpvars(2, dut);
                dumping = 1;
            end
            if (time_fs > $time) begin
                #(time_fs - $time);
                compare;
            end

            ref_clk = next_ref[0];
            rst_n = next_rst[0];
            tc = next_tc[0];
            outside = next_outside[0];
            reg_we = next_we[0];
            reg_addr = next_addr[2:0];
            reg_wdata = next_data[15:0];
            expected = next_expected;
            changes = changes + 1;
        end
        if ($time < stop) begin
            $display("activity_tb: the stimulus ends before its span");
            $finish_and_return(2);
        end
        #1;
        compare;
        $dumpflush;
        $display("activity_changes = %0d", changes);
        $display("activity_compared = %0d", compared);
        $display("activity_mismatches = %0d", mismatches);
        $finish;
    end

endmodule
