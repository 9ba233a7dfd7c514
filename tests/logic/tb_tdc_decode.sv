// tdc_decode over every TDC word and latch value, against a count of ones kept here.
`timescale 1ps / 1ps

module tb_tdc_decode;

  logic [15:0]       q;
  logic              lead;
  logic signed [4:0] error;
  logic [16:0]       select;

  tdc_decode dut (
    .q      (q),
    .lead   (lead),
    .error  (error),
    .select (select)
  );

  int ones, expected, words, wrong;

  initial begin
    words = 0;
    wrong = 0;
    for (int latch = 0; latch < 2; latch++) begin
      for (int word = 0; word < 65536; word++) begin
        q = 16'(word);
        lead = latch[0];
        #1;
        ones = 0;
        for (int i = 0; i < 16; i++)
          ones += q[i];
        if (q[0] && !q[15])
          expected = 8 - ones;
        else
          expected = lead ? -8 : 8;
        if (int'(error) != expected || select !== 17'd1 << (expected + 8)) begin
          if (wrong < 5)
            $display("q %h lead %0d: error %0d select %b, expected %0d", q, lead, error, select, expected);
          wrong++;
        end
        words++;
      end
    end
    $display("words = %0d", words);
    $display("wrong = %0d", wrong);
    $finish;
  end

endmodule
