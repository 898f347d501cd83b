// Tone bench of the real-number model. Each line of the tone list starts one
// model with its own control and sine input; after the settling time the
// phase and gain of vout against vin are read by correlation over two
// successive windows of whole periods, so that the caller can check settling.
`timescale 1ns / 1ps

module model_tones #(
    parameter int TONES = 1
);
    localparam real STEP_NS = 10.0;
    localparam real PI = 3.14159265358979;

    real vd[TONES], hertz[TONES], settle_s[TONES];
    int periods[TONES];
    int code[TONES];
    int finished = 0;

    // tone list: vd hertz settle_s periods, and a DAC code that takes the
    // place of vd when a fifth field is given
    initial begin
        string path, line, rest;
        int fd, fields, count, number, whole, given;
        real a, b, c;
        if (!$value$plusargs("tones=%s", path))
            $fatal(1, "model_tones: no +tones=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_tones: cannot open %0s", path);
        count = 0;
        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            given = -1;
            fields = $sscanf(line, "%f %f %f %d %d %s", a, b, c, whole, given, rest);
            if (fields <= 0)
                continue;
            if (!(fields == 4 || (fields == 5 && given >= 0 && given <= 255))
                || !(b > 0.0) || !(c >= 0.0) || whole < 1)
                $fatal(1, "model_tones: %0s:%0d: expected 'vd hertz settle_s periods [code]': %0s", path, number, line);
            if (fields == 4 && $sscanf(line, "%f %f %f %d %s", a, b, c, whole, rest) != 4)
                $fatal(1, "model_tones: %0s:%0d: expected 'vd hertz settle_s periods [code]': %0s", path, number, line);
            if (count >= TONES)
                $fatal(1, "model_tones: %0s holds more than %0d tones", path, TONES);
            vd[count] = a;
            hertz[count] = b;
            settle_s[count] = c;
            periods[count] = whole;
            code[count] = given;
            count++;
        end
        $fclose(fd);
        if (count != TONES)
            $fatal(1, "model_tones: %0s holds %0d tones, expected %0d", path, count, TONES);
    end

    for (genvar i = 0; i < TONES; i++) begin : tone
        real vin = 0.0;
        real vctrl = 0.0;
        bit use_code = 1'b0;
        bit [7:0] code_bits = 8'd0;
        real vout;
        bit cmp_in_q, cmp_out_q;

        epiqr_model #(.STEP_NS(STEP_NS)) model (
            .vin(vin), .vctrl(vctrl), .vctrl_int(use_code), .code(code_bits),
            .pd(1'b0), .cmp_en(1'b0),
            .vout(vout), .cmp_in_q(cmp_in_q), .cmp_out_q(cmp_out_q)
        );

        // The model steps at 10 ns, 20 ns, ... and the bench acts 5 ns after
        // each step: it reads the output of that step and sets the input for
        // the next, so that input and output samples share one time base.
        initial begin
            real omega, angle, sine[2], cosine[2], phase, gain;
            int start, length, window;
            #1;
            vctrl = vd[i];
            use_code = code[i] >= 0;
            code_bits = use_code ? code[i] : 0;
            omega = 2.0 * PI * hertz[i] * STEP_NS * 1e-9;
            start = $rtoi($ceil(settle_s[i] / (STEP_NS * 1e-9)));
            length = $rtoi(periods[i] / (hertz[i] * STEP_NS * 1e-9) + 0.5);
            sine = '{0.0, 0.0};
            cosine = '{0.0, 0.0};
            #4;
            for (int step = 0; step < start + 2 * length; step++) begin
                if (step >= start) begin
                    window = (step - start) / length;
                    angle = omega * step;
                    sine[window] += vout * $sin(angle);
                    cosine[window] += vout * $cos(angle);
                end
                vin = $sin(omega * (step + 1));
                #(STEP_NS);
            end

            // vout = gain sin(angle + phase)
            for (int w = 0; w < 2; w++) begin
                phase = $atan2(cosine[w], sine[w]) * 180.0 / PI;
                if (phase > 90.0)
                    phase -= 360.0;
                gain = 2.0 * $sqrt(sine[w] ** 2 + cosine[w] ** 2) / length;
                $display("tone %0d window %0d vd %.9e hertz %.9e phase_deg %.9f gain %.12f",
                         i, w, vd[i], hertz[i], phase, gain);
            end
            finished++;
        end
    end

    initial begin
        wait (finished == TONES);
        $finish;
    end
endmodule
