// Real-number model of the cahlux modulator, updated once a clock period.
module cahlux_model #(
  parameter real FULL_SCALE = 5.30e-6,   // A, delivered packet charge times the clock rate
  parameter real PEDESTAL = 0.06e-6,     // A, pedestal charge times the clock rate
  parameter real RATIO = 0.30,           // Cdac / Cint at the trimmed code
  parameter real VREF = 1.0,             // V
  parameter real SETTLING_ERROR = 0.0,   // packet fraction still unsettled at the end of phase 2
  parameter real LEAK = 3e-4,            // output decay a period, from the OTA gain in the loop
  parameter real THRESHOLD = 0.75,       // V, from the bias block
  parameter real OFFSET = 0.0,           // V, comparator and latch, from a slow ramp
  parameter real START = 0.75            // V, integrator output at time zero
) (
  input  logic clk,
  input  real  photocurrent,             // A, mean over the coming period
  output logic bs
);

  // OUTPUT STEP OF ONE PACKET
  // The measured full scale is the charge that reaches the summing node, settling
  // loss included, so the settling error shortens only the step at the output.
  localparam real STEP = RATIO * VREF * (1.0 - SETTLING_ERROR);

  real out = START;

  initial bs = 1'b0;

  // DECISION, THEN ONE PERIOD OF INTEGRATION
  // The comparator samples the output at the end of phase 2 and decides on p1; the
  // decision sets the packet of the phase 2 that follows.
  always @(posedge clk) begin
    bs = out > THRESHOLD + OFFSET;
    out = out
          + STEP * (photocurrent + PEDESTAL) / FULL_SCALE
          - STEP * bs
          - LEAK * (out - THRESHOLD);
  end

endmodule
