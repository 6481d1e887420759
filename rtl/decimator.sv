// Sinc-squared decimator that turns the 5 MHz bitstream into a 15-bit word every 128 clocks.
module decimator (
  input  logic        clk,
  input  logic        reset,       // synchronous, active high
  input  logic        bitstream,
  output logic [14:0] word,
  output logic        valid
);

  localparam int RATIO = 128;
  localparam int WIDTH = 15;       // 2 log2(128) + 1, so the wrap of the integrators cancels

  logic [WIDTH-1:0] sum1, sum2;
  logic [WIDTH-1:0] sum2_last, comb1, comb1_last;
  logic [$clog2(RATIO)-1:0] phase;

  // INTEGRATORS AT THE BIT RATE
  always_ff @(posedge clk) begin
    if (reset) begin
      sum1 <= '0;
      sum2 <= '0;
      phase <= '0;
    end else begin
      sum1 <= sum1 + WIDTH'(bitstream);
      sum2 <= sum2 + sum1;
      phase <= phase + 1'b1;
    end
  end

  // COMBS AT THE WORD RATE
  always_ff @(posedge clk) begin
    if (reset) begin
      sum2_last <= '0;
      comb1_last <= '0;
      word <= '0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (phase == RATIO - 1) begin
        sum2_last <= sum2;
        comb1_last <= comb1;
        word <= comb1 - comb1_last;
        valid <= 1'b1;
      end
    end
  end

  assign comb1 = sum2 - sum2_last;

endmodule
