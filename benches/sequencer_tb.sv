`timescale 1ns / 1ps
module sequencer_run #(
  parameter integer LATENCY = 1                // of the multiplexer model
) (
  output bit done,
  output int failures,
  output int unknown_outputs,
  output int kept_words
);

  localparam real PERIOD_NS = 200.0;
  localparam int RATIO = 128;
  localparam int TAPS = 2 * RATIO - 1;
  localparam int CAPACITY = 1 << 16;           // decisions kept since the decimator's release
  localparam int LEAD = 3;                     // clocks from a change of ch to the valid of the last word before it

  logic clk = 1'b0;
  logic reset = 1'b0;
  logic fixed = 1'b0;
  logic [1:0] fixed_channel = 2'd0;
  logic [3:0] visit_words = 4'd1;
  real current [4] = '{0.8e-6, 2.1e-6, 3.4e-6, 4.6e-6};   // A
  logic bs;
  logic [1:0] bs_channel;
  logic [1:0] ch, tag;
  logic [14:0] word;
  logic valid;

  // The model decides 25 ns after the rising edge, on the multiplexer's retiming clock, so
  // the decimator takes each decision at the next edge without a race.
  cahlux4_model #(.LATENCY(LATENCY)) model (
    .clk(clk), .photocurrent0(current[0]), .photocurrent1(current[1]),
    .photocurrent2(current[2]), .photocurrent3(current[3]),
    .ch(ch), .bs(bs), .bs_channel(bs_channel)
  );

  readout dut (
    .clk(clk), .reset(reset), .bitstream(bs), .fixed(fixed), .fixed_channel(fixed_channel),
    .visit_words(visit_words), .ch(ch), .word(word), .valid(valid), .tag(tag)
  );

  // REFERENCE
  bit history [CAPACITY];
  logic [1:0] origin [CAPACITY];
  int count = 0;                               // decisions since the decimator's release
  int clock = 0;
  int dropped_words = 0;
  int switches = 0;
  bit reset_seen = 1'b0;
  bit started = 1'b0;

  // The decimator's word ends with the decision it took two clocks before valid rose, which
  // is the third newest in the history when valid is read.
  task automatic reference(output int value, output int taps, output bit clean, output logic [1:0] maker);
    value = 0;
    taps = 0;
    clean = 1'b1;
    maker = origin[count - 3];
    for (int delay = 1; delay <= TAPS; delay++) begin
      int index = count - 2 - delay;
      if (index >= 0) begin
        taps++;
        if (history[index]) value += delay <= RATIO ? delay : 2 * RATIO - delay;
        if (origin[index] !== maker) clean = 1'b0;
      end
    end
  endtask

  task automatic fail(input string text);
    failures++;
    if (failures <= 10) $display("latency %0d, fail at clock %0d: %0s", LATENCY, clock, text);
  endtask

  // SCOREBOARD
  // A word is kept exactly when its kernel is complete and holds one channel alone. After a
  // reset the decimator has lost the first decision of the second word, so 254 taps count as
  // complete. A switch that leaves ch where it was drops a clean word, which the stimulus
  // allows for by hand.
  bit expected = 1'b0;                         // a sequencer output is due
  bit expected_keep;
  int expected_value;
  logic [1:0] expected_channel;
  string expected_reason;
  int allowance = 0;                           // clean words that may be dropped
  int allowance_words = 0;

  // Switch timing and visits
  logic [1:0] last_ch;
  bit switch_open = 1'b0;                      // a ch change awaits its valid
  int switch_clock;
  int visit_words_seen = 0;
  int visit_kept = 0;
  int event_clock = 0;                         // last change of a control or reset
  int visit_start = 0;
  int visits [9];
  bit scan_entered = 1'b0;
  bit sampled_fixed;
  logic [1:0] sampled_channel;
  logic [3:0] sampled_words;

  always @(posedge clk) begin
    int value, taps;
    bit clean;
    logic [1:0] maker;

    if (reset === 1'b0 && reset_seen) started = 1'b1;
    if (reset === 1'b1) reset_seen = 1'b1;

    if (started) begin
      unknown_outputs += $countbits({ch, word, valid, tag}, 1'bx, 1'bz);

      // Sequencer outputs for the word seen at the previous edge
      if (expected) begin
        if (valid === 1'b0) dropped_words++;
        if (expected_keep && valid === 1'b0 && allowance > 0)
          allowance--;
        else if (valid !== expected_keep)
          fail($sformatf("valid reads %b for a word %0s", valid, expected_reason));
        else if (expected_keep) begin
          kept_words++;
          visit_kept++;
          if (word !== 15'(expected_value))
            fail($sformatf("kept word reads %0d, expected %0d", word, expected_value));
          if (tag !== expected_channel)
            fail($sformatf("kept word tagged %0d, made by channel %0d", tag, expected_channel));
        end
        expected = 1'b0;
      end else if (valid !== 1'b0) begin
        fail("valid without a word from the decimator");
      end

      // Changes of ch
      if (ch !== last_ch && dut.restart === 1'b0) begin
        switches++;
        if (switch_open) fail("ch changed twice between two words");
        if (sampled_fixed && ch !== sampled_channel)
          fail($sformatf("ch moved to %0d in fixed mode on channel %0d", ch, sampled_channel));
        if (!sampled_fixed && scan_entered && last_ch !== 2'd0 && ch !== 2'd0)
          fail($sformatf("scan mode started on channel %0d", ch));
        else if (!sampled_fixed && !scan_entered && ch !== 2'(last_ch + 1))
          fail($sformatf("ch stepped from %0d to %0d", last_ch, ch));
        if (!sampled_fixed && visit_start > event_clock) begin
          if (visit_words_seen != sampled_words + 1 || visit_kept != sampled_words)
            fail($sformatf("a visit at M = %0d took %0d words and kept %0d",
                           sampled_words, visit_words_seen, visit_kept));
          visits[sampled_words]++;
        end
        switch_open = 1'b1;
        switch_clock = clock;
        scan_entered = 1'b0;
        visit_start = clock;
        visit_words_seen = 0;
        visit_kept = 0;
      end

      // Words from the decimator
      if (dut.filtered_valid === 1'b1) begin
        reference(value, taps, clean, maker);
        visit_words_seen++;
        if (dut.filtered !== 15'(value))
          fail($sformatf("decimator word reads %0d, expected %0d", dut.filtered, value));
        if (switch_open && clock - switch_clock != LEAD)
          fail($sformatf("ch changed %0d clocks before valid, expected %0d", clock - switch_clock, LEAD));
        switch_open = 1'b0;

        expected = 1'b1;
        expected_keep = clean && taps >= TAPS - 1 && reset !== 1'b1;
        expected_reason = !clean ? "that mixes two channels"
                        : taps < TAPS - 1 ? "that holds part of its kernel"
                        : reset === 1'b1 ? "that reset cuts off" : "of one channel";
        expected_value = value;
        expected_channel = maker;

        if (allowance_words > 0 && --allowance_words == 0 && allowance > 0) begin
          fail("a switch that kept its channel dropped no word");
          allowance = 0;
        end
      end
    end

    if (dut.restart === 1'b1) begin
      count = 0;
      switch_open = 1'b0;
      event_clock = clock;
    end else if (started) begin
      if (count >= CAPACITY) $fatal(1, "history is full at clock %0d", clock);
      history[count] = bs;
      origin[count] = bs_channel;
      count++;
    end

    last_ch = ch;
    sampled_fixed = fixed;
    sampled_channel = fixed_channel;
    sampled_words = visit_words;
  end

  // STIMULUS
  task automatic step();
    #(PERIOD_NS / 2) clk = 1'b1;
    #(PERIOD_NS / 2) clk = 1'b0;
    clock++;
  endtask

  task automatic words(input int number);
    repeat (number * RATIO) step();
  endtask

  // Steps to the given phase of the decimator, the count of its decisions modulo 128. The
  // sequencer switches on the edge that leaves phase 124.
  task automatic to_phase(input int phase);
    step();
    while (count % RATIO != phase) step();
  endtask

  task automatic pulse_reset(input int clocks);
    reset = 1'b1;
    repeat (clocks) step();
    reset = 1'b0;
  endtask

  task automatic set_words(input int number);
    visit_words = 4'(number);
    event_clock = clock;
  endtask

  task automatic set_mode(input bit hold, input logic [1:0] selection);
    if (hold != fixed && (hold ? selection : 2'd0) === ch) begin
      allowance++;
      allowance_words = 4;
    end
    if (!hold && fixed) scan_entered = 1'b1;
    if (hold || fixed) event_clock = clock;
    fixed = hold;
    fixed_channel = selection;
  endtask

  task automatic expect_channel(input logic [1:0] selection);
    if (ch !== selection) fail($sformatf("ch reads %0d in fixed mode on channel %0d", ch, selection));
  endtask

  task automatic expect_visits(input int number);
    if (visits[number] < 2) fail($sformatf("%0d full visits checked at M = %0d", visits[number], number));
  endtask

  initial begin
    done = 1'b0;
    failures = 0;
    unknown_outputs = 0;
    kept_words = 0;

    // UNKNOWN START, THEN RESET IN SCAN MODE AT M = 1
    repeat (5) step();
    pulse_reset(4);
    words(26);

    // M = 3, SET IN THE MIDDLE OF A VISIT
    // The fixed channel is changed in scan mode too, where it must not count as a switch.
    to_phase(40);
    set_words(3);
    words(18);
    to_phase(124);
    set_mode(1'b0, 2'd3);
    words(18);

    // M = 8, SET JUST BEFORE A SWITCH EDGE
    to_phase(124);
    set_words(8);
    words(80);

    // RESET IN THE MIDDLE OF A WORD, ONE CLOCK
    to_phase(77);
    set_words(1);
    pulse_reset(1);
    words(20);

    // FIXED MODE ON THE CHANNEL UNDER WAY, SO THE SWITCH KEEPS CH
    to_phase(90);
    set_mode(1'b1, ch);
    words(6);
    expect_channel(fixed_channel);

    // FIXED CHANNEL CHANGED AT THE SWITCH EDGE, THEN JUST AFTER IT
    to_phase(124);
    set_mode(1'b1, fixed_channel + 2'd2);
    words(6);
    expect_channel(fixed_channel);
    to_phase(125);
    set_mode(1'b1, fixed_channel + 2'd1);
    words(6);
    expect_channel(fixed_channel);

    // RESET IN FIXED MODE, FOUR CLOCKS IN THE MIDDLE OF A WORD
    to_phase(13);
    pulse_reset(4);
    words(6);
    expect_channel(fixed_channel);

    // BACK TO SCAN MODE AT M = 3
    to_phase(60);
    set_words(3);
    set_mode(1'b0, fixed_channel);
    words(40);

    if (!started) $fatal(1, "reset was never released");
    expect_visits(1);
    expect_visits(3);
    expect_visits(8);
    if (allowance > 0) fail("a switch that kept its channel dropped no word");

    $display("latency %0d: checked %0d kept words and %0d dropped, %0d switches, in %0d clocks",
             LATENCY, kept_words, dropped_words, switches, clock);
    done = 1'b1;
  end

endmodule

// The multiplexer moves in phase 1 of the cycle that ch changes in (latency 1). The sequencer
// leaves one decision of slack ahead of each kept word, so it is also run with a multiplexer
// that takes ch a cycle late.
module sequencer_tb;

  bit done [2];
  int failures [2];
  int unknown_outputs [2];
  int kept_words [2];

  sequencer_run #(.LATENCY(1)) planned (done[0], failures[0], unknown_outputs[0], kept_words[0]);
  sequencer_run #(.LATENCY(2)) late (done[1], failures[1], unknown_outputs[1], kept_words[1]);

  initial begin
    wait (done[0] && done[1]);
    $display("sequencer_failures = %0d", failures[0] + failures[1]);
    $display("sequencer_unknown = %0d", unknown_outputs[0] + unknown_outputs[1]);
    $display("sequencer_words = %0d", kept_words[0] + kept_words[1]);
    $finish;
  end

endmodule
