// First-order sigma-delta from the integral word to the 10-bit integral DAC word.
// The top 8 fraction bits are accumulated and each carry adds one DAC LSB for that cycle. The
// integer part is held at 1022 while a fraction is present, so the word reaches at most 1023 and
// never wraps to 0. The word is registered as 31 thermometer bits and 5 binary bits, because
// these registers drive the DAC switches directly.
module sigma_delta (
  input  logic        clock,
  input  logic        rst_n,
  input  logic [25:8] level,
  output logic [9:0]  word,
  output logic [30:0] unary,
  output logic [4:0]  binary
);

  logic [7:0]  accumulator;
  logic [7:0]  fraction;
  logic [9:0]  whole;
  logic [8:0]  total;
  logic [9:0]  word_next;
  logic [4:0]  unary_count;
  logic [30:0] unary_next;

  assign fraction = level[15:8];
  assign whole    = (level[25:16] == 10'd1023 && fraction != 0) ? 10'd1022 : level[25:16];

  // accumulate
  assign total     = rst_n ? {1'b0, accumulator} + {1'b0, fraction} : {1'b0, fraction};
  assign word_next = whole + {9'd0, total[8]};

  // decode
  assign unary_count = word_next[9:5];

  always_comb begin
    for (int k = 0; k < 31; k++)
      unary_next[k] = unary_count > 5'(k);
  end

  always_ff @(posedge clock) begin
    if (!rst_n)
      accumulator <= '0;
    else
      accumulator <= total[7:0];
    word   <= word_next;
    unary  <= unary_next;
    binary <= word_next[4:0];
  end

endmodule
