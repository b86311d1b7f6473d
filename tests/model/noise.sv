// lufbalun model noise bench

`timescale 1ps / 1fs

module noise;

    localparam real STEP = 1.0e-12;

    real vdd = 1.2;
    real vss = 0.0;
    real rfin = 0.0;
    real outp, outn, vcm;
    real tenth_noise;
    real sum = 0.0, square = 0.0, out_sum = 0.0, out_square = 0.0;
    real mean, variance, out_mean, out_variance;
    integer count;

    lna #(.STEP(STEP)) dut (
        .VDD(vdd), .VSS(vss), .RFIN(rfin), .OUTP(outp), .OUTN(outn), .VCM(vcm)
    );

    initial begin
        if (!$value$plusargs("samples=%d", count)) count = 200000;

        // skip the model's first step, then sample between its steps
        #(STEP * 1.5e12);
        for (int i = 0; i < count; i++) begin
            if (i == 10) tenth_noise = dut.noise;
            sum += dut.noise;
            square += dut.noise * dut.noise;
            out_sum += outp - outn;
            out_square += (outp - outn) * (outp - outn);
            #(STEP * 1.0e12);
        end
        mean = sum / count;
        variance = square / count - mean * mean;
        out_mean = out_sum / count;
        out_variance = out_square / count - out_mean * out_mean;
        $display("tenth_noise_v = %.9e", tenth_noise);
        $display("pin_density_v2_hz = %.6e", 2.0 * STEP * variance);
        $display("expected_density_v2_hz = %.6e", dut.pin_noise_density());
        $display("output_mean_v = %.6f", out_mean);
        $display("output_variance_v2 = %.6e", out_variance);
        $display("vcm_v = %.6f", vcm);
        $finish;
    end

endmodule
