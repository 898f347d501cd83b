// Wake-up bench of the real-number model: a sine input from time zero, pd
// released during it, and vin, vout and pd written in the layout of an
// ngspice wrdata file so that the transistor reader serves both.
`timescale 1ns / 1ps

module model_wake;
    localparam real STEP_NS = 10.0;
    localparam real PI = 3.14159265358979;

    real vin = 0.0, vctrl = 0.0, vout;
    real hertz, amplitude, release_s, stop_s;
    bit pd = 1'b1;
    bit cmp_in_q, cmp_out_q;
    string path;

    epiqr_model #(.STEP_NS(STEP_NS)) model (
        .vin(vin), .vctrl(vctrl), .vctrl_int(1'b0), .code(8'd0), .pd(pd), .cmp_en(1'b0),
        .vout(vout), .cmp_in_q(cmp_in_q), .cmp_out_q(cmp_out_q)
    );

    initial begin
        int fd, last;
        real omega;
        if (!($value$plusargs("vd=%f", vctrl) && $value$plusargs("hertz=%f", hertz)
              && $value$plusargs("amplitude=%f", amplitude)
              && $value$plusargs("release=%f", release_s) && $value$plusargs("stop=%f", stop_s)
              && $value$plusargs("out=%s", path)))
            $fatal(1, "model_wake: needs +vd +hertz +amplitude +release +stop (V, Hz, s) and +out=FILE");
        if (!(hertz > 0.0 && release_s > 0.0 && stop_s > release_s))
            $fatal(1, "model_wake: bad tone or times");
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "model_wake: cannot write %0s", path);
        $fdisplay(fd, "time vin vout pd");

        // same time base as the tone bench: act 5 ns after each model step
        omega = 2.0 * PI * hertz * STEP_NS * 1e-9;
        last = $rtoi(stop_s / (STEP_NS * 1e-9));
        #5;
        for (int step = 0; step <= last; step++) begin
            // every step, so that the reader finds the release within one step
            $fdisplay(fd, "%.9e %.9e %.9e %0d", step * STEP_NS * 1e-9,
                      amplitude * $sin(omega * step), vout, pd);
            vin = amplitude * $sin(omega * (step + 1));
            #(STEP_NS);
        end
        $fclose(fd);
        $finish;
    end

    initial begin
        #1;
        #(release_s * 1e9 - 1.0) pd = 1'b0;
    end
endmodule
