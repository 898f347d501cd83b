// Reset test of the phase meter in Icarus: unknown outputs after reset
`timescale 1ns / 1ps

module reset_tb;

    localparam real CLOCK_NS = 100.0;
    localparam real HALF_PERIOD_NS = 12.407e3;
    localparam real LAG_NS = 4.1e3;
    localparam int FRAME_BITS = 39;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic cmp_in = 1'bx;
    logic cmp_out = 1'bx;
    logic busy, sdo, sdo_valid;

    always #(CLOCK_NS / 2) clk = !clk;

    phase_meter meter (
        .clk(clk), .rst_n(rst_n), .start(start),
        .cmp_in(cmp_in), .cmp_out(cmp_out),
        .busy(busy), .sdo(sdo), .sdo_valid(sdo_valid)
    );

    // Inputs are unknown or toggle at random while reset is asserted, and are
    // squares of about 40 kHz with a lag while it is released.
    bit inputs_known = 1'b0;
    bit square = 1'b0;
    int seed = 7;

    initial forever begin
        #(HALF_PERIOD_NS);
        square = !square;
    end

    initial forever begin
        #(37.1);
        if (!inputs_known) begin
            cmp_in  = ($urandom(seed) % 3 == 0) ? 1'bx : $urandom(seed) % 2;
            cmp_out = ($urandom(seed) % 3 == 0) ? 1'bx : $urandom(seed) % 2;
            start   = ($urandom(seed) % 3 == 0) ? 1'bx : $urandom(seed) % 2;
        end
    end

    always @(square)
        if (inputs_known)
            cmp_in = square;

    always @(cmp_in)
        if (inputs_known)
            cmp_out <= #(LAG_NS) cmp_in;

    // unknown output bits, counted every clock from the first release
    bit counting = 1'b0;
    int x_outputs = 0;
    int cycles = 0;
    int frames = 0;
    int bits_seen = 0;

    function automatic int unknown(input logic value);
        return value === 1'bx || value === 1'bz;
    endfunction

    always @(negedge clk)
        if (counting) begin
            x_outputs += unknown(busy) + unknown(sdo_valid) + unknown(sdo);
            cycles++;
            if (sdo_valid === 1'b1)
                bits_seen++;
            else begin
                frames += bits_seen == FRAME_BITS;
                bits_seen = 0;
            end
        end

    task automatic assert_reset(input real hold_ns);
        rst_n = 1'b0;
        inputs_known = 1'b0;
        #(hold_ns);
    endtask

    // release off the clock grid, with the inputs known from then on
    task automatic release_reset();
        start = 1'b0;
        cmp_in = square;
        cmp_out = square;
        inputs_known = 1'b1;
        rst_n = 1'b1;
        counting = 1'b1;
    endtask

    task automatic pulse_start();
        #(21.9);
        start = 1'b1;
        #(5 * CLOCK_NS);
        start = 1'b0;
    endtask

    initial begin
        // power-up with everything unknown
        #(312.0);
        assert_reset(1705.3);
        release_reset();
        repeat (50)
            @(posedge clk);

        // reset in the window
        pulse_start();
        #(20 * 2 * HALF_PERIOD_NS + 6.6);
        assert_reset(433.3);
        release_reset();
        repeat (50)
            @(posedge clk);

        // reset in the frame
        pulse_start();
        wait (sdo_valid === 1'b1);
        repeat (10)
            @(posedge clk);
        #(71.7);
        assert_reset(5 * CLOCK_NS + 49.9);
        release_reset();
        repeat (50)
            @(posedge clk);

        // one whole measurement after the last reset
        pulse_start();
        wait (sdo_valid === 1'b1);
        wait (sdo_valid === 1'b0);
        repeat (50)
            @(posedge clk);

        if (frames != 1)
            $fatal(1, "reset_tb: %0d whole frames after the last reset, expected one", frames);
        $display("cycles checked: %0d, whole frames: %0d", cycles, frames);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

    initial begin
        #(20e6);
        $fatal(1, "reset_tb: watchdog expired");
    end

endmodule
