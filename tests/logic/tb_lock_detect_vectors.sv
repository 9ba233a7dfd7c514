// lock_detect driven from a vector file, one line per REF cycle, for comparison with the Python logic.
`timescale 1ps / 1ps

module tb_lock_detect_vectors;

  localparam int PERIOD = 4000;

  logic              clock = 1'b0;
  logic              rst_n = 1'b0;
  logic              enable = 1'b0;
  logic signed [4:0] error = '0;
  logic [9:0]        word = '0;
  logic              locked;
  logic              lost;

  lock_detect dut (
    .clock  (clock),
    .rst_n  (rst_n),
    .enable (enable),
    .error  (error),
    .word   (word),
    .locked (locked),
    .lost   (lost)
  );

  always #(PERIOD / 2) clock = ~clock;

  string      vectors, results;
  int         source, sink, count, cycles;
  logic       rst_value, enable_value;
  logic [4:0] error_value;
  logic [9:0] word_value;

  initial begin
    if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("results=%s", results))
      $fatal(1, "needs +vectors and +results");
    source = $fopen(vectors, "r");
    sink = $fopen(results, "w");
    if (source == 0 || sink == 0)
      $fatal(1, "cannot open the vector or result file");

    // inputs change after REF falls and outputs are read after it rises
    cycles = 0;
    while (!$feof(source)) begin
      count = $fscanf(source, "%h %h %h %h\n", rst_value, enable_value, error_value, word_value);
      if (count != 4)
        $fatal(1, "vector line %0d is garbled", cycles + 1);
      @(negedge clock);
      #10;
      rst_n = rst_value;
      enable = enable_value;
      error = error_value;
      word = word_value;
      @(posedge clock);
      #10;
      $fdisplay(sink, "%h %h", locked, lost);
      cycles++;
    end
    $fclose(source);
    $fclose(sink);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
