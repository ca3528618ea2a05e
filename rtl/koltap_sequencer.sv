// Calibration and training sequence of the byte lane, with a time-out on every step.
module koltap_sequencer (
  input  logic        clk,
  input  logic        rst,
  input  logic        hold,
  input  logic        restart,
  input  logic        grant,
  input  logic        dll_lock,
  input  logic [11:0] lock_count,
  input  logic [3:0]  loss_words,
  input  logic [15:0] timeout_zq,       // every time-out in units of 16 word clocks
  input  logic [15:0] timeout_lock,
  input  logic [15:0] timeout_offset,
  input  logic [15:0] timeout_adapt,
  input  logic [15:0] timeout_train,
  input  logic [15:0] adapt_words,
  input  logic [15:0] retrain_interval, // units of 1024 word clocks, 0 = off
  input  logic        zq_busy,
  input  logic        zq_fail,
  input  logic        offset_busy,
  input  logic        offset_fail,
  input  logic        train_busy,
  input  logic        train_fail,
  input  logic        train_aborted,
  output logic        vctrl_release,
  output logic        zq_start,
  output logic        offset_start,
  output logic        train_start,
  output logic        retrain_start,
  output logic        block_abort,
  output logic        trim_preset,
  output logic        adapt_enable,
  output logic        training,         // lane sends PRBS7
  output logic [3:0]  state,
  output logic [3:0]  fail_step,
  output logic        done,
  output logic        fail,
  output logic        timeout,
  output logic        lock_lost,
  output logic        offset_failed,
  output logic        train_failed,
  output logic        lock_accepted,
  output logic        lock_sync,
  output logic        retrain_request,
  output logic [15:0] step_units,       // step time in units of 16 word clocks
  output logic [15:0] interval_units,   // retraining interval count in units of 1024 word clocks
  output logic [7:0]  retrains_done,
  output logic [7:0]  retrains_aborted
);

  localparam logic [3:0] IDLE          = 4'd0;
  localparam logic [3:0] RELEASE       = 4'd1;
  localparam logic [3:0] ZQ            = 4'd2;
  localparam logic [3:0] LOCK          = 4'd3;
  localparam logic [3:0] OFFSET_FIRST  = 4'd4;
  localparam logic [3:0] ADAPT_FIRST   = 4'd5;
  localparam logic [3:0] TRAIN_FIRST   = 4'd6;
  localparam logic [3:0] ADAPT_SECOND  = 4'd7;
  localparam logic [3:0] TRAIN_SECOND  = 4'd8;
  localparam logic [3:0] OFFSET_SECOND = 4'd9;
  localparam logic [3:0] DONE          = 4'd10;
  localparam logic [3:0] RETRAIN       = 4'd11;
  localparam logic [3:0] FAIL          = 4'd15;

  // LOCK DETECT
  logic        lock_meta;
  logic [11:0] high_run;           // consecutive synchronised high samples
  logic [4:0]  low_run;
  logic        lock_held;
  logic        lock_gone;

  always_ff @(posedge clk)
    if (rst) begin
      lock_meta <= 1'b0;
      lock_sync <= 1'b0;
      high_run  <= 12'd0;
      low_run   <= 5'd0;
    end else begin
      lock_meta <= dll_lock;
      lock_sync <= lock_meta;
      high_run  <= !lock_sync ? 12'd0 : (&high_run) ? high_run : high_run + 12'd1;
      low_run   <= lock_sync ? 5'd0 : (&low_run) ? low_run : low_run + 5'd1;
    end

  assign lock_held = (high_run != 12'd0) && (high_run >= lock_count);
  assign lock_gone = lock_accepted && ({1'b0, low_run} > {2'b00, loss_words});

  // STEP TIMER
  logic        entry;              // first word of a step
  logic [19:0] step_words;
  logic [15:0] step_limit;
  logic        timed_out;
  logic        block_busy;
  logic        seen_busy;
  logic        finished;

  always_comb
    case (state)
      ZQ:                          step_limit = timeout_zq;
      LOCK:                        step_limit = timeout_lock;
      OFFSET_FIRST, OFFSET_SECOND: step_limit = timeout_offset;
      ADAPT_FIRST, ADAPT_SECOND:   step_limit = timeout_adapt;
      TRAIN_FIRST, TRAIN_SECOND,
      RETRAIN:                     step_limit = timeout_train;
      default:                     step_limit = 16'hffff;
    endcase

  always_comb
    case (state)
      ZQ:                          block_busy = zq_busy;
      OFFSET_FIRST, OFFSET_SECOND: block_busy = offset_busy;
      TRAIN_FIRST, TRAIN_SECOND,
      RETRAIN:                     block_busy = train_busy;
      default:                     block_busy = 1'b0;
    endcase

  assign timed_out  = (step_words >= {step_limit, 4'd0}) && (state != IDLE) && (state != DONE)
                      && (state != FAIL);
  assign finished   = seen_busy && !block_busy && !entry;
  assign step_units = step_words[19:4];

  // RETRAINING INTERVAL
  logic [25:0] interval_words;

  assign interval_units = interval_words[25:10];

  // SEQUENCE
  // A step's block is started on the step's first word and has finished once its busy has been
  // seen high and then low, so a block whose busy rises late is not taken as finished.
  always_ff @(posedge clk)
    if (rst || restart) begin
      state           <= IDLE;
      entry           <= 1'b1;
      step_words      <= 20'd0;
      seen_busy       <= 1'b0;
      fail_step       <= 4'd0;
      done            <= 1'b0;
      fail            <= 1'b0;
      timeout         <= 1'b0;
      lock_lost       <= 1'b0;
      offset_failed   <= 1'b0;
      train_failed    <= 1'b0;
      lock_accepted   <= 1'b0;
      retrain_request <= 1'b0;
      interval_words  <= 26'd0;

      // A restart keeps the preset released and the retraining counts
      if (rst) begin
        vctrl_release    <= 1'b0;
        retrains_done    <= 8'd0;
        retrains_aborted <= 8'd0;
      end
    end else begin
      entry      <= 1'b0;
      step_words <= (&step_words) ? step_words : step_words + 20'd1;
      if (entry)           seen_busy <= 1'b0;
      else if (block_busy) seen_busy <= 1'b1;

      // Failures of any step
      if (state != FAIL && (timed_out || lock_gone)) begin
        state      <= FAIL;
        entry      <= 1'b1;
        step_words <= 20'd0;
        fail_step  <= state;
        fail       <= 1'b1;
        done       <= 1'b0;
        timeout    <= timed_out;
        lock_lost  <= lock_gone;
      end else begin
        case (state)
          IDLE:
            if (!hold) begin
              state      <= RELEASE;
              entry      <= 1'b1;
              step_words <= 20'd0;
            end

          RELEASE: begin
            vctrl_release <= 1'b1;
            state         <= ZQ;
            entry         <= 1'b1;
            step_words    <= 20'd0;
          end

          ZQ:
            if (finished) begin
              state      <= zq_fail ? FAIL : LOCK;
              fail_step  <= zq_fail ? ZQ : fail_step;
              fail       <= zq_fail;
              entry      <= 1'b1;
              step_words <= 20'd0;
            end

          LOCK:
            if (lock_held) begin
              lock_accepted <= 1'b1;
              state         <= OFFSET_FIRST;
              entry         <= 1'b1;
              step_words    <= 20'd0;
            end

          OFFSET_FIRST, OFFSET_SECOND:
            if (finished) begin
              state         <= offset_fail ? FAIL : (state == OFFSET_FIRST) ? ADAPT_FIRST : DONE;
              fail_step     <= offset_fail ? state : fail_step;
              fail          <= offset_fail;
              offset_failed <= offset_fail;
              done          <= !offset_fail && (state == OFFSET_SECOND);
              entry         <= 1'b1;
              step_words    <= 20'd0;
            end

          ADAPT_FIRST, ADAPT_SECOND:
            if (step_words + 20'd1 >= {4'd0, adapt_words}) begin
              state      <= (state == ADAPT_FIRST) ? TRAIN_FIRST : TRAIN_SECOND;
              entry      <= 1'b1;
              step_words <= 20'd0;
            end

          TRAIN_FIRST, TRAIN_SECOND:
            if (finished) begin
              state        <= train_fail ? FAIL : (state == TRAIN_FIRST) ? ADAPT_SECOND : OFFSET_SECOND;
              fail_step    <= train_fail ? state : fail_step;
              fail         <= train_fail;
              train_failed <= train_fail;
              entry        <= 1'b1;
              step_words   <= 20'd0;
            end

          DONE: begin
            if (retrain_interval != 16'd0 && !retrain_request) begin
              if (interval_words >= {retrain_interval, 10'd0} - 26'd1) begin
                retrain_request <= 1'b1;
                interval_words  <= 26'd0;
              end else begin
                interval_words <= interval_words + 26'd1;
              end
            end
            if (retrain_request && grant) begin
              state      <= RETRAIN;
              entry      <= 1'b1;
              step_words <= 20'd0;
            end
          end

          // A grant withdrawn during the sweep puts the code back and leaves the request standing
          RETRAIN:
            if (finished) begin
              entry      <= 1'b1;
              step_words <= 20'd0;
              if (train_aborted) begin
                state            <= DONE;
                retrains_aborted <= retrains_aborted + {7'd0, ~&retrains_aborted};
              end else if (train_fail) begin
                state        <= FAIL;
                fail_step    <= RETRAIN;
                fail         <= 1'b1;
                done         <= 1'b0;
                train_failed <= 1'b1;
              end else begin
                state           <= DONE;
                retrain_request <= 1'b0;
                retrains_done   <= retrains_done + {7'd0, ~&retrains_done};
              end
            end

          FAIL: ;

          default: begin
            state <= IDLE;
            entry <= 1'b1;
          end
        endcase
      end
    end

  // STEP CONTROLS
  assign zq_start      = entry && (state == ZQ);
  assign offset_start  = entry && (state == OFFSET_FIRST || state == OFFSET_SECOND);
  assign train_start   = entry && (state == TRAIN_FIRST || state == TRAIN_SECOND);
  assign retrain_start = entry && (state == RETRAIN);
  assign trim_preset   = (state == RELEASE);
  assign block_abort   = (state == IDLE) || (state == FAIL);
  assign adapt_enable  = (state == ADAPT_FIRST) || (state == ADAPT_SECOND);
  assign training      = (state != IDLE) && (state != DONE) && (state != FAIL);

endmodule
