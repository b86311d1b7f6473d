// lufbalun model tone bench

`timescale 1ps / 1fs

module tone;

    localparam real PI = 3.14159265358979;
    localparam real STEP = 1.0e-12;

    real vdd = 1.2;
    real vss = 0.0;
    real rfin = 0.0;
    real outp, outn, vcm;
    real frequency, amplitude, settle, periods;
    real time_now, difference;
    real out_re = 0.0, out_im = 0.0, in_re = 0.0, in_im = 0.0;
    integer samples = 0;
    integer total;

    lna #(.STEP(STEP)) dut (
        .VDD(vdd), .VSS(vss), .RFIN(rfin), .OUTP(outp), .OUTN(outn), .VCM(vcm)
    );

    function automatic real db20(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    initial begin
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 1.0e9;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 1.0e-3;
        if (!$value$plusargs("settle=%f", settle)) settle = 100.0e-9;
        if (!$value$plusargs("periods=%f", periods)) periods = 100.0;
        if ($value$plusargs("vdd=%f", vdd)) $display("supply %g V", vdd);
        total = $rtoi(periods / (frequency * STEP) + 0.5);
        $display("tone %g Hz, %g V, settle %g s, %0d samples", frequency, amplitude, settle, total);

        // drive the pin half a step off the model's samples
        #(STEP * 0.5e12);
        forever begin
            time_now = $realtime * 1.0e-12;
            rfin = amplitude * $sin(2.0 * PI * frequency * time_now);
            if (time_now >= settle) begin
                difference = outp - outn;
                out_re += difference * $cos(2.0 * PI * frequency * time_now);
                out_im -= difference * $sin(2.0 * PI * frequency * time_now);
                in_re += rfin * $cos(2.0 * PI * frequency * time_now);
                in_im -= rfin * $sin(2.0 * PI * frequency * time_now);
                samples++;
                if (samples == total) report();
            end
            #(STEP * 1.0e12);
        end
    end

    task automatic report();
        real gain = $sqrt(out_re * out_re + out_im * out_im) / $sqrt(in_re * in_re + in_im * in_im);
        $display("tone_gain_db = %.6f", db20(gain));
        $display("equation_gain_db = %.6f", db20(dut.gain_magnitude(frequency)));
        $display("cg_gain = %.6e", dut.cg_magnitude(frequency));
        $display("cs_gain = %.6e", dut.cs_magnitude(frequency));
        $display("peak_gain_db = %.6f", db20(dut.peak_gain()));
        $display("low_edge_hz = %.6e", dut.band_edge(0));
        $display("high_edge_hz = %.6e", dut.band_edge(1));
        $display("nf_db = %.6f", dut.noise_figure_db());
        $display("pin_noise_v2_hz = %.6e", dut.pin_noise_density());
        $finish;
    endtask

endmodule
