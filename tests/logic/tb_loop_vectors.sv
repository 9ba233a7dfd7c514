// loop_core driven from a vector file, one line per REF cycle, for comparison with the Python logic.
`timescale 1ps / 1ps

module tb_loop_vectors;

  localparam int PERIOD = 4000;

  logic              clock = 1'b0;
  logic              rst_n = 1'b0;
  logic [15:0]       q = '0;
  logic              lead = 1'b0;
  logic [7:0]        kp;
  logic [15:0]       ki;
  logic [25:0]       integral_preset;
  logic              gear;
  logic [30:0]       i_u;
  logic [4:0]        i_b;
  logic [6:0]        p;
  logic [9:0]        word;
  logic [25:0]       integral;
  logic signed [4:0] error;

  loop_core dut (
    .clock           (clock),
    .rst_n           (rst_n),
    .q               (q),
    .lead            (lead),
    .kp              (kp),
    .ki              (ki),
    .integral_preset (integral_preset),
    .gear            (gear),
    .i_u             (i_u),
    .i_b             (i_b),
    .p               (p),
    .word            (word),
    .integral        (integral),
    .error           (error)
  );

  always #(PERIOD / 2) clock = ~clock;

  string  vectors, results;
  int     source, sink, count, cycles;
  int     kp_value, ki_value, preset_value, gear_value;
  logic   rst_value, lead_value;
  logic [15:0] q_value;

  initial begin
    if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("results=%s", results) ||
        !$value$plusargs("kp=%d", kp_value) || !$value$plusargs("ki=%d", ki_value) ||
        !$value$plusargs("preset=%d", preset_value) || !$value$plusargs("gear=%d", gear_value))
      $fatal(1, "needs +vectors, +results, +kp, +ki, +preset and +gear");
    kp = 8'(kp_value);
    ki = 16'(ki_value);
    integral_preset = 26'(preset_value);
    gear = gear_value[0];

    source = $fopen(vectors, "r");
    sink = $fopen(results, "w");
    if (source == 0 || sink == 0)
      $fatal(1, "cannot open the vector or result file");

    // Inputs change just after REF falls, as the TDC's retiming flop drives them
    cycles = 0;
    while (!$feof(source)) begin
      count = $fscanf(source, "%h %h %h\n", rst_value, q_value, lead_value);
      if (count != 3)
        $fatal(1, "vector line %0d is garbled", cycles + 1);
      @(negedge clock);
      #10;
      rst_n = rst_value;
      q = q_value;
      lead = lead_value;
      @(posedge clock);
      #10;
      $fdisplay(sink, "%0d %0d %0d", p, integral, word);
      cycles++;
    end
    $fclose(source);
    $fclose(sink);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
