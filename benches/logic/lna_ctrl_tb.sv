// LNA control sequence bench
`timescale 1ns / 1ps

module lna_ctrl_tb #(
  parameter int CLOCK_MHZ = 100
);

  // Derive the counts for the clock under test, rounded up, as a 26 MHz
  // system would set them. The default 700 cycles would wait 27 us at 26 MHz
  // and leave the real-time floors untested there.
  localparam int SETTLE_CYCLES = (7000 * CLOCK_MHZ + 999) / 1000;
  localparam int STEP_CYCLES = (300 * CLOCK_MHZ + 999) / 1000;
  localparam realtime SETTLE_NS = 7000.0;
  localparam realtime STEP_NS = 300.0;

  // Round the half period up to whole picoseconds, so the clock is never
  // faster than its name and the waits never fall short by rounding.
  localparam int HALF_PS = (500000 + CLOCK_MHZ - 1) / CLOCK_MHZ;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic gain_low = 1'b0;
  logic pd, gl, ready;
  int failures = 0;

  always #(HALF_PS / 1000.0) clk = ~clk;

  lna_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES), .STEP_CYCLES(STEP_CYCLES)) dut (
    .clk(clk), .rst_n(rst_n), .en(en), .gain_low(gain_low),
    .pd(pd), .gl(gl), .ready(ready)
  );

  // Reference model
  // The wait counts down from the cycles left before ready. A gain change
  // holds it for one clock and never lets it end sooner than the step.
  logic [1:0] model_reset, model_en, model_gain;
  logic model_pd, model_gl, model_ready;
  int model_wait;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) model_reset <= 2'b00;
    else model_reset <= {model_reset[0], 1'b1};
  end

  always @(posedge clk or negedge model_reset[1]) begin
    if (!model_reset[1]) begin
      model_en <= 2'b00;
      model_gain <= 2'b11;
      model_pd <= 1'b1;
      model_gl <= 1'b1;
      model_ready <= 1'b0;
      model_wait <= 0;
    end else begin
      model_en <= {model_en[0], en};
      model_gain <= {model_gain[0], gain_low};
      if (!model_en[1]) begin
        model_pd <= 1'b1;
        model_gl <= 1'b1;
        model_ready <= 1'b0;
        model_wait <= 0;
      end else if (model_pd) begin
        model_pd <= 1'b0;
        model_gl <= model_gain[1];
        model_wait <= SETTLE_CYCLES - 1;
      end else if (model_gain[1] != model_gl) begin
        model_gl <= model_gain[1];
        model_ready <= 1'b0;
        model_wait <= (model_wait > STEP_CYCLES - 1) ? model_wait : STEP_CYCLES - 1;
      end else if (model_wait > 0) begin
        model_wait <= model_wait - 1;
      end else begin
        model_ready <= 1'b1;
      end
    end
  end

  // Compare every cycle
  always @(negedge clk) begin
    if ({pd, gl, ready} !== {model_pd, model_gl, model_ready}) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %0.1f ns: pd gl ready %b%b%b, model %b%b%b",
                 $realtime, pd, gl, ready, model_pd, model_gl, model_ready);
    end
  end

  // Check the waits in real time
  realtime pd_fall = 1.0e30, gl_edge = -1.0e30;

  always @(negedge pd) pd_fall = $realtime;
  always @(gl) gl_edge = $realtime;

  always @(posedge ready) begin
    if ($realtime - pd_fall < SETTLE_NS) begin
      failures++;
      $display("ready at %0.1f ns, %0.1f ns after pd fell", $realtime, $realtime - pd_fall);
    end
    if ($realtime - gl_edge < STEP_NS) begin
      failures++;
      $display("ready at %0.1f ns, %0.1f ns after gl moved", $realtime, $realtime - gl_edge);
    end
  end

  // Stimulus helpers
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic phase(input string name);
    $display("%0d MHz: %s", CLOCK_MHZ, name);
  endtask

  initial begin
    // Assert reset with an edge before the first clock. Held low from time
    // zero with no edge, it leaves the flops unknown at the first clock, and
    // ready then pulses high for zero time.
    phase("power-up under reset");
    #1 rst_n = 1'b0;
    cycles(5);
    rst_n = 1'b1;
    cycles(10);

    phase("wake in high gain");
    en = 1'b1;
    cycles(SETTLE_CYCLES + 10);

    phase("gain changes while ready");
    gain_low = 1'b1;
    cycles(STEP_CYCLES + 10);
    gain_low = 1'b0;
    cycles(STEP_CYCLES / 2);
    gain_low = 1'b1;
    cycles(2);
    gain_low = 1'b0;
    cycles(STEP_CYCLES + 10);

    phase("gain changes while settling");
    en = 1'b0;
    cycles(10);
    en = 1'b1;
    cycles(SETTLE_CYCLES / 2);
    gain_low = 1'b1;
    cycles(SETTLE_CYCLES / 2 + 2 - STEP_CYCLES / 2);
    gain_low = 1'b0;
    cycles(SETTLE_CYCLES + STEP_CYCLES);

    phase("en dropped during the count");
    en = 1'b0;
    cycles(10);
    en = 1'b1;
    cycles(SETTLE_CYCLES / 3);
    en = 1'b0;
    cycles(10);
    en = 1'b1;
    cycles(1);
    en = 1'b0;
    cycles(10);

    phase("en and gain_low together");
    en = 1'b1;
    gain_low = 1'b1;
    cycles(SETTLE_CYCLES + 10);
    en = 1'b0;
    gain_low = 1'b0;
    cycles(10);
    en = 1'b1;
    cycles(SETTLE_CYCLES + 10);

    phase("reset mid-run");
    #(HALF_PS / 3000.0) rst_n = 1'b0;
    cycles(3);
    #(HALF_PS / 3000.0) rst_n = 1'b1;
    cycles(SETTLE_CYCLES / 2);
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    cycles(SETTLE_CYCLES + 10);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
