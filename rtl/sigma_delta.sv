// First-order sigma-delta from the integral word to the 10-bit integral DAC word, as next values.
// The top 8 fraction bits are accumulated and each carry adds one DAC LSB for that cycle. The
// integer part is held at 1022 while a fraction is present, so the word reaches at most 1023 and
// never wraps to 0. Reset clears the accumulator.
module sigma_delta (
  input  logic        rst_n,
  input  logic [25:8] level,
  input  logic [7:0]  accumulator,
  output logic [7:0]  next_accumulator,
  output logic [9:0]  next_word
);

  logic [7:0] fraction;
  logic [9:0] whole;
  logic [8:0] total;

  assign fraction = level[15:8];
  assign whole    = (level[25:16] == 10'd1023 && fraction != 0) ? 10'd1022 : level[25:16];

  // accumulate
  assign total     = rst_n ? {1'b0, accumulator} + {1'b0, fraction} : {1'b0, fraction};
  assign next_word = whole + {9'd0, total[8]};

  assign next_accumulator = rst_n ? total[7:0] : '0;

endmodule
