// PRBS7 generator and self-synchronising checker of one data bit.
module koltap_prbs7 (
  input  logic        clk,
  input  logic        rst,
  output logic [15:0] gen_data,
  input  logic [15:0] rx_data,
  input  logic        check,
  input  logic        clear,
  output logic        word_error,
  output logic [15:0] error_count
);

  function automatic logic [15:0] continue_sequence(input logic [6:0] history);
    logic [22:0] line;
    line = {16'd0, history};
    for (int i = 7; i < 23; i++)
      line[i] = line[i-6] ^ line[i-7];
    return line[22:7];
  endfunction

  // GENERATOR
  logic [6:0] gen_history;         // last seven bits sent, bit 0 earliest

  assign gen_data = continue_sequence(gen_history);

  always_ff @(posedge clk)
    if (rst) gen_history <= 7'h7f;
    else     gen_history <= gen_data[15:9];

  // CHECKER
  logic [6:0]  rx_history;         // last seven bits received, bit 0 earliest
  logic [22:0] rx_line;
  logic [15:0] mismatch;
  logic [16:0] count_sum;

  assign rx_line    = {rx_data, rx_history};
  assign mismatch   = rx_data ^ rx_line[16:1] ^ rx_line[15:0];
  assign word_error = check && (mismatch != 16'd0);
  assign count_sum  = error_count + 17'($countones(mismatch));

  always_ff @(posedge clk)
    if (rst) begin
      rx_history  <= 7'd0;
      error_count <= 16'd0;
    end else begin
      rx_history <= rx_data[15:9];
      if (clear)      error_count <= 16'd0;
      else if (check) error_count <= count_sum[16] ? 16'hffff : count_sum[15:0];
    end

endmodule
