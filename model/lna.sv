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
    real r_cg;          // OUTP load resistance with the mixer input (ohm)
    real c_cg;          // OUTP load capacitance (F)
    real g_cs;          // CS transconductance, inverting (S)
    real r_cs;          // OUTN load resistance with the mixer input (ohm)
    real c_cs;          // OUTN load capacitance (F)
    real f_cs;          // CS transconductance pole at the cascode node (Hz)
    real f_hp;          // CC and RB2 high-pass corner (Hz)
    real g_in;          // input conductance at the pin (S)
    real c_in;          // input capacitance at the pin (F)
    real noise_factor;  // noise factor against a 50 ohm source at T0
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
        else if (name == "r_cg") r_cg = value;
        else if (name == "c_cg") c_cg = value;
        else if (name == "g_cs") g_cs = value;
        else if (name == "r_cs") r_cs = value;
        else if (name == "c_cs") c_cs = value;
        else if (name == "f_cs") f_cs = value;
        else if (name == "f_hp") f_hp = value;
        else if (name == "g_in") g_in = value;
        else if (name == "c_in") c_in = value;
        else if (name == "noise_factor") noise_factor = value;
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
        string required[$] = '{"g_cg", "r_cg", "c_cg", "g_cs", "r_cs", "c_cs", "f_cs", "f_hp",
                               "g_in", "c_in", "noise_factor", "v_outp", "v_outn", "v_vcm"};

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
        if (g_cg <= 0 || r_cg <= 0 || c_cg <= 0 || g_cs < 0 || r_cs <= 0 || c_cs <= 0 ||
            f_cs <= 0 || f_hp <= 0 || g_in <= 0 || c_in < 0 || noise_factor < 1)
            fail($sformatf("%s: a parameter lies outside its physical range", path));
    endtask

    // Differential gain over the pin voltage, A(s) = A_p(s) - A_n(s)
    // A_p = g_cg r_cg / (1 + s r_cg c_cg)
    // A_n = -g_cs r_cs * (s/w_hp) / (1 + s/w_hp) / (1 + s/w_cs) / (1 + s r_cs c_cs)
    function automatic real cg_magnitude(input real f);
        real x = 2.0 * PI * f * r_cg * c_cg;
        return g_cg * r_cg / $sqrt(1.0 + x * x);
    endfunction

    function automatic real cg_phase(input real f);
        return -$atan(2.0 * PI * f * r_cg * c_cg);
    endfunction

    function automatic real cs_magnitude(input real f);
        real y = f / f_hp;
        real p = f / f_cs;
        real z = 2.0 * PI * f * r_cs * c_cs;
        return g_cs * r_cs * y / $sqrt(1.0 + y * y) / $sqrt(1.0 + p * p) / $sqrt(1.0 + z * z);
    endfunction

    function automatic real cs_phase(input real f);
        return PI + PI / 2.0 - $atan(f / f_hp) - $atan(f / f_cs) - $atan(2.0 * PI * f * r_cs * c_cs);
    endfunction

    function automatic real gain_magnitude(input real f);
        real re = cg_magnitude(f) * $cos(cg_phase(f)) - cs_magnitude(f) * $cos(cs_phase(f));
        real im = cg_magnitude(f) * $sin(cg_phase(f)) - cs_magnitude(f) * $sin(cs_phase(f));
        return $sqrt(re * re + im * im);
    endfunction

    // Give the greatest gain and the 3 dB edges around it on a log grid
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
    // by 1 + Rs g_in, and is white over the model's step.
    function automatic real pin_noise_density();
        real divider = 1.0 + SOURCE_RESISTANCE * g_in;
        return 4.0 * BOLTZMANN * T0 * SOURCE_RESISTANCE * (noise_factor - 1.0) / (divider * divider);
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
    real cg_now, cg_last;
    real highpass_now, highpass_last;
    real cascode_now, cascode_last;
    real cs_now, cs_last;

    // Discretise a first-order section by the bilinear transform
    function automatic real lowpass(input real x, input real x_last, input real y_last, input real tau);
        real k = 2.0 * tau / STEP;
        return (x + x_last - (1.0 - k) * y_last) / (1.0 + k);
    endfunction

    function automatic real highpass(input real x, input real x_last, input real y_last, input real tau);
        real k = 2.0 * tau / STEP;
        return (k * (x - x_last) - (1.0 - k) * y_last) / (1.0 + k);
    endfunction

    initial begin
        if (!$value$plusargs("lna_params=%s", path)) path = PARAMETERS;
        if (!$value$plusargs("lna_seed=%d", seed)) seed = SEED;
        if ($test$plusargs("lna_quiet")) noise_on = 0;
        read_parameters();
        sigma = $sqrt(pin_noise_density() / (2.0 * STEP));
        loaded = 1;
        input_last = 0.0;
        cg_last = 0.0;
        highpass_last = 0.0;
        cascode_last = 0.0;
        cs_last = 0.0;
        OUTP = VSS;
        OUTN = VSS;
        VCM = VSS;
        forever begin
            #(STEP * 1.0e12);
            step();
        end
    end

    task automatic step();
        if (VDD - VSS < SUPPLY_MIN) begin
            OUTP = VSS;
            OUTN = VSS;
            VCM = VSS;
            return;
        end

        // draw the added noise
        noise = noise_on ? sigma * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
        input_now = RFIN - VSS + noise;

        // CG path
        cg_now = lowpass(input_now, input_last, cg_last, r_cg * c_cg);

        // CS path
        highpass_now = highpass(input_now, input_last, highpass_last, 1.0 / (2.0 * PI * f_hp));
        cascode_now = lowpass(highpass_now, highpass_last, cascode_last, 1.0 / (2.0 * PI * f_cs));
        cs_now = lowpass(cascode_now, cascode_last, cs_last, r_cs * c_cs);

        OUTP = VSS + v_outp + g_cg * r_cg * cg_now;
        OUTN = VSS + v_outn - g_cs * r_cs * cs_now;
        VCM = VSS + v_vcm;

        input_last = input_now;
        cg_last = cg_now;
        highpass_last = highpass_now;
        cascode_last = cascode_now;
        cs_last = cs_now;
    endtask

endmodule
