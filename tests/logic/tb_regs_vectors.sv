// regs driven from a vector file, one line per REF cycle, for comparison with the Python logic.
`timescale 1ps / 1ps

module tb_regs_vectors;

  localparam int PERIOD = 4000;

  logic        clock = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  address = '0;
  logic [15:0] write_data = '0;
  logic        write = 1'b0;
  logic [2:0]  state = '0;
  logic        locked = 1'b0;
  logic        cal_fail = 1'b0;
  logic [1:0]  cal_cause = '0;
  logic [1:0]  attempts = '0;
  logic [3:0]  band = '0;
  logic [9:0]  word = '0;
  logic [15:0] g_p = '0;
  logic [15:0] g_i = '0;
  logic [7:0]  kp_code = '0;
  logic [15:0] ki_code = '0;
  logic [11:0] measured = '0;

  logic [15:0] read_data;
  logic [4:0]  ratio;
  logic [2:0]  m;
  logic [1:0]  s;
  logic        ratio_changed;
  logic        restart;
  logic        trim_bypass;
  logic        band_override_enable;
  logic [3:0]  band_override;
  logic        word_override_enable;
  logic [9:0]  word_override;
  logic [7:0]  kp;
  logic [15:0] ki;
  logic [15:0] bias_wait;

  regs dut (.*);

  always #(PERIOD / 2) clock = ~clock;

  string       vectors, results;
  int          source, sink, count, cycles;
  logic        rst_value, write_value, locked_value, cal_fail_value;
  logic [4:0]  address_value;
  logic [15:0] data_value, g_p_value, g_i_value, ki_code_value;
  logic [2:0]  state_value;
  logic [1:0]  cause_value, attempts_value;
  logic [3:0]  band_value;
  logic [9:0]  word_value;
  logic [7:0]  kp_code_value;
  logic [11:0] measured_value;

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
      count = $fscanf(source, "%h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h\n",
                      rst_value, address_value, write_value, data_value, state_value, locked_value,
                      cal_fail_value, cause_value, attempts_value, band_value, word_value, g_p_value,
                      g_i_value, kp_code_value, ki_code_value, measured_value);
      if (count != 16)
        $fatal(1, "vector line %0d is garbled", cycles + 1);
      @(negedge clock);
      #10;
      rst_n = rst_value;
      address = address_value;
      write = write_value;
      write_data = data_value;
      state = state_value;
      locked = locked_value;
      cal_fail = cal_fail_value;
      cal_cause = cause_value;
      attempts = attempts_value;
      band = band_value;
      word = word_value;
      g_p = g_p_value;
      g_i = g_i_value;
      kp_code = kp_code_value;
      ki_code = ki_code_value;
      measured = measured_value;
      @(posedge clock);
      #10;
      $fdisplay(sink, "%h %h %h %h %h %h %h %h %h %h %h %h %h %h", read_data, ratio, m, s, ratio_changed,
                restart, trim_bypass, band_override_enable, band_override, word_override_enable,
                word_override, kp, ki, bias_wait);
      cycles++;
    end
    $fclose(source);
    $fclose(sink);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
