// EPIQR real-number model: the all-pass loop with the real quads and a one-pole
// OTA, stepped in discrete time, with power-down, wake-up and the test-mode
// comparators, driven from the control pins or from the control DAC's code.
// Parameters come from a file of "name value" lines in SI units,
// given as +epiqr_params=FILE and written by the model bench for each corner.
`timescale 1ns / 1ps

module epiqr_model #(
    parameter real STEP_NS = 10.0
) (
    input  real vin,        // inp - inn
    input  real vctrl,      // vctrlp - vctrln at the pins
    input  bit  vctrl_int,  // the control DAC drives VCTRL
    input  bit  [7:0] code, // control DAC code
    input  bit  pd,
    input  bit  cmp_en,
    output real vout,       // outp - outn
    output bit  cmp_in_q,
    output bit  cmp_out_q
);

    // block figures
    real k;          // quad transconductance parameter, A/V^2
    real v0;         // designed quad offset, V
    real vov;        // quad overdrive at the operating point, V
    real c1, c2;     // input and feedback capacitors, F
    real ctot;       // all capacitance at a summing node, F
    real a0;         // loaded OTA DC gain
    real wt;         // loaded OTA unity-gain frequency, rad/s
    real t_bias;     // pd release until the OTA drives, s
    real vd0;        // control DAC at code 0, V
    real vdac_ratio; // control DAC step ratio, Vd = vd0 vdac_ratio^code

    initial begin
        string path;
        if (!$value$plusargs("epiqr_params=%s", path))
            $fatal(1, "epiqr_model: no +epiqr_params=FILE");
        read_params(path);
    end

    localparam int PARAMS = 11;

    function automatic string param_name(input int index);
        case (index)
            0: return "k";
            1: return "v0";
            2: return "vov";
            3: return "c1";
            4: return "c2";
            5: return "ctot";
            6: return "a0";
            7: return "wt";
            8: return "t_bias";
            9: return "vd0";
            default: return "vdac_ratio";
        endcase
    endfunction

    task automatic read_params(input string path);
        int fd, fields, index, number;
        string line, name, rest;
        real value;
        real values[PARAMS];
        bit seen[PARAMS];
        byte first;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "epiqr_model: cannot open %0s", path);
        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;

            // blank and comment lines
            first = " ";
            for (int i = 0; i < line.len(); i++)
                if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") begin
                    first = line[i];
                    break;
                end
            if (first == " " || first == "#")
                continue;

            // exactly a name and a number, nothing after
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields != 2)
                $fatal(1, "epiqr_model: %0s:%0d: expected 'name value': %0s", path, number, line);
            index = -1;
            for (int i = 0; i < PARAMS; i++)
                if (name == param_name(i))
                    index = i;
            if (index < 0)
                $fatal(1, "epiqr_model: %0s:%0d: unknown parameter %0s", path, number, name);
            if (seen[index])
                $fatal(1, "epiqr_model: %0s:%0d: %0s given twice", path, number, name);
            seen[index] = 1;
            values[index] = value;
        end
        $fclose(fd);

        for (int i = 0; i < PARAMS; i++)
            if (!seen[i])
                $fatal(1, "epiqr_model: %0s has no %0s", path, param_name(i));
        k = values[0];
        v0 = values[1];
        vov = values[2];
        c1 = values[3];
        c2 = values[4];
        ctot = values[5];
        a0 = values[6];
        wt = values[7];
        t_bias = values[8];
        vd0 = values[9];
        vdac_ratio = values[10];

        // written so that a NaN fails too
        if (!(k > 0.0 && k < 1e-3))
            $fatal(1, "epiqr_model: %0s: k = %g A/V^2 is out of range", path, k);
        if (!(v0 > -0.1 && v0 < 0.1))
            $fatal(1, "epiqr_model: %0s: v0 = %g V is out of range", path, v0);
        if (!(vov > 0.0 && vov < 5.0))
            $fatal(1, "epiqr_model: %0s: vov = %g V is out of range", path, vov);
        if (!(c1 > 0.0 && c1 < 1e-9 && c2 > 0.0 && c2 < 1e-9))
            $fatal(1, "epiqr_model: %0s: c1 = %g F or c2 = %g F is out of range", path, c1, c2);
        if (!(ctot >= c1 + c2 && ctot < 1e-9))
            $fatal(1, "epiqr_model: %0s: ctot = %g F is out of range (at least c1 + c2)", path, ctot);
        if (!(a0 > 1.0 && a0 < 1e12))
            $fatal(1, "epiqr_model: %0s: a0 = %g is out of range", path, a0);
        if (!(wt > 0.0 && wt < 1e12))
            $fatal(1, "epiqr_model: %0s: wt = %g rad/s is out of range", path, wt);
        if (!(t_bias >= 0.0 && t_bias < 1e-3))
            $fatal(1, "epiqr_model: %0s: t_bias = %g s is out of range", path, t_bias);
        if (!(vd0 > 0.0 && vd0 < 0.2))
            $fatal(1, "epiqr_model: %0s: vd0 = %g V is out of range", path, vd0);
        if (!(vdac_ratio > 1.0 && vdac_ratio < 1.1))
            $fatal(1, "epiqr_model: %0s: vdac_ratio = %g is out of range", path, vdac_ratio);
    endtask

    // Loop with the real quads, A(s) = A0 / (1 + s A0 / wt):
    //   H(s) = (G - s C1) / ((G + s C2) + (Gs + s Ctot) / A(s)),  G = K (Vd - V0),  Gs = 4 K Vov
    //        = (b0 + b1 s) / (d0 + d1 s + d2 s^2)
    // stepped with the bilinear transform s = (2 / T) (z - 1) / (z + 1).
    real g, gs, b0, b1, d0, d1, d2;
    real n0, n1, n2, m0, m1, m2;
    real x1, x2, y1, y2;
    real t_step;
    real vd_now;

    function automatic void coefficients(input real vd);
        real two_t;
        g  = k * (vd - v0);
        gs = 4.0 * k * vov;
        b0 = g;
        b1 = -c1;
        d0 = g + gs / a0;
        d1 = c2 + ctot / a0 + gs / wt;
        d2 = ctot / wt;

        two_t = 2.0 / t_step;
        n0 = b0 + b1 * two_t;
        n1 = 2.0 * b0;
        n2 = b0 - b1 * two_t;
        m0 = d0 + d1 * two_t + d2 * two_t * two_t;
        m1 = 2.0 * d0 - 2.0 * d2 * two_t * two_t;
        m2 = d0 - d1 * two_t + d2 * two_t * two_t;
    endfunction

    // control from the pins or the DAC's geometric law
    function automatic real vd_control();
        return vctrl_int ? vd0 * $pow(vdac_ratio, code) : vctrl;
    endfunction

    // power-down, then the bias delay, then the all-pass from balance
    real released_at;
    bit held, running;

    initial begin
        t_step = STEP_NS * 1e-9;
        vout = 0.0;
        x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
        held = 1;
        running = 0;
        released_at = 0.0;
        vd_now = 0.0;
    end

    // The release is taken at the first step that sees pd low, never from an
    // event on pd, which could fall in the same time slot as a step in either
    // order.
    always #(STEP_NS) begin
        if (pd) begin
            held = 1;
            running = 0;
        end else if (held) begin
            held = 0;
            released_at = $realtime * 1e-9;
        end

        // The output and the summing nodes are held in balance until the OTA
        // drives, while C1 follows the input. The loop therefore starts with
        // the present input in its history and the output at zero, not from
        // a step of the whole input.
        if (!pd && !running && $realtime * 1e-9 - released_at >= t_bias) begin
            running = 1;
            x1 = vin; x2 = vin; y1 = 0.0; y2 = 0.0;
            coefficients(vd_control());
            vd_now = vd_control();
        end

        if (running) begin
            // the coefficients change only with the control
            if (vd_control() != vd_now) begin
                coefficients(vd_control());
                vd_now = vd_control();
            end
            vout = (n0 * vin + n1 * x1 + n2 * x2 - m1 * y1 - m2 * y2) / m0;
            x2 = x1; x1 = vin;
            y2 = y1; y1 = vout;
        end else begin
            vout = 0.0;
        end
    end

    // test-mode comparators, low when off
    assign cmp_in_q  = cmp_en && !pd && vin > 0.0;
    assign cmp_out_q = cmp_en && !pd && vout > 0.0;

endmodule
