// Sign-sign adaptation of the pre, post and swing codes of one data bit.
module koltap_adapt (
  input  logic        clk,
  input  logic        rst,
  input  logic        enable,
  input  logic [15:0] rx_data,
  input  logic [7:0]  rx_error,
  input  logic [2:0]  step,
  input  logic [5:0]  main_code,
  input  logic        load,
  input  logic [5:0]  load_pre,
  input  logic [5:0]  load_post,
  input  logic [5:0]  load_swing,
  output logic [5:0]  pre_code,
  output logic [5:0]  post_code,
  output logic [5:0]  swing_code
);

  function automatic logic [11:0] move(input logic [11:0] count, input logic up, input logic down,
                                       input logic [7:0] stride);
    logic [12:0] raised;
    raised = count + stride;
    if (up)        return raised[12] ? 12'hfff : raised[11:0];
    else if (down) return (count < stride) ? 12'd0 : count - stride;
    else           return count;
  endfunction

  // PREVIOUS WORD
  // The pre vote of the last even bit needs the next word's bit 0, so every vote of a word is
  // taken one word later.
  logic [15:0] last_data;
  logic [7:0]  last_error;
  logic [15:0] next_data;          // d[p+1] at position p

  always_ff @(posedge clk)
    if (rst) begin
      last_data  <= 16'd0;
      last_error <= 8'd0;
    end else begin
      last_data  <= rx_data;
      last_error <= rx_error;
    end

  assign next_data = {rx_data[0], last_data[15:1]};

  // VOTES
  logic [3:0] votes, pre_ups, post_ups, swing_ups;

  always_comb begin
    votes     = 4'd0;
    pre_ups   = 4'd0;
    post_ups  = 4'd0;
    swing_ups = 4'd0;
    for (int j = 0; j < 8; j++)
      if (last_data[2*j+1]) begin
        votes     = votes + 4'd1;
        swing_ups = swing_ups + last_error[j];
        post_ups  = post_ups + (last_error[j] == last_data[2*j]);
        pre_ups   = pre_ups + (last_error[j] == next_data[2*j+1]);
      end
  end

  // MAJORITY
  logic pre_up, pre_down, post_up, post_down, swing_up, swing_down;

  assign pre_up     = {pre_ups, 1'b0} > {1'b0, votes};
  assign pre_down   = {pre_ups, 1'b0} < {1'b0, votes};
  assign post_up    = {post_ups, 1'b0} > {1'b0, votes};
  assign post_down  = {post_ups, 1'b0} < {1'b0, votes};
  assign swing_up   = {swing_ups, 1'b0} > {1'b0, votes};
  assign swing_down = {swing_ups, 1'b0} < {1'b0, votes};

  // COUNTERS
  // A raise that would take pre + post above twice the main code is dropped. Pre is judged against
  // the present post code and post against the pre code that results, so a word raising both cannot
  // pass the limit. A lowering is never dropped, so codes above the limit after a load still fall.
  logic [11:0] pre_count, post_count, swing_count;
  logic [11:0] pre_moved, post_moved, pre_next, post_next;
  logic [7:0]  stride;
  logic [6:0]  tap_limit;

  assign stride     = 8'd1 << step;
  assign tap_limit  = {main_code, 1'b0};
  assign pre_moved  = move(pre_count, pre_up, pre_down, stride);
  assign post_moved = move(post_count, post_up, post_down, stride);
  assign pre_next   = (pre_up && pre_moved[11:6] + post_count[11:6] > tap_limit) ? pre_count : pre_moved;
  assign post_next  = (post_up && post_moved[11:6] + pre_next[11:6] > tap_limit) ? post_count : post_moved;

  // Reset codes pre 8, post 32 and swing 24 are reasonable starting points at the typical corner.
  always_ff @(posedge clk)
    if (rst) begin
      pre_count   <= {6'd8, 6'b100000};
      post_count  <= {6'd32, 6'b100000};
      swing_count <= {6'd24, 6'b100000};
    end else if (load) begin
      pre_count   <= {load_pre, 6'b100000};
      post_count  <= {load_post, 6'b100000};
      swing_count <= {load_swing, 6'b100000};
    end else if (enable) begin
      pre_count   <= pre_next;
      post_count  <= post_next;
      swing_count <= move(swing_count, swing_up, swing_down, stride);
    end

  assign pre_code   = pre_count[11:6];
  assign post_code  = post_count[11:6];
  assign swing_code = swing_count[11:6];

endmodule
