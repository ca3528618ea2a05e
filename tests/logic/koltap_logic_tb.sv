// Bench wrapper of the byte lane: clocks, deserialiser beats from one word a call and a ZQ replica.
`timescale 1ns/1ps
module koltap_logic_tb #(
  parameter int BITS = 8
);

  // CLOCKS
  // Both clocks rise together every word; word_tick rises 3 ns later, away from every clock edge, and
  // is where the Python side reads the outputs and writes the next word.
  logic clk_beat, clk_word, word_tick;

  always begin
    clk_beat = 1'b0; #2;
    clk_beat = 1'b1; #2;
  end

  always begin
    clk_word = 1'b0; word_tick = 1'b0; #2;
    clk_word = 1'b1; #3;
    word_tick = 1'b1; #1;
    clk_word = 1'b0; #2;
  end

  // DRIVEN FROM PYTHON
  logic                 rst;
  logic [BITS*24-1:0]   word_next;      // bit b at [24b+23:24b]: even, odd, error of the earlier beat, then the later
  logic [BITS*16-1:0]   tx_data;
  logic                 dll_lock;
  logic                 reg_write, reg_read;
  logic [7:0]           reg_address;
  logic [15:0]          reg_wdata;
  logic [1:0]           zq_resistor;    // 0 fitted, 1 open, 2 shorted
  logic [6:0]           zq_flip_pu, zq_flip_pd;

  // LANE
  logic [BITS*4-1:0]    rx_even, rx_odd, rx_error;
  logic [BITS*8-1:0]    tx_beat;
  logic [BITS*16-1:0]   rx_data;
  logic [BITS*6-1:0]    code_pre, code_main, code_post, code_swing, code_offset;
  logic [BITS-1:0]      preamp_cal;
  logic [5:0]           code_trim, code_pu, code_pd, zq_code;
  logic                 zq_select, zq_swap, zq_clock;
  logic                 zq_compare;
  logic                 vctrl_release;
  logic [15:0]          reg_rdata;
  logic                 train_done, train_fail, retrain_request;

  koltap_byte_lane #(.BITS(BITS)) lane (
    .clk_word(clk_word), .clk_beat(clk_beat), .rst(rst),
    .rx_even(rx_even), .rx_odd(rx_odd), .rx_error(rx_error),
    .tx_beat(tx_beat), .tx_data(tx_data), .rx_data(rx_data),
    .code_pre(code_pre), .code_main(code_main), .code_post(code_post), .code_swing(code_swing),
    .code_offset(code_offset), .preamp_cal(preamp_cal), .code_trim(code_trim),
    .code_pu(code_pu), .code_pd(code_pd),
    .zq_select(zq_select), .zq_swap(zq_swap), .zq_clock(zq_clock), .zq_code(zq_code), .zq_compare(zq_compare),
    .vctrl_release(vctrl_release), .dll_lock(dll_lock),
    .reg_write(reg_write), .reg_read(reg_read), .reg_address(reg_address), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .train_done(train_done), .train_fail(train_fail), .retrain_request(retrain_request)
  );

  // OBSERVED EACH WORD
  logic [278:0] observe;

  assign observe = {retrain_request, train_fail, train_done, vctrl_release, zq_clock, zq_swap, zq_select, zq_code,
                    code_pd, code_pu, code_trim, preamp_cal, code_offset, code_swing, code_post, code_main, code_pre};

  // DESERIALISER BEATS
  // The gearbox takes a word's earlier beat on the word edge and the later one mid-word, so the
  // earlier beat goes out mid-word before, 1 ns after the edge like a clock-to-output delay.
  logic [BITS*4-1:0] early_even, early_odd, early_error, late_even, late_odd, late_error;
  logic [BITS*12-1:0] later_next, later_beat;

  for (genvar b = 0; b < BITS; b++) begin : beat_bit
    assign later_next[12*b +: 12] = word_next[24*b+12 +: 12];
    assign early_even[4*b +: 4]  = word_next[24*b +: 4];
    assign early_odd[4*b +: 4]   = word_next[24*b+4 +: 4];
    assign early_error[4*b +: 4] = word_next[24*b+8 +: 4];
    assign late_even[4*b +: 4]   = later_beat[12*b +: 4];
    assign late_odd[4*b +: 4]    = later_beat[12*b+4 +: 4];
    assign late_error[4*b +: 4]  = later_beat[12*b+8 +: 4];
  end

  always @(negedge clk_word) begin
    rx_even    <= #1 early_even;
    rx_odd     <= #1 early_odd;
    rx_error   <= #1 early_error;
    later_beat <= later_next;
  end

  always @(posedge clk_word) begin
    rx_even  <= #1 late_even;
    rx_odd   <= #1 late_odd;
    rx_error <= #1 late_error;
  end

  // SERIALISER BEATS
  // Each beat is read mid-beat; the one sent while clk_word is low comes first in its word.
  logic [BITS*8-1:0]  tx_first;
  logic [BITS*16-1:0] tx_pair, tx_seen;

  for (genvar b = 0; b < BITS; b++) begin : seen_bit
    assign tx_pair[16*b +: 16] = {tx_beat[8*b +: 8], tx_first[8*b +: 8]};
  end

  always @(negedge clk_beat)
    if (!clk_word) tx_first <= tx_beat;
    else           tx_seen  <= tx_pair;

  // ZQ REPLICA
  // The pad follows the code set a half word before the comparator clock, so a code and a clock
  // that change on the same edge never race. Swapping the comparator moves its flip 2 codes up.
  logic [5:0] pad_code;
  logic       pad_select, pad_swap, pad_above;
  logic [6:0] flip;

  always @(negedge clk_word) begin
    pad_code   <= zq_code;
    pad_select <= zq_select;
    pad_swap   <= zq_swap;
  end

  assign flip = (pad_select ? zq_flip_pd : zq_flip_pu) + (pad_swap ? 7'd2 : 7'd0);

  always_comb
    if (pad_select)              pad_above = {1'b0, pad_code} < flip;
    else if (zq_resistor == 2'd1) pad_above = 1'b1;
    else if (zq_resistor == 2'd2) pad_above = 1'b0;
    else                         pad_above = {1'b0, pad_code} >= flip;

  always @(posedge zq_clock or posedge rst)
    if (rst) zq_compare <= 1'b0;
    else     zq_compare <= pad_above ^ pad_swap;

endmodule
