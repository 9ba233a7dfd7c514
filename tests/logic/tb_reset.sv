// Every output of dpll_logic must be known from the first clock in reset on, with known inputs.
`timescale 1ps / 1ps

module tb_reset;

  localparam int PERIOD       = 4000;
  localparam int RESET_CYCLES = 4;
  localparam int AFTER_CYCLES = 200;

  logic        clock = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] q = 16'h00FF;
  logic        lead = 1'b0;
  logic [3:0]  count_gray = '0;
  logic [4:0]  reg_address = 5'h10;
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

  int unknowns = 0;
  int cycle;
  logic [5:0] binary;

  task automatic check(input int cycle);
    if ($isunknown(reg_read_data)) begin unknowns++; $display("cycle %0d: reg_read_data %b", cycle, reg_read_data); end
    if ($isunknown(band))          begin unknowns++; $display("cycle %0d: band %b", cycle, band); end
    if ($isunknown(i_u))           begin unknowns++; $display("cycle %0d: i_u %b", cycle, i_u); end
    if ($isunknown(i_b))           begin unknowns++; $display("cycle %0d: i_b %b", cycle, i_b); end
    if ($isunknown(p))             begin unknowns++; $display("cycle %0d: p %b", cycle, p); end
    if ($isunknown(bias_en))       begin unknowns++; $display("cycle %0d: bias_en %b", cycle, bias_en); end
    if ($isunknown(m))             begin unknowns++; $display("cycle %0d: m %b", cycle, m); end
    if ($isunknown(s))             begin unknowns++; $display("cycle %0d: s %b", cycle, s); end
    if ($isunknown(locked))        begin unknowns++; $display("cycle %0d: locked %b", cycle, locked); end
    if ($isunknown(cal_fail))      begin unknowns++; $display("cycle %0d: cal_fail %b", cycle, cal_fail); end
  endtask

  // Known inputs that move every cycle: a TDC word walking across the line, a running count and
  // reads of every address
  initial begin
    for (cycle = 0; cycle < RESET_CYCLES + AFTER_CYCLES; cycle++) begin
      @(negedge clock);
      #10;
      rst_n = cycle >= RESET_CYCLES;
      binary = 6'(cycle % 17);
      q = (binary == 0) ? 16'h0000 : 16'hFFFF >> (16 - binary);
      lead = cycle[2];
      count_gray = 4'(cycle * 6) ^ (4'(cycle * 6) >> 1);
      reg_address = 5'(cycle % 24);
      @(posedge clock);
      #10;
      check(cycle);
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
