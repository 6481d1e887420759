// Readout logic of the four-channel part: the decimator and the channel sequencer.
module readout (
  input  logic        clk,
  input  logic        reset,          // synchronous, active high
  input  logic        bitstream,
  input  logic        fixed,
  input  logic [1:0]  fixed_channel,
  input  logic [3:0]  visit_words,
  output logic [1:0]  ch,
  output logic [14:0] word,
  output logic        valid,
  output logic [1:0]  tag             // channel that made word
);

  logic restart;
  logic [14:0] filtered;
  logic filtered_valid;

  decimator filter (
    .clk(clk), .reset(restart), .bitstream(bitstream), .word(filtered), .valid(filtered_valid)
  );

  sequencer selector (
    .clk(clk), .reset(reset), .fixed(fixed), .fixed_channel(fixed_channel),
    .visit_words(visit_words), .word(filtered), .valid(filtered_valid), .restart(restart),
    .ch(ch), .kept_word(word), .kept_valid(valid), .kept_channel(tag)
  );

endmodule
