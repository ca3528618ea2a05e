// Read training of the lane's shared sampling-phase trim against the PRBS7 checkers.
module koltap_phase_train #(
  parameter BITS = 8
) (
  input  logic              clk,
  input  logic              rst,
  input  logic              start,          // full sweep over 0..63
  input  logic              start_retrain,  // sweep over the current code +-8
  input  logic              grant,
  input  logic              abort,
  input  logic              preset,         // trim back to its reset code while idle
  input  logic              edge_track,
  input  logic [7:0]        settle_words,
  input  logic [7:0]        cross_words,
  input  logic [15:0]       check_words,
  input  logic [4:0]        margin,
  input  logic [BITS-1:0]   bit_error,      // error count of each bit is nonzero
  output logic              check,
  output logic              clear,
  output logic signed [5:0] shift,          // threshold shift added to every offset code
  output logic [5:0]        trim_code,
  output logic [5:0]        run_first,
  output logic [5:0]        run_last,
  output logic [63:0]       pass_map,
  output logic [2:0]        train_state,
  output logic              busy,
  output logic              done,
  output logic              fail,
  output logic              aborted
);

  localparam logic [2:0] IDLE = 3'd0, SETTLE = 3'd1, CHECK = 3'd2, TAIL = 3'd3, FINISH = 3'd4, HOLD = 3'd5;
  localparam logic [5:0] RESET_CODE = 6'd32;
  localparam logic [15:0] TAIL_WORDS = 16'd2;

  logic [2:0]  state;
  logic [5:0]  code;
  logic [5:0]  saved_code;
  logic [5:0]  low_code;
  logic [5:0]  high_code;
  logic        retraining;
  logic        minus;              // second threshold of the code under test
  logic        errors_seen;
  logic [15:0] count;
  logic [7:0]  target;             // words discarded in this SETTLE or HOLD

  // RUNS OF PASSING CODES
  logic [5:0] run_start;
  logic [6:0] run_length;
  logic [5:0] best_start;
  logic [6:0] best_length;
  logic [5:0] below_centre;        // centre - first of the last full training
  logic [5:0] above_centre;        // last - centre of the last full training
  logic       full_valid;

  // SWEEP STEP
  logic        measuring;
  logic        errors;
  logic        passed;
  logic [6:0]  grown_length;
  logic [5:0]  grown_start;
  logic [5:0]  next_code;
  logic [7:0]  settle_length;
  logic [7:0]  cross_length;
  logic [15:0] check_length;
  logic [5:0]  window_low;
  logic [5:0]  window_high;

  assign measuring     = (state == SETTLE) || (state == CHECK) || (state == TAIL);
  assign errors        = errors_seen || (|bit_error);
  assign passed        = !errors;
  assign grown_length  = run_length + 7'd1;
  assign grown_start   = (run_length == 7'd0) ? code : run_start;
  assign next_code     = code + 6'd1;
  assign settle_length = (settle_words == 8'd0) ? 8'd1 : settle_words;
  assign cross_length  = (cross_words < settle_length) ? settle_length : cross_words;
  assign check_length  = (check_words == 16'd0) ? 16'd1 : check_words;
  assign window_low    = (code < 6'd8) ? 6'd0 : code - 6'd8;
  assign window_high   = (code > 6'd55) ? 6'd63 : code + 6'd8;

  // The word registers' load strobe moves by half a CK period when the top bit changes
  function automatic logic [7:0] hold_words(input logic [5:0] old_code, input logic [5:0] new_code,
                                            input logic [7:0] plain, input logic [7:0] crossing);
    return (old_code[5] != new_code[5]) ? crossing : plain;
  endfunction

  // RESULT
  logic [5:0] first;
  logic [5:0] last;
  logic [6:0] span;
  logic [5:0] centre;
  logic       touches_end;
  logic       touches_low;
  logic       touches_high;
  logic [6:0] from_last;
  logic [6:0] from_first;
  logic [5:0] tracked;
  logic [5:0] result;

  assign first        = best_start;
  assign last         = best_start + best_length[5:0] - 6'd1;
  assign span         = first + last;
  assign centre       = span[6:1];
  assign touches_end  = (first == 6'd0) || (last == 6'd63);
  assign touches_low  = (first == low_code) && (low_code != 6'd0);
  assign touches_high = (last == high_code) && (high_code != 6'd63);
  assign from_last    = {1'b0, last} - {1'b0, above_centre};
  assign from_first   = {1'b0, first} + {1'b0, below_centre};

  // A retraining run cut by one end of its range keeps the full training's distance from its other
  // edge to the centre, when edge_track is set. It never leaves the codes that passed.
  logic [5:0] low_tracked;
  logic [5:0] high_tracked;

  assign low_tracked  = (from_last[6] || from_last[5:0] < first) ? first : from_last[5:0];
  assign high_tracked = (from_first[6] || from_first[5:0] > last) ? last : from_first[5:0];
  assign tracked      = (touches_low && !touches_high) ? low_tracked
                      : (touches_high && !touches_low) ? high_tracked
                      : centre;

  always_comb begin
    if (best_length == 7'd0)
      result = saved_code;
    else if (retraining && edge_track && full_valid)
      result = tracked;
    else
      result = centre;
  end

  // SEQUENCE
  always_ff @(posedge clk)
    if (rst) begin
      state        <= IDLE;
      code         <= RESET_CODE;
      saved_code   <= RESET_CODE;
      low_code     <= 6'd0;
      high_code    <= 6'd63;
      retraining   <= 1'b0;
      minus        <= 1'b0;
      errors_seen  <= 1'b0;
      count        <= 16'd0;
      target       <= 8'd1;
      pass_map     <= 64'd0;
      run_start    <= 6'd0;
      run_length   <= 7'd0;
      best_start   <= 6'd0;
      best_length  <= 7'd0;
      run_first    <= 6'd0;
      run_last     <= 6'd0;
      below_centre <= 6'd0;
      above_centre <= 6'd0;
      full_valid   <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      aborted      <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
      busy  <= 1'b0;
    end else if (retraining && measuring && !grant) begin
      state   <= IDLE;
      code    <= saved_code;
      busy    <= 1'b0;
      aborted <= 1'b1;
    end else begin
      case (state)
        IDLE:
          if (start || start_retrain) begin
            retraining  <= !start;
            saved_code  <= code;
            low_code    <= start ? 6'd0 : window_low;
            high_code   <= start ? 6'd63 : window_high;
            code        <= start ? 6'd0 : window_low;
            target      <= hold_words(code, start ? 6'd0 : window_low, settle_length, cross_length);
            minus       <= 1'b0;
            errors_seen <= 1'b0;
            count       <= 16'd0;
            pass_map    <= 64'd0;
            run_length  <= 7'd0;
            best_length <= 7'd0;
            busy        <= 1'b1;
            done        <= 1'b0;
            fail        <= 1'b0;
            aborted     <= 1'b0;
            state       <= SETTLE;
          end else if (preset) begin
            code <= RESET_CODE;
          end

        SETTLE:
          if (count == {8'd0, target} - 16'd1) begin
            count <= 16'd0;
            state <= CHECK;
          end else begin
            count <= count + 16'd1;
          end

        CHECK:
          if (count == check_length - 16'd1) begin
            count <= 16'd0;
            state <= TAIL;
          end else begin
            count <= count + 16'd1;
          end

        // The counts of the last checked word are complete only after the tail
        TAIL:
          if (count != TAIL_WORDS - 16'd1) begin
            count <= count + 16'd1;
          end else if (!minus) begin
            count       <= 16'd0;
            minus       <= 1'b1;
            errors_seen <= errors;
            target      <= settle_length;
            state       <= SETTLE;
          end else begin
            count          <= 16'd0;
            pass_map[code] <= passed;
            if (passed) begin
              run_start  <= grown_start;
              run_length <= grown_length;
              if (grown_length > best_length) begin
                best_start  <= grown_start;
                best_length <= grown_length;
              end
            end else begin
              run_length <= 7'd0;
            end

            if (code == high_code) begin
              state <= FINISH;
            end else begin
              code        <= next_code;
              target      <= hold_words(code, next_code, settle_length, cross_length);
              minus       <= 1'b0;
              errors_seen <= 1'b0;
              state       <= SETTLE;
            end
          end

        FINISH: begin
          code      <= result;
          target    <= hold_words(code, result, settle_length, cross_length);
          run_first <= (best_length == 7'd0) ? 6'd0 : first;
          run_last  <= (best_length == 7'd0) ? 6'd0 : last;
          fail      <= (best_length == 7'd0) || touches_end;
          if (!retraining && best_length != 7'd0 && !touches_end) begin
            below_centre <= centre - first;
            above_centre <= last - centre;
            full_valid   <= 1'b1;
          end
          count <= 16'd0;
          state <= HOLD;
        end

        // Words around the final code change are discarded too
        HOLD:
          if (count == {8'd0, target} - 16'd1) begin
            count <= 16'd0;
            busy  <= 1'b0;
            done  <= !fail;
            state <= IDLE;
          end else begin
            count <= count + 16'd1;
          end

        default:
          state <= IDLE;
      endcase
    end

  // OUTPUTS
  assign check       = (state == CHECK);
  assign clear       = (state == SETTLE) && (count == 16'd0);
  assign shift       = !measuring ? 6'sd0 : minus ? -$signed({1'b0, margin}) : $signed({1'b0, margin});
  assign trim_code   = code;
  assign train_state = state;

endmodule
