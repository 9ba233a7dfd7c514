// gain_trim driven from a vector file, one line per REF cycle, for comparison with the Python trim.
`timescale 1ps / 1ps

module tb_trim_vectors;

  localparam int PERIOD = 4000;

  logic              clock = 1'b0;
  logic              rst_n = 1'b0;
  logic              start = 1'b0;
  logic signed [4:0] error = '0;
  logic [9:0]        word0 = '0;
  logic [15:0]       fraction0 = '0;
  logic              busy, done, fail;
  logic [9:0]        hold_word;
  logic [6:0]        hold_p;
  logic [7:0]        kp_code;
  logic [15:0]       ki_code, g_p, g_i;
  logic [1:0]        fail_cause;

  gain_trim dut (
    .clock      (clock),
    .rst_n      (rst_n),
    .start      (start),
    .error      (error),
    .select     (17'd1 << (int'(error) + 8)),
    .word0      (word0),
    .fraction0  (fraction0),
    .busy       (busy),
    .done       (done),
    .fail       (fail),
    .hold_word  (hold_word),
    .hold_p     (hold_p),
    .kp_code    (kp_code),
    .ki_code    (ki_code),
    .g_p        (g_p),
    .g_i        (g_i),
    .fail_cause (fail_cause)
  );

  always #(PERIOD / 2) clock = ~clock;

  string       vectors, results;
  int          source, sink, count, cycles;
  logic        rst_value, start_value;
  logic [4:0]  error_value;
  logic [9:0]  word_value;
  logic [15:0] fraction_value;

  initial begin
    if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("results=%s", results))
      $fatal(1, "needs +vectors and +results");

    source = $fopen(vectors, "r");
    sink = $fopen(results, "w");
    if (source == 0 || sink == 0)
      $fatal(1, "cannot open the vector or result file");

    // Inputs change just after REF falls, as the TDC's retiming flop drives the error
    cycles = 0;
    while (!$feof(source)) begin
      count = $fscanf(source, "%h %h %h %h %h\n", rst_value, start_value, error_value, word_value, fraction_value);
      if (count != 5)
        $fatal(1, "vector line %0d is garbled", cycles + 1);
      @(negedge clock);
      #10;
      rst_n = rst_value;
      start = start_value;
      error = error_value;
      word0 = word_value;
      fraction0 = fraction_value;
      @(posedge clock);
      #10;
      $fdisplay(sink, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                busy, done, fail, hold_word, hold_p, kp_code, ki_code, g_p, g_i, fail_cause);
      cycles++;
    end
    $fclose(source);
    $fclose(sink);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
