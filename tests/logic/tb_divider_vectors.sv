// divider_seq driven from a vector file, one division a line: dividend and divisor in hex.
`timescale 1ps / 1ps

module tb_divider_vectors;

  localparam int PERIOD = 4000;

  logic        clock = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [41:0] dividend = '0;
  logic [23:0] divisor = '0;
  logic        busy;
  logic        done;
  logic [20:0] quotient;

  divider_seq dut (
    .clock    (clock),
    .rst_n    (rst_n),
    .start    (start),
    .dividend (dividend),
    .divisor  (divisor),
    .busy     (busy),
    .done     (done),
    .quotient (quotient)
  );

  always #(PERIOD / 2) clock = ~clock;

  string       vectors, results, line, extra;
  int          source, sink, fields, divisions, cycles;
  logic [41:0] dividend_value;
  logic [23:0] divisor_value;

  initial begin
    if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("results=%s", results))
      $fatal(1, "needs +vectors and +results");
    source = $fopen(vectors, "r");
    sink = $fopen(results, "w");
    if (source == 0 || sink == 0)
      $fatal(1, "cannot open the vector or result file");

    @(negedge clock);
    #10;
    rst_n = 1'b1;
    divisions = 0;
    while ($fgets(line, source) != 0) begin
      fields = $sscanf(line, "%h %h %s", dividend_value, divisor_value, extra);
      if (fields != 2 || ^{dividend_value, divisor_value} === 1'bx)
        $fatal(1, "vector line %0d is garbled", divisions + 1);

      // operands for one edge, then the clocks to done
      dividend = dividend_value;
      divisor = divisor_value;
      start = 1'b1;
      @(negedge clock);
      #10;
      start = 1'b0;
      dividend = '0;
      divisor = '0;
      cycles = 0;
      while (!done && cycles < 100) begin
        @(negedge clock);
        #10;
        cycles++;
      end
      $fdisplay(sink, "%0d %0d", quotient, cycles);
      divisions++;
    end
    $fclose(source);
    $fclose(sink);
    $display("divisions = %0d", divisions);
    $finish;
  end

endmodule
