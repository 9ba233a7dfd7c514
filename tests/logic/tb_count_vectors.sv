// Frequency-count modules driven from vector files for comparison with the Python logic, one top per bench.
`timescale 1ps / 1ps

// One vector line a step: rst_n, then the number of prescaler pulses
module tb_prescaler_counter_vectors;

  logic        clock = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  count_gray;

  prescaler_counter dut (
    .clock      (clock),
    .rst_n      (rst_n),
    .count_gray (count_gray)
  );

  string      vectors, results, line, extra;
  int         source, sink, fields, cycles;
  logic       rst_value;
  logic [7:0] pulses;

  initial begin
    if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("results=%s", results))
      $fatal(1, "needs +vectors and +results");
    source = $fopen(vectors, "r");
    sink = $fopen(results, "w");
    if (source == 0 || sink == 0)
      $fatal(1, "cannot open the vector or result file");

    cycles = 0;
    while ($fgets(line, source) != 0) begin
      fields = $sscanf(line, "%h %h %s", rst_value, pulses, extra);
      // Icarus's $isunknown reads any concatenation as unknown, so the fields' XOR is tested instead
      if (fields != 2 || ^{rst_value, pulses} === 1'bx)
        $fatal(1, "vector line %0d is garbled", cycles + 1);
      #100;
      rst_n = rst_value;
      repeat (pulses) begin
        #20 clock = 1'b1;
        #20 clock = 1'b0;
      end
      #100;
      $fdisplay(sink, "%h", count_gray);
      cycles++;
    end
    $fclose(source);
    $fclose(sink);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule


// One vector line a REF cycle: rst_n, count_gray
module tb_count_sync_vectors;

  localparam int PERIOD = 4000;

  logic        clock = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  count_gray = '0;
  logic [11:0] count;

  count_sync dut (
    .clock      (clock),
    .rst_n      (rst_n),
    .count_gray (count_gray),
    .count      (count)
  );

  always #(PERIOD / 2) clock = ~clock;

  string       vectors, results, line, extra;
  int          source, sink, fields, cycles;
  logic        rst_value;
  logic [3:0]  gray_value;

  initial begin
    if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("results=%s", results))
      $fatal(1, "needs +vectors and +results");
    source = $fopen(vectors, "r");
    sink = $fopen(results, "w");
    if (source == 0 || sink == 0)
      $fatal(1, "cannot open the vector or result file");

    cycles = 0;
    while ($fgets(line, source) != 0) begin
      fields = $sscanf(line, "%h %h %s", rst_value, gray_value, extra);
      if (fields != 2 || ^{rst_value, gray_value} === 1'bx)
        $fatal(1, "vector line %0d is garbled", cycles + 1);
      @(negedge clock);
      #10;
      rst_n = rst_value;
      count_gray = gray_value;
      @(posedge clock);
      #10;
      $fdisplay(sink, "%h", count);
      cycles++;
    end
    $fclose(source);
    $fclose(sink);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule


// One vector line a REF cycle: rst_n, start, target, count
module tb_freq_count_vectors;

  localparam int PERIOD = 4000;

  logic        clock = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [8:0]  target = '0;
  logic [11:0] count = '0;
  logic        busy;
  logic        done;
  logic [11:0] measured;
  logic        faster;
  logic [11:0] distance;

  freq_count dut (
    .clock    (clock),
    .rst_n    (rst_n),
    .start    (start),
    .count    (count),
    .target   (target),
    .busy     (busy),
    .done     (done),
    .measured (measured),
    .faster   (faster),
    .distance (distance)
  );

  always #(PERIOD / 2) clock = ~clock;

  string       vectors, results, line, extra;
  int          source, sink, fields, cycles;
  logic        rst_value, start_value;
  logic [8:0]  target_value;
  logic [11:0] count_value;

  initial begin
    if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("results=%s", results))
      $fatal(1, "needs +vectors and +results");
    source = $fopen(vectors, "r");
    sink = $fopen(results, "w");
    if (source == 0 || sink == 0)
      $fatal(1, "cannot open the vector or result file");

    cycles = 0;
    while ($fgets(line, source) != 0) begin
      fields = $sscanf(line, "%h %h %h %h %s", rst_value, start_value, target_value, count_value, extra);
      if (fields != 4 || ^{rst_value, start_value, target_value, count_value} === 1'bx)
        $fatal(1, "vector line %0d is garbled", cycles + 1);
      @(negedge clock);
      #10;
      rst_n = rst_value;
      start = start_value;
      target = target_value;
      count = count_value;
      @(posedge clock);
      #10;
      $fdisplay(sink, "%h %h %h %h %h", busy, done, measured, faster, distance);
      cycles++;
    end
    $fclose(source);
    $fclose(sink);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule


// Both searches closed through the whole count path around a synthetic ring. The ring's rate for
// each band (select 0) and each unary code (select 1) is read from +rates in 1/256 prescaler
// cycles per REF cycle and stops while rst_n is low. One vector line a REF cycle: rst_n, band
// start, lock start, select, target and a dither added to the rate.
module tb_count_search_vectors;

  localparam int PERIOD = 4000;
  localparam int MOST_PULSES = 40;

  logic        clock = 1'b0;
  logic        rst_n = 1'b1;
  logic        prescaled = 1'b0;
  logic        band_start = 1'b0;
  logic        lock_start = 1'b0;
  logic [8:0]  target = '0;

  logic [3:0]  count_gray;
  logic [11:0] count;
  logic        meter_busy;
  logic        meter_done;
  logic [11:0] measured;
  logic        faster;
  logic [11:0] distance;
  logic        band_measure;
  logic [3:0]  band;
  logic        band_busy;
  logic        band_done;
  logic        lock_measure;
  logic [4:0]  u;
  logic        lock_busy;
  logic        lock_done;
  logic [11:0] lock_distance;
  logic        out_of_range;

  prescaler_counter counter (
    .clock      (prescaled),
    .rst_n      (rst_n),
    .count_gray (count_gray)
  );

  count_sync synchroniser (
    .clock      (clock),
    .rst_n      (rst_n),
    .count_gray (count_gray),
    .count      (count)
  );

  freq_count meter (
    .clock    (clock),
    .rst_n    (rst_n),
    .start    (band_measure | lock_measure),
    .count    (count),
    .target   (target),
    .busy     (meter_busy),
    .done     (meter_done),
    .measured (measured),
    .faster   (faster),
    .distance (distance)
  );

  band_search bands (
    .clock            (clock),
    .rst_n            (rst_n),
    .start            (band_start),
    .target           (target),
    .measure_done     (meter_done),
    .measure_faster   (faster),
    .measure_distance (distance),
    .measure_start    (band_measure),
    .band             (band),
    .busy             (band_busy),
    .done             (band_done)
  );

  freq_lock lock (
    .clock            (clock),
    .rst_n            (rst_n),
    .start            (lock_start),
    .target           (target),
    .measure_done     (meter_done),
    .measure_faster   (faster),
    .measure_distance (distance),
    .measure_start    (lock_measure),
    .u                (u),
    .busy             (lock_busy),
    .done             (lock_done),
    .distance         (lock_distance),
    .out_of_range     (out_of_range)
  );

  always #(PERIOD / 2) clock = ~clock;

  string       vectors, results, rates, line, extra;
  int          source, sink, fields, cycles, pulses;
  logic [15:0] band_rate [16];
  logic [15:0] code_rate [32];
  logic [7:0]  phase = '0;
  logic [23:0] total;
  logic        rst_value, band_value, lock_value, select_value;
  logic [8:0]  target_value;
  logic [7:0]  dither;

  initial begin
    if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("results=%s", results) ||
        !$value$plusargs("rates=%s", rates))
      $fatal(1, "needs +vectors, +results and +rates");

    // ring rates, 16 bands then 32 codes
    source = $fopen(rates, "r");
    if (source == 0)
      $fatal(1, "cannot open the rate file");
    for (int index = 0; index < 48; index++) begin
      if ($fgets(line, source) == 0)
        $fatal(1, "the rate file ends at line %0d", index + 1);
      fields = $sscanf(line, "%h %s", total, extra);
      if (fields != 1 || $isunknown(total) || total > 24'hFFFF)
        $fatal(1, "rate line %0d is garbled", index + 1);
      if (index < 16)
        band_rate[index] = total[15:0];
      else
        code_rate[index - 16] = total[15:0];
    end
    if ($fgets(line, source) != 0)
      $fatal(1, "the rate file has more than 48 lines");
    $fclose(source);

    source = $fopen(vectors, "r");
    sink = $fopen(results, "w");
    if (source == 0 || sink == 0)
      $fatal(1, "cannot open the vector or result file");

    // Inputs change and the ring runs between REF fall and rise, so every prescaler edge of a
    // cycle is in count_gray before the synchroniser samples it.
    cycles = 0;
    while ($fgets(line, source) != 0) begin
      fields = $sscanf(line, "%h %h %h %h %h %h %s", rst_value, band_value, lock_value, select_value,
                       target_value, dither, extra);
      if (fields != 6 || ^{rst_value, band_value, lock_value, select_value, target_value, dither} === 1'bx)
        $fatal(1, "vector line %0d is garbled", cycles + 1);
      @(negedge clock);
      #10;
      rst_n = rst_value;
      band_start = band_value;
      lock_start = lock_value;
      target = target_value;

      // ring, stopped in reset
      if (rst_value) begin
        total = phase + (select_value ? code_rate[u] : band_rate[band]) + dither;
        phase = total[7:0];
        pulses = total >> 8;
        if (^total === 1'bx || pulses > MOST_PULSES)
          $fatal(1, "line %0d asks for %0d prescaler pulses in one cycle", cycles + 1, pulses);
        repeat (pulses) begin
          #20 prescaled = 1'b1;
          #20 prescaled = 1'b0;
        end
      end

      @(posedge clock);
      #10;
      $fdisplay(sink, "%h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h", count_gray, count,
                meter_busy, meter_done, measured, faster, distance, band_measure, band, band_busy,
                band_done, lock_measure, u, lock_busy, lock_done, lock_distance, out_of_range);
      cycles++;
    end
    $fclose(source);
    $fclose(sink);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
