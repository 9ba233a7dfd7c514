// Self-checking testbench of loop_core against a reference model kept here.
`timescale 1ps / 1ps

module tb_loop_core;

  localparam int PERIOD = 4000;
  localparam longint FULL = (64'd1 << 26) - 1;

  logic              clock = 1'b0;
  logic              rst_n;
  logic [15:0]       q;
  logic              lead;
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

  logic [15:0]       decode_q;
  logic              decode_lead;
  logic signed [4:0] decode_error;

  int passed = 0;
  int failed = 0;
  int reset_unknowns = 0;

  // reference model state
  longint model_integral;
  int     model_accumulator;
  int     model_p_sign;
  int     model_p_magnitude;
  int     model_word;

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

  tdc_decode decode_only (
    .q     (decode_q),
    .lead  (decode_lead),
    .error (decode_error)
  );

  always #(PERIOD / 2) clock = ~clock;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0t ps: %s", $time, name);
    end
  endtask

  function automatic logic [15:0] thermometer(input int ones);
    return 16'((32'd1 << ones) - 1);
  endfunction

  // TDC word for an error inside the line, 8 - e ones
  function automatic logic [15:0] code(input int e);
    return thermometer(8 - e);
  endfunction

  // registered outputs, then error, which decodes q without a register
  function automatic int unknown_register_bits();
    int count = 0;
    if ($isunknown(i_u)) count++;
    if ($isunknown(i_b)) count++;
    if ($isunknown(p)) count++;
    if ($isunknown(word)) count++;
    if ($isunknown(integral)) count++;
    return count;
  endfunction

  function automatic int unknown_bits();
    return unknown_register_bits() + ($isunknown(error) ? 1 : 0);
  endfunction

  // reference model, one REF rising edge
  task automatic model_reset();
    model_integral    = integral_preset;
    model_accumulator = 0;
    model_p_sign      = 0;
    model_p_magnitude = 0;
    model_word        = ((integral_preset >> 16) == 1023 && ((integral_preset >> 8) & 255) != 0)
                        ? 1022 : int'(integral_preset >> 16);
  endtask

  task automatic model_step(input int e);
    longint kp_gain, ki_gain, product, magnitude, extra, level;
    int whole, fraction;

    kp_gain = gear ? 4 * kp : kp;
    ki_gain = gear ? 16 * ki : ki;

    // p rounds |Kp e| to the nearest LSB, halves away from zero
    product   = kp_gain * (e < 0 ? -e : e);
    magnitude = (2 * product + 16) / 32;
    if (magnitude > 63) magnitude = 63;
    model_p_magnitude = int'(magnitude);
    model_p_sign      = (e > 0 && magnitude != 0) ? 1 : 0;

    model_integral = model_integral + ki_gain * e;
    if (model_integral < 0) model_integral = 0;
    if (model_integral > FULL) model_integral = FULL;

    // gear overflow in proportional LSBs with 4 fraction bits, 16 proportional LSBs an integral LSB
    extra = (gear && product > 63 * 16) ? product - 63 * 16 : 0;
    level = model_integral + (e < 0 ? -extra : extra) * 256;
    if (level < 0) level = 0;
    if (level > FULL) level = FULL;

    whole    = int'(level >> 16);
    fraction = int'((level >> 8) & 255);
    if (whole == 1023 && fraction != 0) whole = 1022;
    model_accumulator = model_accumulator + fraction;
    model_word = whole;
    if (model_accumulator >= 256) begin
      model_accumulator -= 256;
      model_word = whole + 1;
    end
  endtask

  function automatic bit decode_consistent();
    int count = $countones(i_u);
    return i_u == 31'((64'd1 << count) - 1) && word == 10'(32 * count + i_b);
  endfunction

  task automatic compare(input string name);
    check(integral == 26'(model_integral), $sformatf("%s: integral %0d, model %0d", name, integral, model_integral));
    check(p == {model_p_sign[0], model_p_magnitude[5:0]},
          $sformatf("%s: p %b, model sign %0d magnitude %0d", name, p, model_p_sign, model_p_magnitude));
    check(word == 10'(model_word), $sformatf("%s: word %0d, model %0d", name, word, model_word));
    check(decode_consistent(), $sformatf("%s: i_u %b and i_b %0d do not give word %0d", name, i_u, i_b, word));
  endtask

  // q and lead change just after REF falls, as the TDC's retiming flop drives them
  task automatic drive(input logic [15:0] value, input logic lead_value);
    @(negedge clock);
    #10;
    q    = value;
    lead = lead_value;
  endtask

  // one full REF cycle with the model stepped on the rising edge
  task automatic cycle(input logic [15:0] value, input logic lead_value, input int e, input string name);
    drive(value, lead_value);
    @(posedge clock);
    #10;
    model_step(e);
    compare(name);
  endtask

  // synchronous reset on one rising edge, released before the next
  task automatic restart(input logic [25:0] preset);
    @(negedge clock);
    rst_n = 1'b0;
    integral_preset = preset;
    q = code(0);
    lead = 1'b0;
    @(posedge clock);
    #10;
    model_reset();
    rst_n = 1'b1;
  endtask

  int  e_value;
  int  edges;
  int  minimum, maximum;
  int  previous;
  longint total;
  logic [6:0] p_before;
  logic [9:0] word_before;
  int unsigned seed;

  initial begin
    rst_n = 1'b0;
    q = code(0);
    lead = 1'b0;
    kp = 8'd62;
    ki = 16'd240;
    gear = 1'b0;
    integral_preset = 26'd512 << 16;

    // reset from power-up
    #1;
    check(unknown_bits() != 0, "outputs unknown before the first clock edge");
    repeat (3) begin
      @(posedge clock);
      #10;
      reset_unknowns += unknown_bits();
    end
    check(reset_unknowns == 0, "no unknown output during reset");
    check(word == 10'd512 && p == 7'd0 && integral == 26'd512 << 16, "reset loads the preset and clears p");
    q = 16'hxxxx;
    lead = 1'bx;
    @(posedge clock);
    #10;
    check(unknown_register_bits() == 0, "registered outputs stay known with unknown q during reset");
    drive(code(0), 1'b0);
    rst_n = 1'b1;
    repeat (8) begin
      @(posedge clock);
      #10;
      reset_unknowns += unknown_bits();
    end
    check(reset_unknowns == 0, "no unknown output after reset");

    // widths
    check($bits(integral) == 26 && $bits(ki) == 16 && $bits(kp) == 8, "word widths 26, 16 and 8 bits");
    check($bits(word) == 10 && $bits(i_u) == 31 && $bits(i_b) == 5 && $bits(p) == 7, "DAC widths");

    // decode, clean codes
    for (int ones = 1; ones <= 15; ones++) begin
      decode_q = thermometer(ones);
      for (int l = 0; l < 2; l++) begin
        decode_lead = l[0];
        #1;
        check(decode_error == 5'(8 - ones), $sformatf("decode of %0d ones, lead %0d: %0d", ones, l, decode_error));
      end
    end

    // decode, ends taken from lead
    decode_q = 16'h0000; decode_lead = 1'b0; #1;
    check(decode_error == 5'sd8, "no ones, DIV late: +8");
    decode_lead = 1'b1; #1;
    check(decode_error == -5'sd8, "no ones, DIV early: -8");
    decode_q = 16'hFFFF; decode_lead = 1'b1; #1;
    check(decode_error == -5'sd8, "all ones, DIV early: -8");
    decode_lead = 1'b0; #1;
    check(decode_error == 5'sd8, "all ones, DIV late: +8");

    // decode, bubbles inside the line
    decode_lead = 1'b0;
    decode_q = 16'h00BF; #1;
    check(decode_error == 5'sd1, "bubble at q6 of 8 taps reads +1");
    decode_q = 16'h02FF; #1;
    check(decode_error == -5'sd1, "bubble at q8 below q9 reads -1");
    decode_q = 16'h0F5F; #1;
    check(decode_error == -5'sd2, "two bubbles read by their count");
    decode_lead = 1'b1; #1;
    check(decode_error == -5'sd2, "lead ignored inside the line");

    // decode, q0 clear or q15 set is out of range
    decode_q = 16'h00FE; decode_lead = 1'b0; #1;
    check(decode_error == 5'sd8, "q0 clear, DIV late: +8");
    decode_lead = 1'b1; #1;
    check(decode_error == -5'sd8, "q0 clear, DIV early: -8");
    decode_q = 16'h80FF; decode_lead = 1'b0; #1;
    check(decode_error == 5'sd8, "q15 set by DIV's falling edge, DIV late: +8");
    decode_lead = 1'b1; #1;
    check(decode_error == -5'sd8, "q15 set, DIV early: -8");
    decode_q = 16'hC000; decode_lead = 1'b0; #1;
    check(decode_error == 5'sd8, "far end only, DIV late: +8");

    // decode inside the core follows the same rules
    drive(16'h80FF, 1'b0);
    #10;
    check(error == 5'sd8, "core reads q15 set with lead clear as +8");
    drive(code(0), 1'b0);

    // rounding of p
    restart(26'd512 << 16);
    kp = 8'h18;
    cycle(code(1), 1'b0, 1, "Kp 1.5, e +1");
    check(p == 7'b1000010, "Kp 1.5, e +1 rounds to -2");
    cycle(code(-1), 1'b0, -1, "Kp 1.5, e -1");
    check(p == 7'b0000010, "Kp 1.5, e -1 rounds to +2");
    kp = 8'h14;
    cycle(code(1), 1'b0, 1, "Kp 1.25, e +1");
    check(p == 7'b1000001, "Kp 1.25, e +1 rounds to -1");
    kp = 8'h1C;
    cycle(code(-3), 1'b0, -3, "Kp 1.75, e -3");
    check(p == 7'b0000101, "Kp 1.75, e -3 rounds to +5");
    kp = 8'h01;
    cycle(code(7), 1'b0, 7, "Kp 1/16, e +7");
    check(p == 7'b0000000, "p of 7/16 rounds to zero with the sign clear");

    // integral LSB is 2^-16 and accumulates exactly
    restart(26'd300 << 16);
    kp = 8'd0;
    ki = 16'd1;
    repeat (256) cycle(code(1), 1'b0, 1, "Ki 2^-16");
    check(integral == (26'd300 << 16) + 26'd256, "256 cycles of Ki 2^-16 and e +1 add 256 LSBs");
    ki = 16'd3;
    repeat (100) cycle(code(-7), 1'b0, -7, "Ki 3 x 2^-16, e -7");
    check(integral == (26'd300 << 16) + 26'd256 - 26'd2100, "Ki times e of -7 for 100 cycles");

    // positive e speeds the ring through both paths (R12)
    restart(26'd512 << 16);
    kp = 8'd62;
    ki = 16'd240;
    cycle(code(4), 1'b0, 4, "e +4");
    check(p[6] == 1'b1 && p[5:0] == 6'd16, "e +4 gives p = -16 (load removed)");
    check(integral == (26'd512 << 16) + 26'd960, "e +4 raises the integral word by 4 Ki");
    cycle(code(-4), 1'b0, -4, "e -4");
    check(p[6] == 1'b0 && p[5:0] == 6'd16, "e -4 gives p = +16 (load added)");
    check(integral == 26'd512 << 16, "e -4 lowers the integral word by 4 Ki");
    cycle(16'h0000, 1'b0, 8, "late end code");
    check(p[6] == 1'b1 && integral > 26'd512 << 16, "late end code speeds up");
    cycle(16'h0000, 1'b1, -8, "early end code");
    check(p[6] == 1'b0 && integral == 26'd512 << 16, "early end code slows down");

    // latency (R4): q changes after REF fall, both DAC codes move on the next rising edge
    restart(26'd512 << 16);
    kp = 8'd62;
    ki = 16'hFFFF;
    repeat (3) cycle(code(0), 1'b0, 0, "before the step");
    p_before = p;
    word_before = word;
    drive(code(3), 1'b0);
    edges = 0;
    while (edges < 4 && p == p_before && word == word_before) begin
      @(negedge clock or posedge clock);
      if (clock) begin
        edges++;
        #10;
      end
    end
    model_step(3);
    compare("latency step");
    $display("latency = %0d REF rising edges from the retimed q to both DAC codes", edges);
    check(edges == 1, $sformatf("q change reaches the DAC codes on the first rising edge (%0d)", edges));
    check(p != p_before && word != word_before, "both DAC codes move on that edge");

    // sigma-delta mean over 256 cycles is the integral word to 1/256
    restart((26'd100 << 16) | (26'h4C << 8));
    kp = 8'd0;
    ki = 16'd0;
    total = 0;
    repeat (256) begin
      cycle(code(0), 1'b0, 0, "sigma-delta mean");
      total += word;
    end
    check(total == 256 * 100 + 'h4C, $sformatf("mean DAC word %0d/256, expected %0d/256", total, 256 * 100 + 'h4C));

    // top end (R11): a fraction above 1023 must not wrap the DAC word
    restart((26'd1023 << 16) | 26'h8000);
    minimum = 1023;
    maximum = 0;
    repeat (64) begin
      cycle(code(0), 1'b0, 0, "top with a fraction");
      if (word < minimum) minimum = word;
      if (word > maximum) maximum = word;
    end
    check(minimum == 1022 && maximum == 1023, $sformatf("word at 1023.5 stays 1022 to 1023 (%0d to %0d)", minimum, maximum));

    restart(26'd1000 << 16);
    kp = 8'd62;
    ki = 16'hFFFF;
    minimum = 1023;
    previous = 1000;
    for (int n = 0; n < 40; n++) begin
      cycle(16'h0000, 1'b0, 8, "run to the top");
      if (n > 4 && word < minimum) minimum = word;
      check(word + 2 >= previous, $sformatf("word never falls while rising (%0d after %0d)", word, previous));
      previous = word;
    end
    check(integral == 26'(FULL), "integral saturates at 1023 + 65535/65536");
    check(minimum >= 1015 && word >= 1022, $sformatf("word held at the top, %0d", word));
    gear = 1'b1;
    repeat (8) begin
      cycle(16'h0000, 1'b0, 8, "top in gear");
      check(word >= 1022, $sformatf("gear excess at the top does not wrap (%0d)", word));
    end
    gear = 1'b0;

    // bottom end
    maximum = 0;
    previous = 1023;
    for (int n = 0; n < 160; n++) begin
      cycle(16'h0000, 1'b1, -8, "run to the bottom");
      check(word <= previous + 1, $sformatf("word never rises while falling (%0d after %0d)", word, previous));
      previous = word;
    end
    check(integral == 26'd0 && word == 10'd0, "integral and word saturate at 0");
    gear = 1'b1;
    repeat (8) begin
      cycle(16'h0000, 1'b1, -8, "bottom in gear");
      check(word == 10'd0, $sformatf("gear excess at the bottom does not wrap (%0d)", word));
    end
    gear = 1'b0;

    // gear: Kp x4, Ki x16, overflow of p goes to the DAC word only
    restart(26'd512 << 16);
    kp = 8'd62;
    ki = 16'd240;
    gear = 1'b1;
    cycle(16'h0000, 1'b0, 8, "gear, e +8");
    check(p == 7'b1111111, "gear, e +8: p saturates at -63");
    check(integral == (26'd512 << 16) + 26'd30720, "gear, e +8: integral grows by 16 Ki x 8 only");
    check(word == 10'd516, $sformatf("gear, e +8: 61 LSBs of p over 63 add 3.81 to the word (%0d)", word));
    cycle(code(0), 1'b0, 0, "gear, e 0");
    check(p == 7'd0 && word == 10'd512, $sformatf("gear, e 0: the overflow is not accumulated (%0d)", word));
    cycle(16'h0000, 1'b1, -8, "gear, e -8");
    check(p == 7'b0111111 && word == 10'd508, $sformatf("gear, e -8: p +63 and word 508 (%0d)", word));
    cycle(code(2), 1'b0, 2, "gear, e +2");
    check(p == 7'b1011111, "gear, e +2: p = -31 (Kp 15.5 rounded)");
    gear = 1'b0;
    cycle(16'h0000, 1'b0, 8, "no gear, e +8");
    check(p == 7'b1011111 && word == 10'd512, "out of gear, e +8: p -31 and no overflow");

    // random codes against the model with gains, gear and ends
    seed = 32'd20261;
    restart(26'd512 << 16);
    for (int block = 0; block < 40; block++) begin
      kp   = 8'($urandom(seed));
      ki   = 16'($urandom(seed));
      gear = ($urandom(seed) % 4) == 0;
      if (block % 8 == 3) ki = 16'hFFFF;
      for (int n = 0; n < 50; n++) begin
        e_value = int'($urandom(seed) % 17) - 8;
        if (block % 8 < 3) e_value = e_value / 3;
        if (e_value == 8 || e_value == -8)
          cycle(($urandom(seed) % 2) ? 16'h0000 : 16'hFFFF, e_value < 0, e_value, "random end code");
        else
          cycle(code(e_value) ^ (($urandom(seed) % 5 == 0 && e_value > -7 && e_value < 7) ? 16'(3 << (7 - e_value)) : 16'h0000),
                1'($urandom(seed)), e_value, "random code");
      end
    end

    // reset in the middle of a run
    @(negedge clock);
    rst_n = 1'b0;
    integral_preset = 26'd512 << 16;
    @(posedge clock);
    #10;
    reset_unknowns += unknown_bits();
    check(unknown_bits() == 0 && word == 10'd512 && p == 7'd0, "reset during a run reloads the preset");

    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || reset_unknowns != 0)
      $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
