module ilona_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        tc,
    input  logic        outside,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic        en_bias,
    output logic        en_osc,
    output logic        en_cp,
    output logic        preset,
    output logic        preset_b,
    output logic        hold,
    output logic [14:0] seg,
    output logic [2:0]  a,
    output logic [1:0]  b,
    output logic [3:0]  band,
    output logic        lock,
    output logic        loss_of_lock,
    output logic        cal_fail
);

    // band 8 with segments 8 to 14 on
    localparam logic [14:0] SEG_RESET = 15'h7f00;

    logic ref_reset_n;
    logic beat_reset_n;
    logic enable;
    logic run;
    logic tc_reset_n;

    logic [4:0]  cfg_nint;
    logic [23:0] cfg_frac;
    logic [21:0] cfg_step;
    logic [12:0] cfg_rate;
    logic [3:0]  cfg_band;
    logic        cfg_override;
    logic        cfg_spread;
    logic        update;
    logic        mode_change;

    logic       done;
    logic       missing;
    logic [7:0] count;

    logic search_start;
    logic search_done;
    logic closed;
    logic spread_run;
    logic rising;
    logic ready;
    logic loss;
    logic drift;

    logic [4:0]        ratio_nint;
    logic [23:0]       ratio_frac;
    logic              frac_enable;
    logic signed [3:0] y;

    ilona_reset reset (
        .ref_clk(ref_clk),
        .tc(tc),
        .rst_n(rst_n),
        .ref_reset_n(ref_reset_n),
        .beat_reset_n(beat_reset_n)
    );

    // reference domain
    ilona_regs regs (
        .ref_clk(ref_clk),
        .rst_n(ref_reset_n),
        .reg_we(reg_we),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .run(run),
        .enable(enable),
        .tc(tc),
        .tc_reset_n(tc_reset_n),
        .nint(cfg_nint),
        .frac(cfg_frac),
        .step(cfg_step),
        .rate(cfg_rate),
        .band(cfg_band),
        .band_override(cfg_override),
        .spread(cfg_spread),
        .update(update),
        .mode_change(mode_change)
    );

    ilona_start start (
        .ref_clk(ref_clk),
        .ref_reset_n(ref_reset_n),
        .enable(enable),
        .tc(tc),
        .beat_reset_n(beat_reset_n),
        .closed(closed),
        .losing(loss || drift),
        .lock_rising(rising),
        .en_bias(en_bias),
        .en_osc(en_osc),
        .en_cp(en_cp),
        .preset(preset),
        .preset_b(preset_b),
        .hold(hold),
        .run(run),
        .loss_of_lock(loss_of_lock),
        .tc_reset_n(tc_reset_n)
    );

    ilona_window window (
        .ref_clk(ref_clk),
        .rst_n(ref_reset_n),
        .tc(tc),
        .tc_reset_n(tc_reset_n),
        .strict(lock),
        .done(done),
        .missing(missing),
        .count(count)
    );

    // divided domain
    ilona_seq seq (
        .tc(tc),
        .reset_n(tc_reset_n),
        .update(update),
        .mode_change(mode_change),
        .band_override(cfg_override),
        .band(band),
        .done(done),
        .search_done(search_done),
        .lock(lock),
        .ready(ready),
        .loss(loss),
        .drift(drift),
        .search_start(search_start),
        .closed(closed),
        .spread_run(spread_run),
        .cal_fail(cal_fail)
    );

    ilona_bandcal bandcal (
        .tc(tc),
        .reset_n(tc_reset_n),
        .start(search_start),
        .band_override(cfg_override),
        .override_value(cfg_band),
        .done(done),
        .count(count),
        .band(band),
        .finished(search_done)
    );

    ilona_lockdet lockdet (
        .tc(tc),
        .reset_n(tc_reset_n),
        .enable(closed),
        .done(done),
        .missing(missing),
        .count(count),
        .outside(outside),
        .restart(mode_change),
        .lock(lock),
        .rising(rising),
        .ready(ready),
        .loss(loss),
        .drift(drift)
    );

    ilona_spread spread (
        .tc(tc),
        .reset_n(tc_reset_n),
        .run(spread_run),
        .enable(cfg_spread),
        .nint(cfg_nint),
        .frac(cfg_frac),
        .slope(cfg_step),
        .rate(cfg_rate),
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

    // band code, thermometer
    always_ff @(posedge tc or negedge tc_reset_n) begin
        if (!tc_reset_n) begin
            seg <= SEG_RESET;
        end else begin
            for (int i = 0; i < 15; i++)
                seg[i] <= 4'(i) >= band;
        end
    end

endmodule
