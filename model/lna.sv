// lufbalun real-number model

`timescale 1ps / 1fs

module lna #(
    parameter string PARAMETERS = "lna.params",
    parameter real STEP = 1.0e-12,
    parameter integer SEED = 1
) (
    input  real VDD,
    input  real VSS,
    input  real RFIN,
    output real OUTP,
    output real OUTN,
    output real VCM
);

    localparam real PI = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real SOURCE_RESISTANCE = 50.0;
    localparam real SUPPLY_MIN = 0.9;

    // Stage parameters, from the block runs of one corner
    real g_cg;          // CG transconductance (S)
    real g_load_p;      // OUTP load conductance (S)
    real c_load_p;      // OUTP load capacitance (F)
    real c_branch_p;    // OUTP series branch, the mixer input (F)
    real r_branch_p;    // (ohm)
    real g_cs;          // CS transconductance, inverting (S)
    real g_load_n;      // OUTN load, as at OUTP
    real c_load_n;
    real c_branch_n;    // OUTN series branch, the mixer input and the dummies
    real r_branch_n;
    real f_cs;          // CS transconductance pole at the cascode node (Hz)
    real f_hp;          // CC and RB2 high-pass corner (Hz)
    real g_in;          // input conductance at the pin (S)
    real c_in;          // input capacitance at the pin (F)
    real noise_factor;  // greatest noise factor over the band, 50 ohm source at T0
    real f_noise;       // frequency of the greatest noise factor (Hz)
    real v_outp;        // DC levels (V)
    real v_outn;
    real v_vcm;

    // Read the parameter file
    string path;
    string names[$];
    bit loaded = 0;

    task automatic fail(input string message);
        $fatal(1, "lna model: %s", message);
    endtask

    function automatic bit known(input string name);
        foreach (names[i]) if (names[i] == name) return 1;
        return 0;
    endfunction

    task automatic assign_parameter(input string name, input real value, input integer line_number);
        if (name == "g_cg") g_cg = value;
        else if (name == "g_load_p") g_load_p = value;
        else if (name == "c_load_p") c_load_p = value;
        else if (name == "c_branch_p") c_branch_p = value;
        else if (name == "r_branch_p") r_branch_p = value;
        else if (name == "g_cs") g_cs = value;
        else if (name == "g_load_n") g_load_n = value;
        else if (name == "c_load_n") c_load_n = value;
        else if (name == "c_branch_n") c_branch_n = value;
        else if (name == "r_branch_n") r_branch_n = value;
        else if (name == "f_cs") f_cs = value;
        else if (name == "f_hp") f_hp = value;
        else if (name == "g_in") g_in = value;
        else if (name == "c_in") c_in = value;
        else if (name == "noise_factor") noise_factor = value;
        else if (name == "f_noise") f_noise = value;
        else if (name == "v_outp") v_outp = value;
        else if (name == "v_outn") v_outn = value;
        else if (name == "v_vcm") v_vcm = value;
        else fail($sformatf("%s line %0d: unknown parameter '%s'", path, line_number, name));
        if (known(name)) fail($sformatf("%s line %0d: parameter '%s' given twice", path, line_number, name));
        names.push_back(name);
    endtask

    task automatic read_parameters();
        integer file, count, line_number;
        string line, name, rest;
        real value;
        string required[$] = '{"g_cg", "g_load_p", "c_load_p", "c_branch_p", "r_branch_p",
                               "g_cs", "g_load_n", "c_load_n", "c_branch_n", "r_branch_n",
                               "f_cs", "f_hp", "g_in", "c_in", "noise_factor", "f_noise",
                               "v_outp", "v_outn", "v_vcm"};

        file = $fopen(path, "r");
        if (file == 0) fail($sformatf("cannot open parameter file '%s'", path));
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            // skip comments and blank lines
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2) fail($sformatf("%s line %0d is garbled: %s", path, line_number, line));
            assign_parameter(name, value, line_number);
        end
        $fclose(file);

        foreach (required[i])
            if (!known(required[i])) fail($sformatf("%s: missing parameter '%s'", path, required[i]));

        // check the physical ranges
        if (g_cg <= 0 || g_cs < 0 || g_load_p <= 0 || c_load_p <= 0 || c_branch_p < 0 || r_branch_p <= 0 ||
            g_load_n <= 0 || c_load_n <= 0 || c_branch_n < 0 || r_branch_n <= 0 ||
            f_cs <= 0 || f_hp <= 0 || g_in <= 0 || c_in < 0 || noise_factor < 1 || f_noise <= 0)
            fail($sformatf("%s: a parameter lies outside its physical range", path));
    endtask

    // Differential gain over the pin voltage, A(s) = A_p(s) - A_n(s)
    // A_p = g_cg / Y_p(s)
    // A_n = -g_cs * (s/w_hp) / (1 + s/w_hp) / (1 + s/w_cs) / Y_n(s)
    // Y(s) = g_load + s c_load + s c_branch / (1 + s r_branch c_branch)
    function automatic real load_re(input real f, input real g, input real c, input real c_branch, input real r_branch);
        real w = 2.0 * PI * f;
        real tau = r_branch * c_branch;
        return g + w * w * tau * c_branch / (1.0 + w * w * tau * tau);
    endfunction

    function automatic real load_im(input real f, input real g, input real c, input real c_branch, input real r_branch);
        real w = 2.0 * PI * f;
        real tau = r_branch * c_branch;
        return w * c + w * c_branch / (1.0 + w * w * tau * tau);
    endfunction

    function automatic real cg_magnitude(input real f);
        real re = load_re(f, g_load_p, c_load_p, c_branch_p, r_branch_p);
        real im = load_im(f, g_load_p, c_load_p, c_branch_p, r_branch_p);
        return g_cg / $sqrt(re * re + im * im);
    endfunction

    function automatic real cg_phase(input real f);
        return -$atan2(load_im(f, g_load_p, c_load_p, c_branch_p, r_branch_p),
                       load_re(f, g_load_p, c_load_p, c_branch_p, r_branch_p));
    endfunction

    function automatic real cs_magnitude(input real f);
        real y = f / f_hp;
        real p = f / f_cs;
        real re = load_re(f, g_load_n, c_load_n, c_branch_n, r_branch_n);
        real im = load_im(f, g_load_n, c_load_n, c_branch_n, r_branch_n);
        return g_cs * y / $sqrt(1.0 + y * y) / $sqrt(1.0 + p * p) / $sqrt(re * re + im * im);
    endfunction

    function automatic real cs_phase(input real f);
        return PI + PI / 2.0 - $atan(f / f_hp) - $atan(f / f_cs)
               - $atan2(load_im(f, g_load_n, c_load_n, c_branch_n, r_branch_n),
                        load_re(f, g_load_n, c_load_n, c_branch_n, r_branch_n));
    endfunction

    function automatic real gain_magnitude(input real f);
        real re = cg_magnitude(f) * $cos(cg_phase(f)) - cs_magnitude(f) * $cos(cs_phase(f));
        real im = cg_magnitude(f) * $sin(cg_phase(f)) - cs_magnitude(f) * $sin(cs_phase(f));
        return $sqrt(re * re + im * im);
    endfunction

    // Give the greatest gain and the 3 dB edges around it on a log grid
    // from 100 kHz to 10 THz
    function automatic real peak_gain();
        real best = 0.0;
        for (int i = 0; i <= 800; i++) begin
            real f = 1.0e5 * 10.0 ** (i / 100.0);
            if (gain_magnitude(f) > best) best = gain_magnitude(f);
        end
        return best;
    endfunction

    function automatic real band_edge(input bit upper);
        real target = peak_gain() / $sqrt(2.0);
        real low = 1.0e5;
        real high = 1.0e13;
        real peak_at = low;
        real best = 0.0;
        real middle;
        for (int i = 0; i <= 800; i++) begin
            real f = 1.0e5 * 10.0 ** (i / 100.0);
            if (gain_magnitude(f) > best) begin
                best = gain_magnitude(f);
                peak_at = f;
            end
        end
        // give -1 when the gain stays above the target out to the grid's end
        if (gain_magnitude(upper ? high : low) > target) return -1.0;

        // bisect on a log scale between the peak and the grid's end
        if (upper) low = peak_at; else high = peak_at;
        for (int i = 0; i < 60; i++) begin
            middle = $sqrt(low * high);
            if ((gain_magnitude(middle) > target) == upper) low = middle; else high = middle;
        end
        return $sqrt(low * high);
    endfunction

    // Added noise at the pin
    // The input-referred EMF noise 4 k T0 Rs (F - 1) reaches the pin divided
    // by |1 + Rs Y_in| at the frequency of the greatest F, and is white over
    // the model's step, so the model's NF is the band's worst at every
    // frequency.
    function automatic real pin_noise_density();
        real re = 1.0 + SOURCE_RESISTANCE * g_in;
        real im = SOURCE_RESISTANCE * 2.0 * PI * f_noise * c_in;
        return 4.0 * BOLTZMANN * T0 * SOURCE_RESISTANCE * (noise_factor - 1.0) / (re * re + im * im);
    endfunction

    function automatic real noise_figure_db();
        return 10.0 * $log10(noise_factor);
    endfunction

    // Run the stages in time
    bit noise_on = 1;
    integer seed;
    real sigma;
    real noise;
    real input_now, input_last;
    real highpass_now, highpass_last;
    real cascode_now, cascode_last;
    real current_p_last, current_n_last;
    real out_p, branch_p, out_n, branch_n;
    real step_p[2][3], step_n[2][3];

    // Discretise a first-order section by the bilinear transform
    function automatic real lowpass(input real x, input real x_last, input real y_last, input real tau);
        real k = 2.0 * tau / STEP;
        return (x + x_last - (1.0 - k) * y_last) / (1.0 + k);
    endfunction

    function automatic real highpass(input real x, input real x_last, input real y_last, input real tau);
        real k = 2.0 * tau / STEP;
        return (k * (x - x_last) - (1.0 - k) * y_last) / (1.0 + k);
    endfunction

    // Step the load's node equations by the trapezoidal rule
    // c dv/dt = i - g v - (v - vb)/rb,  cb dvb/dt = (v - vb)/rb
    // x' = A x + B i gives x(n+1) = (I - hA/2)^-1 ((I + hA/2) x(n) + hB/2 (i(n) + i(n+1))).
    // Row r of the update holds the coefficients of v(n), vb(n) and the input sum.
    function automatic real load_coefficient(input real g, input real c, input real c_branch, input real r_branch,
                                             input integer row, input integer column);
        real a11, a12, a21, a22, h, det;
        real m11, m12, m21, m22, n11, n12, n21, n22;
        real i11, i12, i21, i22;

        // leave a branch of no capacitance open
        a11 = c_branch > 0 ? -(g + 1.0 / r_branch) / c : -g / c;
        a12 = c_branch > 0 ? 1.0 / (r_branch * c) : 0.0;
        a21 = c_branch > 0 ? 1.0 / (r_branch * c_branch) : 0.0;
        a22 = -a21;

        h = STEP / 2.0;
        m11 = 1.0 - h * a11;
        m12 = -h * a12;
        m21 = -h * a21;
        m22 = 1.0 - h * a22;
        n11 = 1.0 + h * a11;
        n12 = h * a12;
        n21 = h * a21;
        n22 = 1.0 + h * a22;
        det = m11 * m22 - m12 * m21;
        i11 = m22 / det;
        i12 = -m12 / det;
        i21 = -m21 / det;
        i22 = m11 / det;

        if (row == 0 && column == 0) return i11 * n11 + i12 * n21;
        if (row == 0 && column == 1) return i11 * n12 + i12 * n22;
        if (row == 0) return i11 * h / c;
        if (column == 0) return i21 * n11 + i22 * n21;
        if (column == 1) return i21 * n12 + i22 * n22;
        return i21 * h / c;
    endfunction

    initial begin
        if (!$value$plusargs("lna_params=%s", path)) path = PARAMETERS;
        if (!$value$plusargs("lna_seed=%d", seed)) seed = SEED;
        if ($test$plusargs("lna_quiet")) noise_on = 0;
        read_parameters();
        sigma = $sqrt(pin_noise_density() / (2.0 * STEP));
        for (int row = 0; row < 2; row++)
            for (int column = 0; column < 3; column++) begin
                step_p[row][column] = load_coefficient(g_load_p, c_load_p, c_branch_p, r_branch_p, row, column);
                step_n[row][column] = load_coefficient(g_load_n, c_load_n, c_branch_n, r_branch_n, row, column);
            end
        loaded = 1;
        input_last = 0.0;
        highpass_last = 0.0;
        cascode_last = 0.0;
        current_p_last = 0.0;
        current_n_last = 0.0;
        out_p = 0.0;
        branch_p = 0.0;
        out_n = 0.0;
        branch_n = 0.0;
        OUTP = VSS;
        OUTN = VSS;
        VCM = VSS;
        forever begin
            #(STEP * 1.0e12);
            step();
        end
    end

    task automatic step();
        real current_p, current_n, next;
        if (VDD - VSS < SUPPLY_MIN) begin
            OUTP = VSS;
            OUTN = VSS;
            VCM = VSS;
            return;
        end

        // draw the added noise
        noise = noise_on ? sigma * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
        input_now = RFIN - VSS + noise;

        // CG path: its current into the OUTP load
        current_p = g_cg * input_now;
        next = step_p[0][0] * out_p + step_p[0][1] * branch_p + step_p[0][2] * (current_p + current_p_last);
        branch_p = step_p[1][0] * out_p + step_p[1][1] * branch_p + step_p[1][2] * (current_p + current_p_last);
        out_p = next;

        // CS path: coupling, cascode node, then its current out of the OUTN load
        highpass_now = highpass(input_now, input_last, highpass_last, 1.0 / (2.0 * PI * f_hp));
        cascode_now = lowpass(highpass_now, highpass_last, cascode_last, 1.0 / (2.0 * PI * f_cs));
        current_n = -g_cs * cascode_now;
        next = step_n[0][0] * out_n + step_n[0][1] * branch_n + step_n[0][2] * (current_n + current_n_last);
        branch_n = step_n[1][0] * out_n + step_n[1][1] * branch_n + step_n[1][2] * (current_n + current_n_last);
        out_n = next;

        OUTP = VSS + v_outp + out_p;
        OUTN = VSS + v_outn + out_n;
        VCM = VSS + v_vcm;

        input_last = input_now;
        highpass_last = highpass_now;
        cascode_last = cascode_now;
        current_p_last = current_p;
        current_n_last = current_n;
    endtask

endmodule
