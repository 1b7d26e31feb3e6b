// -----------------------------------------------------------------------------
// band_trim.sv   binary search of the VCO band on DIV8 counts
// -----------------------------------------------------------------------------

module band_trim (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fdiv,
    input  logic [10:0] target,
    output logic [3:0]  band,
    output logic        done,
    output logic        no_clock,
    output logic        out_of_range
);

    localparam [3:0] WINDOW_LAST = 4'd9;
    localparam [3:0] HOLD_LAST   = 4'd5;
    localparam [8:0] MIN_COUNT   = 9'd250;
    localparam [3:0] MID_CODE    = 4'b1000;

    localparam [2:0] IDLE   = 3'd0;
    localparam [2:0] CLEAR  = 3'd1;
    localparam [2:0] COUNT  = 3'd2;
    localparam [2:0] HOLD   = 3'd3;
    localparam [2:0] DECIDE = 3'd4;

    logic       clear;
    logic       gate;

    // -------------------------------------------------------------------------
    // DIV8 domain
    // -------------------------------------------------------------------------

    logic       gate_meta;
    logic       gate_sync;
    logic [8:0] count;

    // The reference domain holds this domain in reset through clear between
    // windows, so a count never survives into the next window when DIV8 stops.
    always_ff @(posedge fdiv or posedge clear) begin
        if (clear) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
        end
    end

    always_ff @(posedge fdiv or posedge clear) begin
        if (clear)
            count <= '0;
        else if (gate_sync && count != 9'h1ff)
            count <= count + 9'd1;
    end

    // -------------------------------------------------------------------------
    // Synchronisers into the reference domain
    // -------------------------------------------------------------------------

    logic start_meta;
    logic start_sync;
    logic start_last;
    logic ack_meta;
    logic ack;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
            ack_meta   <= 1'b0;
            ack        <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
            ack_meta   <= gate_sync;
            ack        <= ack_meta;
        end
    end

    wire start_edge = start_sync & ~start_last;

    // -------------------------------------------------------------------------
    // Decision on the held count
    // -------------------------------------------------------------------------

    logic [2:0]  state;
    logic [3:0]  tick;
    logic [3:0]  probe;
    logic [3:0]  kept;
    logic [10:0] goal;
    logic [8:0]  measured;
    logic [8:0]  count_above;
    logic [8:0]  count_below;
    logic        below_seen;
    logic        zero_window;

    wire [10:0] quarters = {measured, 2'b00};
    wire        above    = quarters > goal;
    wire        short    = measured < MIN_COUNT;

    // bracketing codes once the last trial is decided
    wire [3:0]  upper_code  = zero_window ? 4'd0 : (above ? band : kept);
    wire [8:0]  upper_count = (zero_window || above) ? measured : count_above;
    wire [8:0]  lower_count = (zero_window || above) ? count_below : measured;
    wire        lower_seen  = below_seen | ~above;

    wire [10:0] upper_distance = {upper_count, 2'b00} - goal;
    wire [10:0] lower_distance = goal - {lower_count, 2'b00};
    wire        upper_nearer   = upper_distance <= lower_distance;

    // -------------------------------------------------------------------------
    // Search sequence
    // -------------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            tick         <= 4'd0;
            clear        <= 1'b1;
            gate         <= 1'b0;
            probe        <= MID_CODE;
            kept         <= 4'd0;
            goal         <= 11'd0;
            measured     <= 9'd0;
            count_above  <= 9'd0;
            count_below  <= 9'd0;
            below_seen   <= 1'b0;
            zero_window  <= 1'b0;
            band         <= MID_CODE;
            done         <= 1'b0;
            no_clock     <= 1'b0;
            out_of_range <= 1'b0;
        end else if (start_edge) begin
            state        <= CLEAR;
            tick         <= 4'd0;
            clear        <= 1'b1;
            gate         <= 1'b0;
            probe        <= MID_CODE;
            kept         <= 4'd0;
            goal         <= target;
            below_seen   <= 1'b0;
            zero_window  <= 1'b0;
            band         <= MID_CODE;
            done         <= 1'b0;
            no_clock     <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            case (state)
                CLEAR: begin
                    clear <= 1'b0;
                    gate  <= 1'b1;
                    tick  <= 4'd0;
                    state <= COUNT;
                end

                COUNT: begin
                    tick <= tick + 4'd1;
                    if (tick == WINDOW_LAST) begin
                        gate  <= 1'b0;
                        tick  <= 4'd0;
                        state <= HOLD;
                    end
                end

                // The count is held once the synchronised enable is seen low
                // here. If it stays high, DIV8 stopped inside the window.
                HOLD: begin
                    tick <= tick + 4'd1;
                    if (!ack) begin
                        measured <= count;
                        state    <= DECIDE;
                    end else if (tick == HOLD_LAST) begin
                        clear    <= 1'b1;
                        band     <= MID_CODE;
                        no_clock <= 1'b1;
                        done     <= 1'b1;
                        state    <= IDLE;
                    end
                end

                DECIDE: begin
                    clear <= 1'b1;
                    state <= CLEAR;

                    if (short) begin
                        band     <= MID_CODE;
                        no_clock <= 1'b1;
                        done     <= 1'b1;
                        state    <= IDLE;
                    end else if (zero_window) begin
                        if (quarters < goal) begin
                            band         <= 4'd0;
                            out_of_range <= 1'b1;
                        end else begin
                            band <= upper_nearer ? 4'd0 : 4'd1;
                        end
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        if (above) begin
                            kept        <= band;
                            count_above <= measured;
                        end else begin
                            count_below <= measured;
                            below_seen  <= 1'b1;
                        end

                        if (!probe[0]) begin
                            probe <= probe >> 1;
                            band  <= (above ? band : kept) | (probe >> 1);
                        end else if (upper_code == 4'd0) begin
                            // Code 0 has not been counted yet: a fifth window
                            band        <= 4'd0;
                            zero_window <= 1'b1;
                        end else if (!lower_seen) begin
                            band         <= 4'd15;
                            out_of_range <= 1'b1;
                            done         <= 1'b1;
                            state        <= IDLE;
                        end else begin
                            band  <= upper_nearer ? upper_code : upper_code + 4'd1;
                            done  <= 1'b1;
                            state <= IDLE;
                        end
                    end
                end

                default: begin
                    clear <= 1'b1;
                    gate  <= 1'b0;
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
