// Drives the modulator model with a photocurrent tone and records its bitstream.
`timescale 1ns / 1ps
module cahlux_tb;

  parameter real DC = 2.5e-6;            // A
  parameter real AMPLITUDE = 1.7678e-6;  // A, -3 dBFS of 5 uA
  parameter real FREQUENCY = 991.821e0;  // Hz, 26 periods in 2^17 decisions
  parameter real PHASE = 0.0;            // rad
  parameter integer SETTLE = 4096;
  parameter integer COUNT = 131072;
  parameter real FULL_SCALE = 5.30e-6;
  parameter real PEDESTAL = 0.06e-6;
  parameter real RATIO = 0.30;
  parameter real VREF = 1.0;
  parameter real SETTLING_ERROR = 0.0;
  parameter real LEAK = 3e-4;
  parameter real THRESHOLD = 0.75;
  parameter real OFFSET = 0.0;

  localparam real PERIOD_NS = 200.0;
  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  real photocurrent;
  logic bs;
  integer record;
  string record_name;
  integer cycle;

  cahlux_model #(
    .FULL_SCALE(FULL_SCALE), .PEDESTAL(PEDESTAL), .RATIO(RATIO), .VREF(VREF),
    .SETTLING_ERROR(SETTLING_ERROR), .LEAK(LEAK), .THRESHOLD(THRESHOLD), .OFFSET(OFFSET), .START(THRESHOLD)
  ) dut (.clk(clk), .photocurrent(photocurrent), .bs(bs));

  // PHOTOCURRENT AT MID-PERIOD
  // The tone starts with the counted record, so its phase is that of the first decision.
  function automatic real tone(input integer n);
    real t;
    t = (n - SETTLE + 0.5) * PERIOD_NS * 1e-9;
    return DC + AMPLITUDE * $sin(2.0 * PI * FREQUENCY * t + PHASE);
  endfunction

  initial begin
    if (!$value$plusargs("record=%s", record_name)) record_name = "bitstream.txt";
    record = $fopen(record_name, "w");
    if (record == 0) $fatal(1, "cannot open %0s", record_name);

    for (cycle = 0; cycle < SETTLE + COUNT; cycle = cycle + 1) begin
      photocurrent = tone(cycle);
      #(PERIOD_NS / 2) clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      if (cycle >= SETTLE) begin
        $fwrite(record, "%b", bs);
        if ((cycle - SETTLE) % 64 == 63) $fwrite(record, "\n");
      end
    end
    $fclose(record);
    $finish;
  end

endmodule
