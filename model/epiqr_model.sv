// EPIQR real-number model: the all-pass loop with the real quads and a one-pole
// OTA, stepped in discrete time, with power-down, wake-up and the test-mode
// comparators. Parameters come from a file of "name value" lines in SI units,
// given as +epiqr_params=FILE and written by the model bench for each corner.
`timescale 1ns / 1ps

module epiqr_model #(
    parameter real STEP_NS = 10.0
) (
    input  real vin,        // inp - inn
    input  real vctrl,      // vctrlp - vctrln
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

    initial begin
        string path;
        if (!$value$plusargs("epiqr_params=%s", path))
            $fatal(1, "epiqr_model: no +epiqr_params=FILE");
        read_params(path);
    end

    // first character of a word that %s left right-aligned in a vector
    function automatic [7:0] first_char(input reg [8*16-1:0] word);
        first_char = 8'h00;
        for (int i = 0; i < 16; i++)
            if (word[8*i +: 8] != 8'h00)
                first_char = word[8*i +: 8];
    endfunction

    task automatic read_params(input string path);
        int fd, found, fields;
        reg [8*200-1:0] line;
        reg [8*16-1:0] name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "epiqr_model: cannot open %0s", path);
        found = 0;
        while ($fgets(line, fd)) begin
            name = '0;
            fields = $sscanf(line, "%s %f", name, value);

            // blank and comment lines
            if (fields <= 0 || first_char(name) == "#")
                continue;

            if (fields != 2)
                $fatal(1, "epiqr_model: unreadable line in %0s: %0s", path, line);
            if      (name == "k")      k = value;
            else if (name == "v0")     v0 = value;
            else if (name == "vov")    vov = value;
            else if (name == "c1")     c1 = value;
            else if (name == "c2")     c2 = value;
            else if (name == "ctot")   ctot = value;
            else if (name == "a0")     a0 = value;
            else if (name == "wt")     wt = value;
            else if (name == "t_bias") t_bias = value;
            else $fatal(1, "epiqr_model: unknown parameter %0s in %0s", name, path);
            found++;
        end
        $fclose(fd);
        if (found != 9)
            $fatal(1, "epiqr_model: %0s holds %0d lines for the 9 parameters", path, found);
        if (k <= 0 || vov <= 0 || c1 <= 0 || c2 <= 0 || ctot <= 0 || a0 <= 1 || wt <= 0 || t_bias < 0)
            $fatal(1, "epiqr_model: a parameter in %0s is out of range", path);
    endtask

    // Loop with the real quads, A(s) = A0 / (1 + s A0 / wt):
    //   H(s) = (G - s C1) / ((G + s C2) + (Gs + s Ctot) / A(s)),  G = K (Vd - V0),  Gs = 4 K Vov
    //        = (b0 + b1 s) / (a0_s + a1_s s + a2_s s^2)
    // stepped with the bilinear transform s = (2 / T) (z - 1) / (z + 1).
    real g, gs, b0, b1, d0, d1, d2;
    real n0, n1, n2, m0, m1, m2;
    real x1, x2, y1, y2;
    real t_step;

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

    // power-down, then the bias delay, then the all-pass from balance
    real released_at;
    bit running;

    initial begin
        t_step = STEP_NS * 1e-9;
        vout = 0.0;
        x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
        running = 0;
        released_at = 0.0;
    end

    always @(pd)
        if (!pd)
            released_at = $realtime * 1e-9;

    always #(STEP_NS) begin
        if (pd) begin
            running = 0;
        end else if (!running && $realtime * 1e-9 - released_at >= t_bias) begin
            running = 1;
            x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
        end

        if (running) begin
            coefficients(vctrl);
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
