module ilona_regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        run,
    output logic        enable,

    input  logic        tc,
    input  logic        tc_reset_n,
    output logic [4:0]  nint,
    output logic [23:0] frac,
    output logic [21:0] step,
    output logic [12:0] rate,
    output logic [3:0]  band,
    output logic        band_override,
    output logic        spread,
    output logic        update,
    output logic        mode_change
);

    localparam logic [2:0] ADDR_CTRL    = 3'd0;
    localparam logic [2:0] ADDR_NINT    = 3'd1;
    localparam logic [2:0] ADDR_FRAC_LO = 3'd2;
    localparam logic [2:0] ADDR_FRAC_HI = 3'd3;
    localparam logic [2:0] ADDR_DEPTH   = 3'd4;
    localparam logic [2:0] ADDR_RATE    = 3'd5;
    localparam logic [2:0] ADDR_BAND    = 3'd6;

    localparam logic [4:0]  NINT_MIN   = 5'd19;
    localparam logic [4:0]  NINT_MAX   = 5'd25;
    localparam logic [4:0]  NINT_RESET = 5'd24;
    localparam logic [12:0] DEPTH_MAX  = 13'd5000;
    localparam logic [12:0] RATE_MIN   = 13'd3788;
    localparam logic [12:0] RATE_MAX   = 13'd4166;
    localparam logic [12:0] RATE_RESET = 13'd4000;
    localparam logic [3:0]  BAND_RESET = 4'd8;

    // shadow registers
    // FRAC_LO waits in its own register and enters the word with FRAC_HI, so
    // a commit between the two halves still takes a whole word.
    logic [15:0] frac_low;
    logic [4:0]  shadow_nint;
    logic [23:0] shadow_frac;
    logic [12:0] shadow_depth;
    logic [12:0] shadow_rate;
    logic [3:0]  shadow_band;

    logic commit_write;
    assign commit_write = reg_we && reg_addr == ADDR_CTRL && reg_wdata[3];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable          <= 1'b0;
            frac_low        <= '0;
            shadow_nint     <= NINT_RESET;
            shadow_frac     <= '0;
            shadow_depth    <= '0;
            shadow_rate     <= RATE_RESET;
            shadow_band     <= BAND_RESET;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CTRL:
                    enable <= reg_wdata[0];
                ADDR_NINT:
                    if (reg_wdata < 16'(NINT_MIN))
                        shadow_nint <= NINT_MIN;
                    else if (reg_wdata > 16'(NINT_MAX))
                        shadow_nint <= NINT_MAX;
                    else
                        shadow_nint <= reg_wdata[4:0];
                ADDR_FRAC_LO:
                    frac_low <= reg_wdata;
                ADDR_FRAC_HI:
                    shadow_frac <= {reg_wdata[7:0], frac_low};
                ADDR_DEPTH:
                    if (reg_wdata > 16'(DEPTH_MAX))
                        shadow_depth <= DEPTH_MAX;
                    else
                        shadow_depth <= reg_wdata[12:0];
                ADDR_RATE:
                    if (reg_wdata < 16'(RATE_MIN))
                        shadow_rate <= RATE_MIN;
                    else if (reg_wdata > 16'(RATE_MAX))
                        shadow_rate <= RATE_MAX;
                    else
                        shadow_rate <= reg_wdata[12:0];
                ADDR_BAND:
                    shadow_band <= reg_wdata[3:0];
                default: ;
            endcase
        end
    end

    // Committed copy, taken on the commit write itself and changed by nothing
    // else. It waits here while an earlier commit is being transferred, and a
    // later commit replaces it.
    logic [4:0]  commit_nint;
    logic [23:0] commit_frac;
    logic [12:0] commit_depth;
    logic [12:0] commit_rate;
    logic [3:0]  commit_band;
    logic        commit_override;
    logic        commit_spread;
    logic        commit_pending;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            commit_nint     <= NINT_RESET;
            commit_frac     <= '0;
            commit_depth    <= '0;
            commit_rate     <= RATE_RESET;
            commit_band     <= BAND_RESET;
            commit_override <= 1'b0;
            commit_spread   <= 1'b0;
        end else if (commit_write) begin
            commit_nint     <= shadow_nint;
            commit_frac     <= shadow_frac;
            commit_depth    <= shadow_depth;
            commit_rate     <= shadow_rate;
            commit_band     <= shadow_band;
            commit_override <= reg_wdata[2];
            commit_spread   <= reg_wdata[1];
        end
    end

    // snapshot in transfer, kept for every restart of the divided domain
    logic [4:0]  snap_nint;
    logic [23:0] snap_frac;
    logic [21:0] snap_step;
    logic [12:0] snap_rate;
    logic [3:0]  snap_band;
    logic        snap_override;
    logic        snap_spread;

    // Triangle step in units of 2^-36 of the ratio, worked out serially:
    // step = word * depth * 64 / (rate * 15625), which is word * depth ppm
    // spread over rate cycles. Shift-and-add for the product, then restoring
    // division, in one 48-bit register.
    logic [12:0] depth_bits;
    logic [47:0] work;
    logic [4:0]  iteration;
    logic        dividing;

    logic [28:0] word;
    logic [25:0] divisor;
    logic [41:0] product;
    logic [26:0] shifted;
    logic        fits;
    logic [25:0] remainder;

    assign word      = {snap_nint, snap_frac};
    assign divisor   = 26'(snap_rate) * 26'd15625;
    assign product   = {work[40:0], 1'b0} + (depth_bits[12] ? {13'b0, word} : 42'b0);
    assign shifted   = {work[47:22], work[21]};
    assign fits      = shifted >= {1'b0, divisor};
    assign remainder = fits ? 26'(shifted - {1'b0, divisor}) : shifted[25:0];

    // transfer into tc
    typedef enum logic [1:0] {IDLE, COMPUTE, REQUEST, RELEASE} transfer_t;
    transfer_t   transfer;
    logic        unsent;
    logic        request;
    logic        ack;
    logic [1:0]  ack_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            transfer       <= IDLE;
            commit_pending <= 1'b0;
            unsent         <= 1'b1;
            request        <= 1'b0;
            ack_sync       <= '0;
            snap_nint      <= NINT_RESET;
            snap_frac      <= '0;
            snap_step      <= '0;
            snap_rate      <= RATE_RESET;
            snap_band      <= BAND_RESET;
            snap_override  <= 1'b0;
            snap_spread    <= 1'b0;
            depth_bits     <= '0;
            work           <= '0;
            iteration      <= '0;
            dividing       <= 1'b0;
        end else begin
            ack_sync <= {ack_sync[0], ack};

            if (commit_write)
                commit_pending <= 1'b1;

            // Whatever tc held is lost while its domain is in reset, so the
            // snapshot goes again once it is released.
            if (!run)
                unsent <= 1'b1;

            case (transfer)
                IDLE:
                    if (commit_pending) begin
                        commit_pending <= commit_write;
                        snap_nint      <= commit_nint;
                        snap_frac      <= commit_frac;
                        snap_rate      <= commit_rate;
                        snap_band      <= commit_band;
                        snap_override  <= commit_override;
                        snap_spread    <= commit_spread;
                        depth_bits     <= commit_depth;
                        work           <= '0;
                        iteration      <= '0;
                        dividing       <= 1'b0;
                        transfer       <= COMPUTE;
                    end else if (unsent && run && !ack_sync[1]) begin
                        request  <= 1'b1;
                        unsent   <= 1'b0;
                        transfer <= REQUEST;
                    end

                COMPUTE:
                    if (!dividing) begin
                        depth_bits <= {depth_bits[11:0], 1'b0};
                        if (iteration == 5'd12) begin
                            work      <= {product, 6'b0};
                            iteration <= '0;
                            dividing  <= 1'b1;
                        end else begin
                            work      <= {6'b0, product};
                            iteration <= iteration + 5'd1;
                        end
                    end else begin
                        work <= {remainder, work[20:0], fits};
                        if (iteration == 5'd21) begin
                            snap_step <= {work[20:0], fits};
                            unsent    <= 1'b1;
                            transfer  <= IDLE;
                        end else begin
                            iteration <= iteration + 5'd1;
                        end
                    end

                REQUEST:
                    if (!run) begin
                        request  <= 1'b0;
                        transfer <= IDLE;
                    end else if (ack_sync[1]) begin
                        request  <= 1'b0;
                        transfer <= RELEASE;
                    end

                RELEASE:
                    if (!ack_sync[1])
                        transfer <= IDLE;

                default:
                    transfer <= IDLE;
            endcase
        end
    end

    // tc side: the snapshot is held still from before request rises until
    // after ack is seen, so it is taken without synchronisers
    logic [1:0] request_sync;

    always_ff @(posedge tc or negedge tc_reset_n) begin
        if (!tc_reset_n) begin
            request_sync <= '0;
            ack          <= 1'b0;
            update       <= 1'b0;
            mode_change  <= 1'b0;
            nint         <= NINT_RESET;
            frac         <= '0;
            step         <= '0;
            rate         <= RATE_RESET;
            band         <= BAND_RESET;
            band_override <= 1'b0;
            spread       <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], request};
            update       <= 1'b0;
            mode_change  <= 1'b0;

            if (request_sync[1] && !ack) begin
                ack         <= 1'b1;
                update      <= 1'b1;
                mode_change <= snap_override != band_override || (snap_override && snap_band != band)
                               || snap_nint != nint || snap_frac != frac;
                nint        <= snap_nint;
                frac        <= snap_frac;
                step        <= snap_step;
                rate        <= snap_rate;
                band        <= snap_band;
                band_override <= snap_override;
                spread      <= snap_spread;
            end else if (!request_sync[1]) begin
                ack <= 1'b0;
            end
        end
    end

endmodule
