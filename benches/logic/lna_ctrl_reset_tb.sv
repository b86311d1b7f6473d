// LNA control reset bench
`timescale 1ns / 1ps

module lna_ctrl_reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'bx;
  logic gain_low = 1'bx;
  logic pd, gl, ready;
  logic in_reset = 1'b1;
  int failures = 0;
  int unknown_outputs = 0;

  always #5 clk = ~clk;

  lna_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en(en), .gain_low(gain_low),
    .pd(pd), .gl(gl), .ready(ready)
  );

  function automatic int unknown(input logic value);
    return (value === 1'bx || value === 1'bz) ? 1 : 0;
  endfunction

  // Check the outputs every cycle
  always @(negedge clk) begin
    if (in_reset) begin
      if ({pd, gl, ready} !== 3'b110) begin
        failures++;
        $display("reset at %0.1f ns: pd gl ready %b%b%b, expected 110", $realtime, pd, gl, ready);
      end
    end else begin
      unknown_outputs += unknown(pd) + unknown(gl) + unknown(ready);
    end
  end

  initial begin
    $display("reset: unknown inputs under reset");
    #1 rst_n = 1'b0;
    repeat (20) @(negedge clk);

    $display("reset: release with en high, gain_low low");
    en = 1'b1;
    gain_low = 1'b0;
    @(negedge clk);
    #2 rst_n = 1'b1;
    in_reset = 1'b0;
    repeat (800) @(negedge clk);

    // Check that the wake ran to its end after reset
    if (ready !== 1'b1) begin
      failures++;
      $display("ready is %b after 800 cycles", ready);
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
