// dpll_logic driven from a vector file, one line per REF cycle, for comparison with the Python logic.
`timescale 1ps / 1ps

module tb_top_vectors;

  localparam int PERIOD = 4000;

  logic        clock = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] q = '0;
  logic        lead = 1'b0;
  logic [3:0]  count_gray = '0;
  logic [4:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_read_data;
  logic [3:0]  band;
  logic [30:0] i_u;
  logic [4:0]  i_b;
  logic [6:0]  p;
  logic        bias_en;
  logic [2:0]  m;
  logic [1:0]  s;
  logic        locked;
  logic        cal_fail;

  dpll_logic dut (
    .clock          (clock),
    .rst_n          (rst_n),
    .q              (q),
    .lead           (lead),
    .count_gray     (count_gray),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_write      (reg_write),
    .reg_read_data  (reg_read_data),
    .band           (band),
    .i_u            (i_u),
    .i_b            (i_b),
    .p              (p),
    .bias_en        (bias_en),
    .m              (m),
    .s              (s),
    .locked         (locked),
    .cal_fail       (cal_fail)
  );

  always #(PERIOD / 2) clock = ~clock;

  string       vectors, results;
  int          source, sink, count, cycles;
  logic        rst_value, lead_value, write_value;
  logic [15:0] q_value, data_value;
  logic [3:0]  gray_value;
  logic [4:0]  address_value;

  initial begin
    if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("results=%s", results))
      $fatal(1, "needs +vectors and +results");
    source = $fopen(vectors, "r");
    sink = $fopen(results, "w");
    if (source == 0 || sink == 0)
      $fatal(1, "cannot open the vector or result file");

    // Inputs change just after REF falls, as the TDC's retiming flop drives q and lead
    cycles = 0;
    while (!$feof(source)) begin
      count = $fscanf(source, "%h %h %h %h %h %h %h\n", rst_value, q_value, lead_value, gray_value,
                      address_value, data_value, write_value);
      if (count != 7)
        $fatal(1, "vector line %0d is garbled", cycles + 1);
      @(negedge clock);
      #10;
      rst_n = rst_value;
      q = q_value;
      lead = lead_value;
      count_gray = gray_value;
      reg_address = address_value;
      reg_write_data = data_value;
      reg_write = write_value;
      @(posedge clock);
      #10;
      $fdisplay(sink, "%h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h",
                reg_read_data, band, i_u, i_b, p, bias_en, m, s, locked, cal_fail,
                dut.state, dut.error, dut.integral, dut.word, dut.cal_cause, dut.attempts,
                dut.loop_run, dut.gear, dut.loop_kp, dut.loop_ki, dut.measured,
                dut.kp_code, dut.ki_code, dut.g_p, dut.g_i);
      cycles++;
    end
    $fclose(source);
    $fclose(sink);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
