// Offset DAC search of every bit in the lane, with the preamp inputs on VREF.
module koltap_offset_cal #(
  parameter BITS = 8
) (
  input  logic               clk,
  input  logic               rst,
  input  logic               start,
  input  logic               abort,
  input  logic [7:0]         vote_words,
  input  logic [7:0]         settle_words,
  input  logic [BITS*16-1:0] rx_data,
  output logic [BITS*6-1:0]  offset_code,   // signed, bit b at [6b+5:6b]
  output logic [BITS*6-1:0]  even_code,     // result of the even sampler's search
  output logic [BITS*6-1:0]  odd_code,      // result of the odd sampler's search
  output logic [BITS-1:0]    bit_fail,
  output logic               busy,
  output logic               done,
  output logic               fail
);

  localparam logic [1:0] EVEN = 2'd0, ODD = 2'd1, FINISHED = 2'd2;
  localparam logic [1:0] NONE = 2'd0, UP = 2'd1, DOWN = 2'd2;

  function automatic logic [3:0] count_ones(input logic [7:0] bits);
    logic [3:0] total;
    total = 4'd0;
    for (int i = 0; i < 8; i++)
      total = total + bits[i];
    return total;
  endfunction

  // VOTE WINDOWS
  // Every code step is followed by settle_words discarded words, then vote_words counted words.
  // All bits share the windows, so a bit that has finished simply ignores them.
  logic [7:0]  window_count;
  logic        counting;
  logic        vote_last;
  logic [7:0]  settle_length;
  logic [7:0]  vote_length;
  logic [10:0] decisions;          // vote_words x 8
  logic [BITS-1:0] finished;

  assign settle_length = (settle_words == 8'd0) ? 8'd1 : settle_words;
  assign vote_length   = (vote_words == 8'd0) ? 8'd1 : vote_words;
  assign decisions     = {vote_length, 3'b000};
  assign vote_last     = busy && counting && (window_count == vote_length - 8'd1);

  always_ff @(posedge clk)
    if (rst) begin
      busy         <= 1'b0;
      done         <= 1'b0;
      counting     <= 1'b0;
      window_count <= 8'd0;
    end else if (abort) begin
      busy     <= 1'b0;
      counting <= 1'b0;
    end else if (start) begin
      busy         <= 1'b1;
      done         <= 1'b0;
      counting     <= 1'b0;
      window_count <= 8'd0;
    end else if (busy) begin
      if (&finished) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else if (!counting) begin
        if (window_count == settle_length - 8'd1) begin
          counting     <= 1'b1;
          window_count <= 8'd0;
        end else begin
          window_count <= window_count + 8'd1;
        end
      end else if (vote_last) begin
        counting     <= 1'b0;
        window_count <= 8'd0;
      end else begin
        window_count <= window_count + 8'd1;
      end
    end

  assign fail = |bit_fail;

  // SEARCH OF EACH BIT
  for (genvar b = 0; b < BITS; b++) begin : bit_search
    logic [1:0]        sampler;
    logic [1:0]        direction;
    logic [6:0]        votes;
    logic [10:0]       ones;
    logic signed [5:0] code;
    logic signed [5:0] even_result;
    logic signed [5:0] odd_result;
    logic              failed;
    logic [15:0]       word;
    logic [7:0]        decided;
    logic [10:0]       ones_total;
    logic              above;
    logic              below;
    logic              at_end;
    logic              reversal;
    logic signed [5:0] stepped;
    logic signed [6:0] sum;
    logic signed [6:0] rounded;
    logic signed [5:0] mean;

    assign word = rx_data[16*b +: 16];

    // Even sampler bits sit at odd positions
    assign decided = (sampler == EVEN)
      ? {word[15], word[13], word[11], word[9], word[7], word[5], word[3], word[1]}
      : {word[14], word[12], word[10], word[8], word[6], word[4], word[2], word[0]};

    assign ones_total = ones + {7'd0, count_ones(decided)};
    assign above      = {ones_total, 1'b0} > {1'b0, decisions};
    assign below      = {ones_total, 1'b0} < {1'b0, decisions};
    assign at_end     = (above && code == -32) || (below && code == 31);
    assign reversal   = (below && direction == DOWN) || (above && direction == UP);
    assign stepped    = below ? code + 6'sd1 : above ? code - 6'sd1 : code;

    // Mean of the two results, rounded toward zero
    assign sum     = even_result + stepped;
    assign rounded = sum + $signed({6'd0, sum[6] & sum[0]});
    assign mean    = rounded[6:1];

    always_ff @(posedge clk)
      if (rst) begin
        sampler     <= FINISHED;
        direction   <= NONE;
        votes       <= 7'd0;
        ones        <= 11'd0;
        code        <= 6'sd0;
        even_result <= 6'sd0;
        odd_result  <= 6'sd0;
        failed      <= 1'b0;
      end else if (abort) begin
        sampler <= FINISHED;
        ones    <= 11'd0;
      end else if (start) begin
        sampler   <= EVEN;
        direction <= NONE;
        votes     <= 7'd0;
        ones      <= 11'd0;
        failed    <= 1'b0;
      end else if (busy && sampler != FINISHED) begin
        if (counting && !vote_last) begin
          ones <= ones_total;
        end else if (vote_last) begin
          ones <= 11'd0;

          // A vote past either end of the range fails the bit and holds its code
          if (at_end) begin
            sampler <= FINISHED;
            failed  <= 1'b1;
          end else begin
            code <= stepped;

            // The search ends on the code after the first reversal
            if (reversal && sampler == EVEN) begin
              even_result <= stepped;
              sampler     <= ODD;
              direction   <= NONE;
              votes       <= 7'd0;
            end else if (reversal) begin
              odd_result <= stepped;
              code       <= mean;
              sampler    <= FINISHED;
            end else if (votes == 7'd63) begin
              sampler <= FINISHED;
              failed  <= 1'b1;
            end else begin
              votes <= votes + 7'd1;
              if (below)      direction <= UP;
              else if (above) direction <= DOWN;
            end
          end
        end
      end

    assign finished[b]             = (sampler == FINISHED);
    assign bit_fail[b]             = failed;
    assign offset_code[6*b +: 6]   = code;
    assign even_code[6*b +: 6]     = even_result;
    assign odd_code[6*b +: 6]      = odd_result;
  end

endmodule
