// Self-checking testbench of the phase meter around the real-number model
`timescale 1ns / 1ps

module logic_tb;

    localparam real PI = 3.141592653589793;
    localparam real AMPLITUDE = 0.5;
    localparam real CLOCK_NS = 100.0;
    // A tone change settles for 400 us, 14 time constants of the all-pass at
    // VCTRL = 40 mV, before a measurement starts.
    localparam real SETTLE_NS = 400e3;
    localparam real TOLERANCE_DEG = 3.0;
    localparam int PERIODS = 64;
    localparam int FRAME_BITS = 39;
    localparam int COUNT_MAX = 2**18 - 1;

    // clock and meter
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic busy, sdo, sdo_valid;

    always #(CLOCK_NS / 2) clk = !clk;

    // shifter model
    real vin = 0.0;
    real vctrl = 0.1265;
    bit pd = 1'b0;
    bit cmp_en = 1'b1;
    real vout;
    bit cmp_in_q, cmp_out_q;

    epiqr_model shifter (
        .vin(vin), .vctrl(vctrl), .vctrl_int(1'b0), .code(8'd0), .pd(pd), .cmp_en(cmp_en),
        .vout(vout), .cmp_in_q(cmp_in_q), .cmp_out_q(cmp_out_q)
    );

    // faults of the output comparator
    typedef enum {NORMAL, STUCK_LOW, STUCK_HIGH, INVERTED} output_mode_t;
    output_mode_t output_mode = NORMAL;
    logic meter_out;

    always_comb
        case (output_mode)
            STUCK_LOW:  meter_out = 1'b0;
            STUCK_HIGH: meter_out = 1'b1;
            INVERTED:   meter_out = !cmp_out_q;
            default:    meter_out = cmp_out_q;
        endcase

    phase_meter meter (
        .clk(clk), .rst_n(rst_n), .start(start),
        .cmp_in(cmp_in_q), .cmp_out(meter_out),
        .busy(busy), .sdo(sdo), .sdo_valid(sdo_valid)
    );

    // Tone at half a model step off the model's grid, so that the model never
    // reads vin in the time step that writes it.
    real hertz = 10e3;
    real tone_start = 0.0;
    bit tone_on = 1'b0;

    initial begin
        #5;
        forever begin
            vin = tone_on ? AMPLITUDE * $sin(2.0 * PI * hertz * ($realtime - tone_start) * 1e-9) : 0.0;
            #10;
        end
    end

    // model phase from the zero crossings of vin and vout
    bit measuring = 1'b0;
    real lag_sum;
    int lag_count;
    real vin_last, vout_last, time_last;
    real in_rise_at = -1.0, in_fall_at = -1.0;

    function automatic real crossing(input real earlier, input real later, input real earlier_time);
        return earlier_time + 10.0 * earlier / (earlier - later);
    endfunction

    // One direction of crossings: the lag of vout is taken from the latest vin
    // crossing in the same direction that is not later than it.
    task automatic track(input bit rising, inout real in_at);
        bit in_crosses, out_crosses;
        real in_time, out_time, reference;
        in_crosses  = rising ? (vin_last <= 0.0 && vin > 0.0) : (vin_last > 0.0 && vin <= 0.0);
        out_crosses = rising ? (vout_last <= 0.0 && vout > 0.0) : (vout_last > 0.0 && vout <= 0.0);
        in_time  = in_crosses  ? crossing(vin_last, vin, time_last) : 0.0;
        out_time = out_crosses ? crossing(vout_last, vout, time_last) : 0.0;
        if (out_crosses) begin
            reference = (in_crosses && in_time <= out_time) ? in_time : in_at;
            if (measuring && reference >= 0.0) begin
                lag_sum += out_time - reference;
                lag_count++;
            end
        end
        if (in_crosses)
            in_at = in_time;
    endtask

    initial begin
        #7;
        forever begin
            vin_last = vin;
            vout_last = vout;
            time_last = $realtime;
            #10;
            track(1'b1, in_rise_at);
            track(1'b0, in_fall_at);
        end
    end

    function automatic real model_phase();
        return lag_count > 0 ? 360.0 * hertz * 1e-9 * lag_sum / lag_count : -1.0;
    endfunction

    // frame receiver and protocol checks
    logic [FRAME_BITS-1:0] shift_register, frame;
    int bits_seen = 0;
    int frames = 0;
    int partial_frames = 0;
    int protocol_errors = 0;

    always @(negedge clk) begin
        // Icarus misreads $isunknown of a concatenation, so each output is tested alone.
        if ($isunknown(busy) || $isunknown(sdo_valid) || (sdo_valid && $isunknown(sdo)))
            protocol_errors++;
        if (sdo_valid === 1'b1) begin
            shift_register = {shift_register[FRAME_BITS-2:0], sdo};
            bits_seen++;
            if (busy !== 1'b1)
                protocol_errors++;
        end else if (bits_seen != 0) begin
            if (bits_seen == FRAME_BITS) begin
                frame = shift_register;
                frames++;
                if (busy !== 1'b0)
                    protocol_errors++;
            end else begin
                partial_frames++;
            end
            bits_seen = 0;
        end
    end

    // case bookkeeping
    string case_name;
    bit case_failed;
    string failed_cases[$];
    real code_err_deg = 0.0;
    int phase_cases = 0;

    task automatic begin_case(input string name);
        case_name = name;
        case_failed = 1'b0;
        protocol_errors = 0;
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            $display("  %s: %s", case_name, what);
            case_failed = 1'b1;
        end
    endtask

    task automatic end_case(input string summary);
        check(protocol_errors == 0,
              $sformatf("%0d cycles with an unknown output or sdo_valid outside busy", protocol_errors));
        $display("%-20s %s  %s", case_name, summary, case_failed ? "FAIL" : "pass");
        if (case_failed)
            failed_cases.push_back(case_name);
    endtask

    // stimulus helpers
    task automatic set_tone(input real millivolts, input real kilohertz);
        vctrl = millivolts * 1e-3;
        hertz = kilohertz * 1e3;
        tone_start = $realtime;
        tone_on = 1'b1;
    endtask

    // a start pulse of five clocks, off the clock grid
    task automatic pulse_start();
        #(13.7);
        start = 1'b1;
        #(5 * CLOCK_NS);
        start = 1'b0;
    endtask

    // Start one measurement and wait for its frame; cycles counts the clocks
    // from the start pulse to the first bit.
    task automatic measure(output bit got_frame, output int cycles);
        int frames_before;
        frames_before = frames;
        lag_sum = 0.0;
        lag_count = 0;
        measuring = 1'b1;
        pulse_start();
        cycles = 0;
        while (sdo_valid !== 1'b1 && cycles < COUNT_MAX + 1000) begin
            @(posedge clk);
            cycles++;
        end
        measuring = 1'b0;
        repeat (FRAME_BITS + 2)
            @(posedge clk);
        got_frame = frames == frames_before + 1;
        check(got_frame, $sformatf("%0d frames, expected one", frames - frames_before));
    endtask

    function automatic string fields(input logic [FRAME_BITS-1:0] bits);
        return $sformatf("flags %b%b%b  n_period %0d  n_xor %0d",
                         bits[38], bits[37], bits[36], bits[35:18], bits[17:0]);
    endfunction

    function automatic real expected_period();
        return PERIODS * 1e9 / (hertz * CLOCK_NS);
    endfunction

    function automatic bit period_close();
        real difference;
        difference = frame[35:18] - expected_period();
        return difference <= 2.0 && difference >= -2.0;
    endfunction

    function automatic real code_deg(input logic [FRAME_BITS-1:0] bits);
        return bits[35:18] == 0 ? -1.0 : 180.0 * bits[17:0] / bits[35:18];
    endfunction

    // frame of a good output: no flag, 64 periods, code within tolerance
    task automatic check_phase(input bit got_frame);
        real model, code, error;
        model = model_phase();
        code = code_deg(frame);
        error = got_frame ? (code > model ? code - model : model - code) : 180.0;
        check(lag_count >= 2 * PERIODS, $sformatf("model phase from %0d crossings", lag_count));
        check(frame[38:36] == 3'b000, "a flag is raised");
        check(got_frame && period_close(),
              $sformatf("n_period %0d, expected %.1f", frame[35:18], expected_period()));
        check(error <= TOLERANCE_DEG, $sformatf("code %.2f deg against model %.2f deg", code, model));
        phase_cases++;
        if (error > code_err_deg)
            code_err_deg = error;
        end_case($sformatf("%s  model %7.2f deg  code %7.2f deg  error %.2f deg",
                           fields(frame), model, code, error));
    endtask

    // cases
    task automatic phase_case(input string name, input real millivolts, input real kilohertz);
        bit got_frame;
        int cycles;
        begin_case(name);
        output_mode = NORMAL;
        cmp_en = 1'b1;
        set_tone(millivolts, kilohertz);
        #(SETTLE_NS);
        measure(got_frame, cycles);
        check_phase(got_frame);
    endtask

    task automatic output_case(input string name, input output_mode_t mode, input real kilohertz,
                               input logic [2:0] flags);
        bit got_frame;
        int cycles;
        begin_case(name);
        output_mode = mode;
        cmp_en = 1'b1;
        set_tone(126.5, kilohertz);
        #(SETTLE_NS);
        measure(got_frame, cycles);
        check(got_frame && frame[38:36] == flags, $sformatf("flags %b, expected %b", frame[38:36], flags));
        check(got_frame && period_close(),
              $sformatf("n_period %0d, expected %.1f", frame[35:18], expected_period()));
        end_case(fields(frame));
        output_mode = NORMAL;
    endtask

    task automatic no_input_case();
        bit got_frame;
        int cycles;
        begin_case("no_input");
        tone_on = 1'b0;
        cmp_en = 1'b0;
        #(10 * CLOCK_NS);
        measure(got_frame, cycles);
        check(got_frame && frame == {3'b110, 18'(COUNT_MAX), 18'd0},
              "expected timeout, no_output and n_period at full scale");
        check(cycles >= COUNT_MAX && cycles <= COUNT_MAX + 10,
              $sformatf("frame after %0d clocks", cycles));
        end_case($sformatf("%s  frame after %0d clocks", fields(frame), cycles));
        cmp_en = 1'b1;
    endtask

    // start pulses in the window and in the frame must change nothing
    task automatic start_while_busy_case();
        int frames_before, busy_cycles;
        begin_case("start_while_busy");
        output_mode = NORMAL;
        set_tone(126.5, 37.3);
        #(SETTLE_NS);
        frames_before = frames;
        lag_sum = 0.0;
        lag_count = 0;
        measuring = 1'b1;
        pulse_start();
        #(20e3);
        check(busy === 1'b1, "not busy in the window");
        pulse_start();
        wait (sdo_valid === 1'b1);
        measuring = 1'b0;
        repeat (5)
            @(posedge clk);
        pulse_start();
        wait (busy === 1'b0);
        busy_cycles = 0;
        repeat (2000) begin
            @(posedge clk);
            busy_cycles += busy === 1'b1;
        end
        check(frames == frames_before + 1, $sformatf("%0d frames, expected one", frames - frames_before));
        check(busy_cycles == 0, $sformatf("busy again for %0d clocks", busy_cycles));
        check_phase(frames == frames_before + 1);
    endtask

    // Reset asserted off the clock grid, in the window or in the frame. Every
    // output must clear at once, and the next measurement must be whole.
    task automatic reset_case(input string name, input bit in_frame);
        int frames_before, partial_before, busy_cycles, cycles;
        bit got_frame;
        begin_case(name);
        output_mode = NORMAL;
        set_tone(126.5, 41.9);
        #(SETTLE_NS);
        frames_before = frames;
        partial_before = partial_frames;
        pulse_start();
        if (in_frame) begin
            wait (sdo_valid === 1'b1);
            repeat (12)
                @(posedge clk);
        end else begin
            #(30 * 1e9 / hertz);
        end
        #(31.3);
        rst_n = 1'b0;
        #1;
        check(busy === 1'b0 && sdo_valid === 1'b0 && sdo === 1'b0, "outputs not cleared by reset");
        #(347.9);
        rst_n = 1'b1;
        busy_cycles = 0;
        repeat (3000) begin
            @(posedge clk);
            busy_cycles += busy === 1'b1;
        end
        check(busy_cycles == 0, $sformatf("busy for %0d clocks after reset", busy_cycles));
        check(frames == frames_before, "a whole frame came out across the reset");
        check(partial_frames == partial_before + in_frame,
              $sformatf("%0d partial frames", partial_frames - partial_before));
        measure(got_frame, cycles);
        check_phase(got_frame);
    endtask

    // A start held high through reset is no rising edge. It starts a
    // measurement before the reset, and none may follow the release.
    task automatic start_held_case();
        int busy_cycles, cycles;
        bit got_frame;
        begin_case("start_held_at_reset");
        output_mode = NORMAL;
        set_tone(126.5, 43.1);
        #(SETTLE_NS);
        #(13.7);
        start = 1'b1;
        #(1031.3);
        rst_n = 1'b0;
        #(347.9);
        rst_n = 1'b1;
        busy_cycles = 0;
        repeat (200) begin
            @(posedge clk);
            busy_cycles += busy === 1'b1;
        end
        start = 1'b0;
        check(busy_cycles == 0, $sformatf("busy for %0d clocks after the release", busy_cycles));
        #(1000.0);
        measure(got_frame, cycles);
        check_phase(got_frame);
    endtask

    // run
    initial begin
        #(1234.5);
        rst_n = 1'b1;
        #(10 * CLOCK_NS);

        phase_case("phase_400mV_6k1",    400.0,  6.1);
        phase_case("phase_400mV_23k3",   400.0,  23.3);
        phase_case("phase_250mV_61k3",   250.0,  61.3);
        phase_case("phase_126mV_13k7",   126.5,  13.7);
        phase_case("phase_126mV_22k3",   126.5,  22.3);
        phase_case("phase_40mV_9k3",     40.0,   9.3);
        phase_case("phase_40mV_31k7",    40.0,   31.7);
        phase_case("phase_40mV_77k3",    40.0,   77.3);

        output_case("stuck_low_10k",  STUCK_LOW,  10.03, 3'b010);
        output_case("stuck_low_40k",  STUCK_LOW,  40.07, 3'b010);
        output_case("stuck_high_10k", STUCK_HIGH, 10.03, 3'b011);
        output_case("stuck_high_40k", STUCK_HIGH, 40.07, 3'b011);
        output_case("inverted_10k",   INVERTED,   10.03, 3'b001);
        output_case("inverted_40k",   INVERTED,   40.07, 3'b001);

        start_while_busy_case();
        reset_case("reset_in_window", 1'b0);
        reset_case("reset_in_frame",  1'b1);
        start_held_case();
        no_input_case();

        // no phase case, no code error
        if (phase_cases == 0) begin
            code_err_deg = 180.0;
            failed_cases.push_back("no_phase_case");
        end

        foreach (failed_cases[i])
            $display("failed case %s", failed_cases[i]);
        $display("failures = %0d", failed_cases.size());
        $display("code_err_deg = %.3f", code_err_deg);
        $finish;
    end

    // the whole run takes about 100 ms of simulated time
    initial begin
        #(300e6);
        $fatal(1, "logic_tb: watchdog expired in case %s", case_name);
    end

endmodule
