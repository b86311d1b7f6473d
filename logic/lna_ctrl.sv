// LNA gain and power-down control
`timescale 1ns / 1ps

module lna_ctrl #(
  // 7 us at 100 MHz: the gain is within 1 dB 1.2 us after PD falls and the
  // bias starts 3.1 us after a 1 us supply ramp, at the worst corner
  parameter int SETTLE_CYCLES = 700,
  // 300 ns at 100 MHz: a gain step settles within 200 ns
  parameter int STEP_CYCLES = 30
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic gain_low,
  output logic pd,
  output logic gl,
  output logic ready
);

  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES);

  logic reset_meta, reset_sync_n;
  logic en_meta, en_sync;
  logic gain_meta, gain_sync;
  logic [COUNT_BITS-1:0] count;

  // release the asynchronous reset on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  // synchronise the requests
  // gain_low resets high, so the LNA wakes in low gain unless told otherwise
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
      gain_meta <= 1'b1;
      gain_sync <= 1'b1;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
      gain_meta <= gain_low;
      gain_sync <= gain_meta;
    end
  end

  // sequence power-down, gain and ready
  // gl follows the request from the clock that clears pd, so the first gain
  // setting settles inside the wake count. A gain change while on restarts
  // at least the step count and holds ready low until it ends.
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      pd <= 1'b1;
      gl <= 1'b1;
      ready <= 1'b0;
      count <= '0;
    end else if (!en_sync) begin
      pd <= 1'b1;
      gl <= 1'b1;
      ready <= 1'b0;
      count <= '0;
    end else if (pd) begin
      pd <= 1'b0;
      gl <= gain_sync;
      ready <= 1'b0;
      count <= COUNT_BITS'(SETTLE_CYCLES - 1);
    end else if (gain_sync != gl) begin
      gl <= gain_sync;
      ready <= 1'b0;
      if (count < COUNT_BITS'(STEP_CYCLES - 1)) begin
        count <= COUNT_BITS'(STEP_CYCLES - 1);
      end
    end else if (count != '0) begin
      count <= count - 1'b1;
      ready <= 1'b0;
    end else begin
      ready <= 1'b1;
    end
  end

endmodule
