// ZQ search of the pull-up and pull-down leg codes against the slowly clocked comparator.
module koltap_zq_cal (
  input  logic       clk,
  input  logic       rst,
  input  logic       start,
  input  logic [5:0] start_code,
  input  logic [3:0] compare_words,
  output logic       zq_select,
  output logic       zq_swap,
  output logic [5:0] zq_code,
  output logic       zq_clock,
  input  logic       zq_compare,
  output logic [5:0] pu_code,
  output logic [5:0] pd_code,
  output logic       busy,
  output logic       done,
  output logic       fail,
  output logic       fail_open,
  output logic       fail_short
);

  // COMPARISON TIMING
  // A comparison lasts compare_words word clocks, at least two: the code settles with zq_clock
  // low for the first part, and zq_compare is taken at the end of the high part.
  logic [3:0] period;
  logic [3:0] rise;                // word clocks low before zq_clock rises
  logic [3:0] timer;
  logic       rising;
  logic       sampling;

  assign period   = (compare_words < 4'd2) ? 4'd2 : compare_words;
  assign rise     = period - (period >> 1);
  assign rising   = busy && (timer == rise - 4'd1);
  assign sampling = busy && (timer == period - 4'd1);

  // READING
  // Swapped, the comparator answers with the inverse sense. past is high when the pad has passed
  // VDDQ/2 in the direction that higher codes move it: upward for the pull-up, downward for the
  // pull-down, so every search looks for the lowest code that reads past.
  logic above;
  logic past;

  assign above = zq_compare ^ zq_swap;
  assign past  = zq_select ? !above : above;

  // WALK
  logic       first;               // first comparison of a walk
  logic       down;                // walking towards code 0
  logic       heading_down;
  logic       step_on;
  logic       at_end;
  logic [5:0] found;
  logic [5:0] direct_code;         // result of the direct walk
  logic [6:0] code_sum;

  assign heading_down = first ? past : down;
  assign step_on      = (past == heading_down);
  assign at_end       = heading_down ? (zq_code == 6'd0) : (zq_code == 6'd63);
  assign found        = heading_down ? zq_code + 6'd1 : zq_code;
  assign code_sum     = direct_code + found;

  always_ff @(posedge clk)
    if (rst) begin
      zq_select   <= 1'b0;
      zq_swap     <= 1'b0;
      zq_code     <= 6'd32;
      zq_clock    <= 1'b0;
      pu_code     <= 6'd32;
      pd_code     <= 6'd32;
      busy        <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      fail_open   <= 1'b0;
      fail_short  <= 1'b0;
      timer       <= 4'd0;
      first       <= 1'b1;
      down        <= 1'b0;
      direct_code <= 6'd0;
    end else if (!busy) begin
      zq_clock <= 1'b0;
      timer    <= 4'd0;
      if (start) begin
        zq_select  <= 1'b0;
        zq_swap    <= 1'b0;
        zq_code    <= start_code;
        busy       <= 1'b1;
        done       <= 1'b0;
        fail       <= 1'b0;
        fail_open  <= 1'b0;
        fail_short <= 1'b0;
        first      <= 1'b1;
      end
    end else if (!sampling) begin
      timer <= timer + 4'd1;
      if (rising) zq_clock <= 1'b1;
    end else begin
      zq_clock <= 1'b0;
      timer    <= 4'd0;
      first    <= 1'b0;
      down     <= heading_down;

      // Still on the starting side: step on, or fail at the end of the range
      if (step_on) begin
        if (at_end) begin
          busy       <= 1'b0;
          fail       <= 1'b1;
          fail_open  <= !zq_select && heading_down;
          fail_short <= !zq_select && !heading_down;
        end else begin
          zq_code <= heading_down ? zq_code - 6'd1 : zq_code + 6'd1;
        end

      // Reversal ends the walk
      end else if (!zq_swap) begin
        direct_code <= found;
        zq_swap     <= 1'b1;
        zq_code     <= start_code;
        first       <= 1'b1;
      end else if (!zq_select) begin
        pu_code   <= code_sum[6:1];
        zq_select <= 1'b1;
        zq_swap   <= 1'b0;
        zq_code   <= start_code;
        first     <= 1'b1;
      end else begin
        pd_code <= code_sum[6:1];
        zq_swap <= 1'b0;
        busy    <= 1'b0;
        done    <= 1'b1;
      end
    end

endmodule
