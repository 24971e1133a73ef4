module ilona_spread (
    input  logic        tc,
    input  logic        reset_n,
    input  logic        run,
    input  logic        enable,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    input  logic [21:0] slope,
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

    // A commit's enable, step and rate wait for the top of the triangle, where
    // the offset is back at zero, so that no commit steps the word. step is
    // the step in use from the next edge on, and 0 while the spread is off.
    logic [21:0] step_used;
    logic [12:0] rate_used;
    logic        top;
    logic [21:0] step;

    assign top   = step_used == '0 || (rising && phase >= rate_used - 13'd1);
    assign step  = !run ? '0 : top ? (enable ? slope : '0) : step_used;
    assign lower = {1'b0, offset} - {13'b0, step_used};

    always_ff @(posedge tc or negedge reset_n) begin
        if (!reset_n) begin
            offset    <= '0;
            phase     <= '0;
            rising    <= 1'b0;
            step_used <= '0;
            rate_used <= '0;
        end else begin
            step_used <= step;

            if (!run || top) begin
                offset    <= '0;
                phase     <= '0;
                rising    <= 1'b0;
                rate_used <= rate;
            end else begin
                if (phase >= rate_used - 13'd1) begin
                    phase  <= '0;
                    rising <= !rising;
                end else begin
                    phase <= phase + 13'd1;
                end

                if (!rising)
                    offset <= offset + 34'(step_used);
                else if (!lower[34])
                    offset <= lower[33:0];
                else
                    offset <= '0;
            end
        end
    end

    // The spread acts on the whole word and is split again afterwards. Below
    // 19 the modulator's -3 would take N under 16, so the word stops there.
    // The subtraction is spread over two registers, the low 12 bits first,
    // and the high 17 bits of the word are registered beside them, so that
    // both halves of a new word enter the modulator together and no carry
    // chain on tc is longer than 17 bits.
    logic [28:0] headroom;
    logic [21:0] cut;
    logic [12:0] low;
    logic        floored;
    logic [16:0] upper_q;
    logic [11:0] low_q;
    logic        borrow_q;
    logic [9:0]  cut_q;
    logic        floored_q;
    logic [28:0] word;

    logic [16:0] high;
    logic [16:0] high_less;

    assign cut = offset[33:12];
    assign low = {1'b0, frac[11:0]} - {1'b0, cut[11:0]};

    // only the integer bits of the headroom carry
    assign headroom = {nint - FLOOR[28:24], frac};
    assign floored  = headroom[28:22] == '0 && cut > headroom[21:0];

    // carry select on the borrow of the low bits, where ~x is -x - 1
    assign high      = upper_q - {7'b0, cut_q};
    assign high_less = upper_q + ~{7'b0, cut_q};

    // The integer part waits three cycles so that it reaches the divider word
    // together with its own fraction, which the modulator delays by as much.
    logic [4:0] whole [3];

    // fractional mode, delayed to match the word register
    logic [1:0] fractional;

    always_ff @(posedge tc or negedge reset_n) begin
        if (!reset_n) begin
            upper_q     <= {NINT_RESET, 12'd0};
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
            upper_q   <= {nint, frac[23:12]};
            low_q     <= low[11:0];
            borrow_q  <= low[12];
            cut_q     <= cut[21:12];
            floored_q <= floored;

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
