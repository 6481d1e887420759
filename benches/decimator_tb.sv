`timescale 1ns / 1ps
module decimator_tb;

  localparam real PERIOD_NS = 200.0;
  localparam real PI = 3.14159265358979323846;
  localparam int RATIO = 128;
  localparam int TAPS = 2 * RATIO - 1;
  localparam int CAPACITY = 1 << 17;           // bits kept since reset
  localparam real TONE_MEAN = 2.5e-6;          // A
  localparam real TONE_AMPLITUDE = 1.7678e-6;  // A, -3 dBFS of 5 uA
  localparam real TONE_FREQUENCY = 1.0e3;      // Hz
  localparam int TONE_PERIOD = 5000;           // clocks

  logic clk = 1'b0;
  logic reset = 1'b0;
  real photocurrent = 0.0;
  logic bs, bitstream;
  logic [14:0] word;
  logic valid;

  cahlux_model model (.clk(clk), .photocurrent(photocurrent), .bs(bs));

  // The model sets bs with a blocking assignment on the same edge that the decimator
  // samples, so bs is delayed by 1 ns to avoid a race. The decimator then takes each
  // decision one clock after it is made, as it will from the latch.
  assign #1 bitstream = bs;

  decimator dut (.clk(clk), .reset(reset), .bitstream(bitstream), .word(word), .valid(valid));

  // REFERENCE
  bit history [CAPACITY];
  int count = 0;                               // bits since reset
  int since = 0;                               // clocks since the last strobe or reset
  int clock = 0;
  int words = 0;
  int failures = 0;
  int unknown_outputs = 0;
  bit reset_seen = 1'b0;
  bit started = 1'b0;

  // Alignment: the word that valid marks ends with the bit taken two clocks before
  // valid rises, which is the third newest bit of the history when the word is read.
  function automatic int reference();
    int total = 0;
    for (int delay = 1; delay <= TAPS; delay++) begin
      int index = count - 2 - delay;
      if (index >= 0 && history[index])
        total += delay <= RATIO ? delay : 2 * RATIO - delay;
    end
    return total;
  endfunction

  task automatic fail(input string text);
    failures++;
    if (failures <= 10) $display("fail at clock %0d: %0s", clock, text);
  endtask

  // CHECKS AT EVERY CLOCK
  always @(posedge clk) begin
    int expected;

    if (reset === 1'b0 && reset_seen) started = 1'b1;

    if (started) begin
      unknown_outputs += $countbits({word, valid}, 1'bx, 1'bz);
      if (valid === 1'b1) begin
        words++;
        expected = reference();
        if (since != RATIO)
          fail($sformatf("word %0d comes %0d clocks after the previous strobe", words, since));
        if (word !== 15'(expected))
          fail($sformatf("word %0d reads %0d, expected %0d", words, word, expected));
        since = 0;
      end else if (since == RATIO) begin
        fail($sformatf("no strobe %0d clocks after the previous one", RATIO));
      end
    end

    if (reset === 1'b1) begin
      reset_seen = 1'b1;
      count = 0;
      since = 0;
    end else if (started) begin
      if (count >= CAPACITY) $fatal(1, "history is full at clock %0d", clock);
      history[count] = bitstream;
      count++;
      since++;
    end
  end

  // STIMULUS
  int toned = 0;

  task automatic step();
    #(PERIOD_NS / 2) clk = 1'b1;
    #(PERIOD_NS / 2) clk = 1'b0;
    clock++;
  endtask

  task automatic hold(input real current, input int clocks);
    photocurrent = current;
    repeat (clocks) step();
  endtask

  task automatic tone(input int clocks);
    repeat (clocks) begin
      photocurrent = TONE_MEAN + TONE_AMPLITUDE
                     * $sin(2.0 * PI * TONE_FREQUENCY * (toned + 0.5) * PERIOD_NS * 1e-9);
      toned++;
      step();
    end
  endtask

  initial begin
    // UNKNOWN START, THEN RESET
    hold(0.0, 5);
    reset = 1'b1;
    hold(0.0, 4);
    reset = 1'b0;

    // DC STRETCHES
    hold(0.0, 24 * RATIO);
    hold(2.65e-6, 24 * RATIO);
    hold(6.0e-6, 24 * RATIO);                  // above full scale, density one
    hold(1.2e-6, 24 * RATIO);

    // TONE WITH A SECOND RESET
    // The second reset falls in the middle of a word, so the words restart on a new phase.
    tone(3 * TONE_PERIOD + 77);
    reset = 1'b1;
    tone(3);
    reset = 1'b0;
    tone(5 * TONE_PERIOD);

    if (!started) $fatal(1, "reset was never released");
    $display("checked %0d words in %0d clocks", words, clock);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
