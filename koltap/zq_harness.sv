// Answers every comparison of koltap_zq_cal from a table of comparator decisions.
`timescale 1ns / 1ps

module koltap_zq_harness;

  parameter int START_CODE = 32;
  parameter int COMPARE_WORDS = 5;
  parameter int WORD_LIMIT = 10000;

  logic       clk = 1'b0;
  logic       rst = 1'b1;
  logic       start = 1'b0;
  logic       zq_select, zq_swap, zq_clock;
  logic [5:0] zq_code, pu_code, pd_code;
  logic       zq_compare = 1'b0;
  logic       busy, done, fail, fail_open, fail_short;

  koltap_zq_cal dut (
    .clk(clk), .rst(rst), .start(start), .start_code(6'(START_CODE)), .compare_words(4'(COMPARE_WORDS)),
    .zq_select(zq_select), .zq_swap(zq_swap), .zq_code(zq_code), .zq_clock(zq_clock),
    .zq_compare(zq_compare), .pu_code(pu_code), .pd_code(pd_code), .busy(busy), .done(done),
    .fail(fail), .fail_open(fail_open), .fail_short(fail_short)
  );

  always #4 clk = !clk;            // 125 MHz word clock

  // DECISION TABLE
  // Entry {select, swap, code} holds the comparator's q: 0, 1, or x where it is not yet known.
  // Every entry starts as z, so one that the file leaves out shows as a short table.
  logic decision [0:255];
  string table_path;
  int file;

  initial begin
    if (!$value$plusargs("table=%s", table_path)) begin
      $display("error: no +table=<file>");
      $fatal(1);
    end
    file = $fopen(table_path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", table_path);
      $fatal(1);
    end
    $fclose(file);
    for (int i = 0; i < 256; i++) decision[i] = 1'bz;
    $readmemb(table_path, decision);
    for (int i = 0; i < 256; i++)
      if (decision[i] === 1'bz) begin
        $display("error: %s holds no decision for select %0d swap %0d code %0d", table_path, i >> 7, i >> 6 & 1, i & 63);
        $fatal(1);
      end
  end

  // COMPARATOR
  // q follows the rising zq_clock a nanosecond late and holds until the next one, as the
  // sampler's output latch does.
  logic [7:0] held;                // select, swap and code of the running comparison
  int         previous = -1;       // code compared before in the same walk

  always @(posedge zq_clock) begin
    if (held[7:6] != {zq_select, zq_swap}) previous = -1;
    held = {zq_select, zq_swap, zq_code};
    if (decision[held] !== 1'b0 && decision[held] !== 1'b1) begin
      $display("need %0d %0d %0d %0d %0d", zq_select, zq_swap, zq_code, previous, pu_code);
      $finish;
    end
    zq_compare <= #1 decision[held];
    previous = zq_code;
  end

  // CLOCK CHECKS
  localparam int HIGH_WORDS = (COMPARE_WORDS < 2 ? 2 : COMPARE_WORDS) / 2;
  int high_words = 0;

  always @(posedge clk) begin
    if (zq_clock && held != {zq_select, zq_swap, zq_code}) begin
      $display("error: the replica code moved while zq_clock was high");
      $fatal(1);
    end
    if (zq_clock) high_words++;
    else if (high_words != 0) begin
      if (high_words != HIGH_WORDS) begin
        $display("error: zq_clock high for %0d word clocks, not %0d", high_words, HIGH_WORDS);
        $fatal(1);
      end
      high_words = 0;
    end
  end

  // WALK RESULTS
  always @(posedge clk)
    if (dut.sampling && !dut.step_on)
      $display("walk %0d %0d %0d", zq_select, zq_swap, dut.found);

  // RESET, START AND END
  int words = 0;

  initial begin
    held = 8'hff;
    repeat (5) @(posedge clk);
    rst <= 1'b0;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    while (!done && !fail) begin
      @(posedge clk);
      words++;
      if (words > WORD_LIMIT) begin
        $display("error: no end within %0d word clocks", WORD_LIMIT);
        $fatal(1);
      end
    end
    if (busy) begin
      $display("error: busy at the end");
      $fatal(1);
    end
    $display("end %0d %0d %0d %0d %0d %0d", done, fail, fail_open, fail_short, pu_code, pd_code);
    $finish;
  end

endmodule
