// Channel sequencer that steps the input multiplexer at word boundaries and keeps the words of one channel.
module sequencer (
  input  logic        clk,
  input  logic        reset,          // synchronous, active high
  input  logic        fixed,          // hold fixed_channel instead of stepping
  input  logic [1:0]  fixed_channel,
  input  logic [3:0]  visit_words,    // M, words kept a visit, 1 to 8
  input  logic [14:0] word,
  input  logic        valid,
  output logic        restart,        // decimator reset
  output logic [1:0]  ch,
  output logic [14:0] kept_word,
  output logic        kept_valid,
  output logic [1:0]  kept_channel
);

  localparam int RATIO = 128;
  localparam int HOLD = 3;

  // SWITCH POINT
  // A word's last decision is made three edges before its valid, and ch changes on that same
  // edge, at phase 124. The multiplexer retimes ch 10 to 40 ns later, inside phase 1, so the
  // decision at the next edge is the first on the new channel. That decision also holds the
  // tail of the old current and the charge of the switch, and it belongs to no kept word. It
  // is the one decision of slack in the 256 of two words: the kept word's 255 start one edge
  // later, so a multiplexer that took ch a cycle late would still leave them clean.
  localparam int SWITCH = RATIO - 4;

  logic [1:0] hold;
  logic [$clog2(RATIO)-1:0] phase;
  logic [3:0] limit;
  logic [3:0] kept;                   // words kept in this visit
  logic applied_fixed;
  logic [1:0] applied_channel;
  logic next_keep, later_keep;        // fate of the coming word and of the one after
  logic [1:0] next_channel;
  logic changed, step, move;
  logic [1:0] start, target;

  // DECIMATOR RESTART
  // The decimator stays in reset for three clocks after reset, so that its words line up with
  // a ch that changed on the last reset edge exactly as with a switch at phase 124.
  assign restart = reset || hold != 0;

  always_ff @(posedge clk) begin
    if (reset) hold <= 2'(HOLD);
    else if (hold != 0) hold <= hold - 1'b1;
  end

  // WORD PHASE, IN STEP WITH THE DECIMATOR'S
  always_ff @(posedge clk) begin
    if (restart) phase <= '0;
    else phase <= phase + 1'b1;
  end

  // SWITCH DECISION
  assign limit = visit_words == 0 ? 4'd1 : visit_words > 8 ? 4'd8 : visit_words;
  assign changed = fixed != applied_fixed || (fixed && fixed_channel != applied_channel);
  assign step = !fixed && next_keep && kept + 1'b1 >= limit;
  assign move = phase == SWITCH && (changed || step);
  assign start = fixed ? fixed_channel : 2'd0;
  assign target = fixed || applied_fixed ? start : ch + 1'b1;

  // CHANNEL AND WORD FATES
  always_ff @(posedge clk) begin
    if (reset) begin
      ch <= start;
      applied_fixed <= fixed;
      applied_channel <= fixed_channel;
      kept <= '0;
      next_keep <= 1'b0;
      next_channel <= start;
      later_keep <= 1'b1;
      kept_word <= '0;
      kept_valid <= 1'b0;
      kept_channel <= '0;
    end else begin
      kept_valid <= 1'b0;

      if (move) begin
        ch <= target;
        applied_fixed <= fixed;
        applied_channel <= fixed_channel;
        later_keep <= 1'b0;
      end

      if (valid) begin
        kept_valid <= next_keep;
        if (next_keep) begin
          kept_word <= word;
          kept_channel <= next_channel;
        end
        if (!next_keep) kept <= '0;
        else if (kept < 8) kept <= kept + 1'b1;
        next_keep <= later_keep;
        next_channel <= ch;
        later_keep <= 1'b1;
      end
    end
  end

endmodule
