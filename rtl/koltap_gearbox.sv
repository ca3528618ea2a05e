// Beat and word gearbox of one data bit.
module koltap_gearbox (
  input  logic        clk_beat,
  input  logic        clk_word,
  input  logic        rst,
  input  logic [3:0]  even,
  input  logic [3:0]  odd,
  input  logic [3:0]  error,
  output logic [15:0] rx_data,
  output logic [7:0]  rx_error,
  input  logic [15:0] tx_data,
  output logic [7:0]  tx_beat
);

  // WORD PHASE
  // A word toggle is sampled on falling beat edges, 2 ns from every word edge, so the phase never
  // races a coincident rising edge and does not depend on where rst is released. The beat taken at
  // a word edge is a word's earlier one, and the rising beat edge mid-word completes the word.
  logic       word_toggle;
  logic [1:0] toggle_seen;
  logic       mid_word;

  always_ff @(posedge clk_word)
    if (rst) word_toggle <= 1'b0;
    else     word_toggle <= ~word_toggle;

  always_ff @(negedge clk_beat)
    if (rst) toggle_seen <= 2'b00;
    else     toggle_seen <= {toggle_seen[0], word_toggle};

  assign mid_word = toggle_seen[0] ^ toggle_seen[1];

  // READ
  logic [7:0] beat;                // line order
  logic [7:0] early_data;
  logic [3:0] early_error;

  assign beat = {even[3], odd[3], even[2], odd[2], even[1], odd[1], even[0], odd[0]};

  always_ff @(posedge clk_beat)
    if (rst) begin
      early_data  <= 8'd0;
      early_error <= 4'd0;
      rx_data     <= 16'd0;
      rx_error    <= 8'd0;
    end else if (mid_word) begin
      rx_data  <= {beat, early_data};
      rx_error <= {error, early_error};
    end else begin
      early_data  <= beat;
      early_error <= error;
    end

  // WRITE
  logic [7:0] late_beat;

  always_ff @(posedge clk_beat)
    if (rst) begin
      late_beat <= 8'd0;
      tx_beat   <= 8'd0;
    end else if (mid_word) begin
      tx_beat   <= tx_data[7:0];
      late_beat <= tx_data[15:8];
    end else begin
      tx_beat <= late_beat;
    end

endmodule
