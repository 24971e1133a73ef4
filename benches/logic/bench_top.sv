module bench_top (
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
    output logic        cal_fail,

    output logic [4:0]        word_nint,
    output logic [23:0]       word_frac,
    output logic [21:0]       word_step,
    output logic [12:0]       word_rate,
    output logic [3:0]        word_band,
    output logic              word_override,
    output logic              word_spread,
    output logic              transferred,
    output logic [28:0]       spread_word,
    output logic              spread_fractional,
    output logic [33:0]       spread_offset,
    output logic signed [6:0] requested,
    output logic              closed,
    output logic              window_done
);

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

    // divided-domain word, and the ratio before its clamp
    assign word_nint     = dut.cfg_nint;
    assign word_frac     = dut.cfg_frac;
    assign word_step     = dut.cfg_step;
    assign word_rate     = dut.cfg_rate;
    assign word_band     = dut.cfg_band;
    assign word_override = dut.cfg_override;
    assign word_spread   = dut.cfg_spread;
    assign transferred   = dut.update;
    assign spread_word   = dut.spread.word;
    assign spread_fractional = dut.frac_enable;
    assign spread_offset = dut.spread.offset;
    assign requested     = dut.divword.requested;
    assign closed        = dut.closed;
    assign window_done   = dut.done;

endmodule
