module ilona_spread (
    input  logic        tc,
    input  logic        reset_n,
    input  logic        run,
    input  logic        restart,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    input  logic [21:0] step,
    input  logic [12:0] rate,
    output logic [4:0]  ratio_nint,
    output logic [23:0] ratio_frac,
    output logic        frac_enable
);

    localparam logic [28:0] FLOOR      = {5'd19, 24'd0};
    localparam logic [4:0]  NINT_RESET = 5'd24;

    // triangle, offset in units of 2^-36 of the ratio
    logic [33:0] offset;
    logic [12:0] phase;
    logic        rising;
    logic [34:0] lower;

    assign lower = {1'b0, offset} - {13'b0, step};

    always_ff @(posedge tc or negedge reset_n) begin
        if (!reset_n) begin
            offset <= '0;
            phase  <= '0;
            rising <= 1'b0;
        end else if (!run || restart) begin
            offset <= '0;
            phase  <= '0;
            rising <= 1'b0;
        end else begin
            if (phase >= rate - 13'd1) begin
                phase  <= '0;
                rising <= !rising;
            end else begin
                phase <= phase + 13'd1;
            end

            if (!rising)
                offset <= offset + 34'(step);
            else if (!lower[34])
                offset <= lower[33:0];
            else
                offset <= '0;
        end
    end

    // The spread acts on the whole word and is split again afterwards. Below
    // 19 the modulator's -3 would take N under 16, so the word stops there.
    // The subtraction is spread over two registers, the low 12 bits first, and
    // the floor is found beside it from a registered headroom, so that no carry
    // chain on tc is longer than 17 bits.
    logic [28:0] headroom;
    logic [21:0] cut;
    logic [12:0] low;
    logic [11:0] low_q;
    logic        borrow_q;
    logic [9:0]  cut_q;
    logic        floored_q;
    logic [28:0] word;

    logic [16:0] high;
    logic [16:0] high_less;

    assign cut = offset[33:12];
    assign low = {1'b0, frac[11:0]} - {1'b0, cut[11:0]};

    // carry select on the borrow of the low bits, where ~x is -x - 1
    assign high      = {nint, frac[23:12]} - {7'b0, cut_q};
    assign high_less = {nint, frac[23:12]} + ~{7'b0, cut_q};

    // The integer part waits three cycles so that it reaches the divider word
    // together with its own fraction, which the modulator delays by as much.
    logic [4:0] whole [3];

    // fractional mode, delayed to match the word register
    logic [1:0] fractional;

    always_ff @(posedge tc or negedge reset_n) begin
        if (!reset_n) begin
            headroom    <= '0;
            low_q       <= '0;
            borrow_q    <= 1'b0;
            cut_q       <= '0;
            floored_q   <= 1'b0;
            word        <= {NINT_RESET, 24'd0};
            fractional  <= '0;
            frac_enable <= 1'b0;
            whole[0]    <= NINT_RESET;
            whole[1]    <= NINT_RESET;
            whole[2]    <= NINT_RESET;
        end else begin
            headroom  <= {nint, frac} - FLOOR;
            low_q     <= low[11:0];
            borrow_q  <= low[12];
            cut_q     <= cut[21:12];
            floored_q <= 29'(cut) > headroom;

            if (floored_q)
                word <= FLOOR;
            else
                word <= {borrow_q ? high_less : high, low_q};

            fractional  <= {fractional[0], frac != '0 || (run && step != '0)};
            frac_enable <= fractional[1];
            whole[0]    <= word[28:24];
            whole[1]    <= whole[0];
            whole[2]    <= whole[1];
        end
    end

    assign ratio_nint = whole[2];
    assign ratio_frac = word[23:0];

endmodule
