// EPIQR test-mode phase meter. The XOR of the two comparator outputs is
// counted on the 10 MHz clock over exactly 64 periods of cmp_in, so the phase
// is 180 n_xor / n_period degrees. Rising edges of cmp_out and its level at
// each rising edge of cmp_in are checked as well, because a dead or inverted
// output would otherwise read near 90 degrees. The 39-bit frame is then
// shifted out MSB first on sdo while sdo_valid is high.
module phase_meter (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic cmp_in,
    input  logic cmp_out,
    output logic busy,
    output logic sdo,
    output logic sdo_valid
);

    localparam int PERIODS = 64;
    localparam int COUNT_BITS = 18;
    localparam int FRAME_BITS = 3 + 2 * COUNT_BITS;
    localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

    // reset: asynchronous assert, synchronous release
    logic rst_meta, rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
        else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

    // same XOR gate as in the transistor benches, ahead of the synchroniser
    logic xor_async;

    sg13g2_xor2_1 u_xor (.A(cmp_in), .B(cmp_out), .X(xor_async));

    // two-flop synchronisers, plus one more stage for edges
    logic [1:0] in_sync, out_sync, xor_sync, start_sync;
    logic in_last, out_last, start_last;

    // The start synchroniser resets to ones, so that a start held high
    // through reset is not taken as a rising edge on release.
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            in_sync    <= '0;
            out_sync   <= '0;
            xor_sync   <= '0;
            start_sync <= '1;
            in_last    <= 1'b0;
            out_last   <= 1'b0;
            start_last <= 1'b1;
        end else begin
            in_sync    <= {in_sync[0], cmp_in};
            out_sync   <= {out_sync[0], cmp_out};
            xor_sync   <= {xor_sync[0], xor_async};
            start_sync <= {start_sync[0], start};
            in_last    <= in_sync[1];
            out_last   <= out_sync[1];
            start_last <= start_sync[1];
        end

    logic in_level, out_level, xor_level, in_rise, out_rise, start_rise;

    assign in_level   = in_sync[1];
    assign out_level  = out_sync[1];
    assign xor_level  = xor_sync[1];
    assign in_rise    = in_level && !in_last;
    assign out_rise   = out_level && !out_last;
    assign start_rise = start_sync[1] && !start_last;

    // measurement
    typedef enum logic [2:0] {IDLE, ARM, WINDOW, LOAD, SHIFT} state_t;
    state_t state;

    logic [COUNT_BITS-1:0] elapsed, n_period, n_xor;
    logic [6:0] in_edges, out_edges, lead_edges;
    logic timeout;
    logic [FRAME_BITS-1:0] frame;
    logic [5:0] bits_left;

    logic no_output, leading, window_closes;

    assign no_output     = out_edges < 7'(PERIODS - 1) || out_edges > 7'(PERIODS + 1);
    assign leading       = lead_edges > 7'(PERIODS / 2);
    assign window_closes = in_rise && in_edges == 7'(PERIODS - 1);

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            state      <= IDLE;
            elapsed    <= '0;
            n_period   <= '0;
            n_xor      <= '0;
            in_edges   <= '0;
            out_edges  <= '0;
            lead_edges <= '0;
            timeout    <= 1'b0;
            frame      <= '0;
            bits_left  <= '0;
            busy       <= 1'b0;
            sdo_valid  <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start_rise) begin
                        state      <= ARM;
                        busy       <= 1'b1;
                        elapsed    <= '0;
                        n_period   <= '0;
                        n_xor      <= '0;
                        in_edges   <= '0;
                        out_edges  <= '0;
                        lead_edges <= '0;
                        timeout    <= 1'b0;
                    end

                // the window opens on the first rising edge of cmp_in
                ARM:
                    if (elapsed == COUNT_MAX) begin
                        timeout  <= 1'b1;
                        n_period <= COUNT_MAX;
                        state    <= LOAD;
                    end else begin
                        elapsed <= elapsed + 1'b1;
                        if (in_rise) begin
                            state    <= WINDOW;
                            n_period <= COUNT_BITS'(1);
                            n_xor    <= COUNT_BITS'(xor_level);
                        end
                    end

                // the cycle of the closing edge belongs to the next period
                WINDOW:
                    if (elapsed == COUNT_MAX) begin
                        timeout  <= 1'b1;
                        n_period <= COUNT_MAX;
                        state    <= LOAD;
                    end else begin
                        elapsed <= elapsed + 1'b1;
                        if (in_rise) begin
                            in_edges <= in_edges + 1'b1;
                            if (out_level)
                                lead_edges <= lead_edges + 1'b1;
                        end
                        if (out_rise && out_edges != '1)
                            out_edges <= out_edges + 1'b1;
                        if (window_closes) begin
                            state <= LOAD;
                        end else begin
                            n_period <= n_period + 1'b1;
                            n_xor    <= n_xor + COUNT_BITS'(xor_level);
                        end
                    end

                LOAD: begin
                    frame     <= {timeout, no_output, leading, n_period, n_xor};
                    bits_left <= 6'(FRAME_BITS);
                    sdo_valid <= 1'b1;
                    state     <= SHIFT;
                end

                SHIFT:
                    if (bits_left == 6'd1) begin
                        frame     <= '0;
                        bits_left <= '0;
                        sdo_valid <= 1'b0;
                        busy      <= 1'b0;
                        state     <= IDLE;
                    end else begin
                        frame     <= frame << 1;
                        bits_left <= bits_left - 1'b1;
                    end

                default:
                    state <= IDLE;
            endcase
        end

    assign sdo = frame[FRAME_BITS-1];

endmodule
