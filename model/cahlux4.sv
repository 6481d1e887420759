// Real-number model of the four-channel cahlux, the modulator model behind its input multiplexer.
`timescale 1ns / 1ps
module cahlux4_model #(
  parameter real FULL_SCALE = 5.30e-6,   // A
  parameter real PEDESTAL = 0.06e-6,     // A
  parameter real RATIO = 0.30,
  parameter real VREF = 1.0,             // V
  parameter real SETTLING_ERROR = 0.0,
  parameter real LEAK = 3e-4,
  parameter real THRESHOLD = 0.75,       // V
  parameter real OFFSET = 0.0,           // V
  parameter real START = 0.75,           // V
  parameter real SWITCH_CHARGE = 0.0,    // C a switch, into the summing node as photocurrent is
  parameter integer LATENCY = 1,         // edges from a change of ch to the first decision on the new channel
  parameter real RETIME_NS = 25.0,       // delay of the multiplexer's retiming clock
  parameter real PERIOD_NS = 200.0
) (
  input  logic       clk,
  input  real        photocurrent0,      // A, mean over the coming period
  input  real        photocurrent1,
  input  real        photocurrent2,
  input  real        photocurrent3,
  input  logic [1:0] ch,
  output logic       bs,
  output logic [1:0] bs_channel          // channel integrated in the period that bs decided
);

  logic retime_clock;
  logic [1:0] held = 2'd0;               // ch as taken one cycle earlier
  logic [1:0] taken, selected;
  logic [1:0] connected = 2'd0;          // channel of the period under way
  logic switching;
  real current;

  initial bs_channel = 2'd0;

  // MULTIPLEXER
  // The model runs on the retiming clock, so a ch launched at the rising edge has settled when
  // it is taken. With LATENCY = 1 the multiplexer moves in phase 1 of the cycle that ch changes
  // in, as it is built. LATENCY = 2 stands for a ch that settles too late and is taken a cycle
  // later. An unknown ch leaves the multiplexer where it is.
  assign #(RETIME_NS) retime_clock = clk;

  assign taken = LATENCY == 1 ? ch : held;
  assign selected = $isunknown(taken) ? connected : taken;
  assign switching = selected != connected;

  always @(posedge retime_clock) begin
    held <= ch;
    connected <= selected;
    bs_channel <= connected;
  end

  // CURRENT OF THE COMING PERIOD
  // The charge of a switch is spread over the period in which the multiplexer moves.
  assign current = (selected == 2'd0 ? photocurrent0 :
                    selected == 2'd1 ? photocurrent1 :
                    selected == 2'd2 ? photocurrent2 : photocurrent3)
                   + (switching ? SWITCH_CHARGE / (PERIOD_NS * 1e-9) : 0.0);

  cahlux_model #(
    .FULL_SCALE(FULL_SCALE), .PEDESTAL(PEDESTAL), .RATIO(RATIO), .VREF(VREF),
    .SETTLING_ERROR(SETTLING_ERROR), .LEAK(LEAK), .THRESHOLD(THRESHOLD), .OFFSET(OFFSET), .START(START)
  ) core (.clk(retime_clock), .photocurrent(current), .bs(bs));

endmodule
