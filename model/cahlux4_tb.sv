// Drives the four-channel model through one change of ch and records every decision.
`timescale 1ns / 1ps
module cahlux4_tb;

  parameter real CURRENT0 = 5.0e-6;      // A
  parameter real CURRENT1 = 0.5e-6;      // A
  parameter real CURRENT2 = 3.5e-6;      // A
  parameter real CURRENT3 = 1.5e-6;      // A
  parameter integer FIRST_CHANNEL = 0;
  parameter integer NEXT_CHANNEL = 1;
  parameter integer SWITCH = 3;          // edge that ch changes after
  parameter integer COUNT = 260;         // decisions recorded, one an edge from the first
  parameter real FULL_SCALE = 5.30e-6;
  parameter real PEDESTAL = 0.06e-6;
  parameter real RATIO = 0.30;
  parameter real VREF = 1.0;
  parameter real SETTLING_ERROR = 0.0;
  parameter real LEAK = 3e-4;
  parameter real THRESHOLD = 0.75;
  parameter real OFFSET = 0.0;
  parameter real START = 0.75;
  parameter real SWITCH_CHARGE = 0.0;
  parameter integer LATENCY = 1;

  // BENCH TIMING
  // Edges and ch follow the transistor decks: the first rising edge at 10 ns, ch 2 ns after
  // its edge, and each decision read 150 ns after the edge that made it.
  localparam real PERIOD_NS = 200.0;
  localparam real FIRST_EDGE_NS = 10.0;
  localparam real CH_DELAY_NS = 2.0;
  localparam real SAMPLE_NS = 150.0;

  logic clk = 1'b0;
  logic [1:0] ch = 2'(FIRST_CHANNEL);
  logic bs;
  logic [1:0] bs_channel;
  integer record;
  string record_name;
  integer cycle;

  cahlux4_model #(
    .FULL_SCALE(FULL_SCALE), .PEDESTAL(PEDESTAL), .RATIO(RATIO), .VREF(VREF),
    .SETTLING_ERROR(SETTLING_ERROR), .LEAK(LEAK), .THRESHOLD(THRESHOLD), .OFFSET(OFFSET),
    .START(START), .SWITCH_CHARGE(SWITCH_CHARGE), .LATENCY(LATENCY)
  ) dut (
    .clk(clk), .photocurrent0(CURRENT0), .photocurrent1(CURRENT1), .photocurrent2(CURRENT2),
    .photocurrent3(CURRENT3), .ch(ch), .bs(bs), .bs_channel(bs_channel)
  );

  initial begin
    if (!$value$plusargs("record=%s", record_name)) record_name = "decisions.txt";
    record = $fopen(record_name, "w");
    if (record == 0) $fatal(1, "cannot open %0s", record_name);

    #(FIRST_EDGE_NS);
    for (cycle = 0; cycle < COUNT; cycle = cycle + 1) begin
      clk = 1'b1;
      #(CH_DELAY_NS);
      if (cycle == SWITCH) ch = 2'(NEXT_CHANNEL);
      #(PERIOD_NS / 2 - CH_DELAY_NS) clk = 1'b0;
      #(SAMPLE_NS - PERIOD_NS / 2);
      $fwrite(record, "%b", bs);
      if (cycle % 64 == 63) $fwrite(record, "\n");
      #(PERIOD_NS - SAMPLE_NS);
    end
    $fclose(record);
    $finish;
  end

endmodule
