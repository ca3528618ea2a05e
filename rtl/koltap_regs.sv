// Control and status registers of the byte lane on a simple synchronous bus.
module koltap_regs #(
  parameter BITS = 8
) (
  input  logic               clk,
  input  logic               rst,
  input  logic               reg_write,
  input  logic               reg_read,
  input  logic [7:0]         reg_address,
  input  logic [15:0]        reg_wdata,
  output logic [15:0]        reg_rdata,

  // Control
  output logic               hold,
  output logic               restart,
  output logic               grant,
  output logic               trim_override,
  output logic               zq_override,
  output logic               tx_prbs,
  output logic               prbs_check,
  output logic               prbs_clear,
  output logic               adapt_load,
  output logic               edge_track,
  output logic [5:0]         trim_value,
  output logic [5:0]         pu_value,
  output logic [5:0]         pd_value,
  output logic [5:0]         zq_start_code,
  output logic [3:0]         compare_words,
  output logic [2:0]         adapt_step,
  output logic [5:0]         main_code,
  output logic [15:0]        adapt_words,
  output logic [5:0]         load_pre,
  output logic [5:0]         load_post,
  output logic [5:0]         load_swing,
  output logic [15:0]        timeout_zq,
  output logic [15:0]        timeout_lock,
  output logic [15:0]        timeout_offset,
  output logic [15:0]        timeout_adapt,
  output logic [15:0]        timeout_train,
  output logic [11:0]        lock_count,
  output logic [3:0]         loss_words,
  output logic [7:0]         vote_words,
  output logic [7:0]         settle_words,
  output logic [7:0]         cross_words,
  output logic [15:0]        check_words,
  output logic [4:0]         margin,
  output logic [15:0]        retrain_interval,

  // Status
  input  logic               done,
  input  logic               fail,
  input  logic [3:0]         fail_step,
  input  logic               zq_open,
  input  logic               zq_short,
  input  logic               zq_fail,
  input  logic               lock_lost,
  input  logic               timeout,
  input  logic               offset_fail,
  input  logic               train_fail,
  input  logic               retrain_request,
  input  logic [3:0]         sequence_state,
  input  logic [2:0]         train_state,
  input  logic               lock_sync,
  input  logic               lock_accepted,
  input  logic               vctrl_release,
  input  logic               training,
  input  logic               zq_busy,
  input  logic               offset_busy,
  input  logic               train_busy,
  input  logic               adapt_enable,
  input  logic [15:0]        step_units,
  input  logic [15:0]        interval_units,
  input  logic [7:0]         retrains_done,
  input  logic [7:0]         retrains_aborted,
  input  logic [5:0]         trim_code,
  input  logic [5:0]         run_first,
  input  logic [5:0]         run_last,
  input  logic [5:0]         pu_code,
  input  logic [5:0]         pd_code,
  input  logic [BITS-1:0]    offset_bit_fail,
  input  logic [BITS*6-1:0]  pre_code,
  input  logic [BITS*6-1:0]  post_code,
  input  logic [BITS*6-1:0]  swing_code,
  input  logic [BITS*6-1:0]  offset_code,
  input  logic [BITS*6-1:0]  even_code,
  input  logic [BITS*6-1:0]  odd_code,
  input  logic [BITS*16-1:0] error_count,
  input  logic [63:0]        pass_map
);

  // ADDRESSES
  localparam logic [7:0] CONTROL          = 8'h00;
  localparam logic [7:0] STATUS           = 8'h01;
  localparam logic [7:0] STATE            = 8'h02;
  localparam logic [7:0] STEP_TIME        = 8'h03;
  localparam logic [7:0] TRIM             = 8'h04;
  localparam logic [7:0] TRAIN_RUN        = 8'h05;
  localparam logic [7:0] ZQ_CODES         = 8'h06;
  localparam logic [7:0] ZQ_SETUP         = 8'h07;
  localparam logic [7:0] ADAPT            = 8'h08;
  localparam logic [7:0] ADAPT_WORDS      = 8'h09;
  localparam logic [7:0] ADAPT_LOAD       = 8'h0a;
  localparam logic [7:0] ADAPT_LOAD_SWING = 8'h0b;
  localparam logic [7:0] TIMEOUT_ZQ       = 8'h0c;
  localparam logic [7:0] TIMEOUT_LOCK     = 8'h0d;
  localparam logic [7:0] TIMEOUT_OFFSET   = 8'h0e;
  localparam logic [7:0] TIMEOUT_ADAPT    = 8'h0f;
  localparam logic [7:0] TIMEOUT_TRAIN    = 8'h10;
  localparam logic [7:0] LOCK             = 8'h11;
  localparam logic [7:0] VOTE_WORDS       = 8'h12;
  localparam logic [7:0] SETTLE           = 8'h13;
  localparam logic [7:0] CHECK_WORDS      = 8'h14;
  localparam logic [7:0] MARGIN           = 8'h15;
  localparam logic [7:0] RETRAIN_INTERVAL = 8'h16;
  localparam logic [7:0] RETRAIN_COUNT    = 8'h17;
  localparam logic [7:0] RETRAINS         = 8'h18;
  localparam logic [7:0] OFFSET_FAIL      = 8'h19;
  localparam logic [4:0] TAPS             = 5'h04;   // 0x20 + bit
  localparam logic [4:0] SWING_OFFSET     = 5'h05;   // 0x28 + bit
  localparam logic [4:0] OFFSET_SEARCH    = 5'h06;   // 0x30 + bit
  localparam logic [4:0] ERRORS           = 5'h07;   // 0x38 + bit
  localparam logic [5:0] PASS_MAP         = 6'h10;   // 0x40 + quarter

  // WRITES
  // restart, prbs_clear and adapt_load are one-word pulses and read back as 0.
  always_ff @(posedge clk)
    if (rst) begin
      hold             <= 1'b0;
      restart          <= 1'b0;
      grant            <= 1'b0;
      trim_override    <= 1'b0;
      zq_override      <= 1'b0;
      tx_prbs          <= 1'b0;
      prbs_check       <= 1'b0;
      prbs_clear       <= 1'b0;
      adapt_load       <= 1'b0;
      edge_track       <= 1'b1;
      trim_value       <= 6'd32;
      pu_value         <= 6'd32;
      pd_value         <= 6'd32;
      zq_start_code    <= 6'd32;
      compare_words    <= 4'd8;
      adapt_step       <= 3'd3;
      main_code        <= 6'd63;
      adapt_words      <= 16'd4096;
      load_pre         <= 6'd8;
      load_post        <= 6'd32;
      load_swing       <= 6'd24;
      timeout_zq       <= 16'd512;
      timeout_lock     <= 16'd128;
      timeout_offset   <= 16'd512;
      timeout_adapt    <= 16'd2048;
      timeout_train    <= 16'd2048;
      lock_count       <= 12'd256;
      loss_words       <= 4'd4;
      vote_words       <= 8'd16;
      settle_words     <= 8'd8;
      cross_words      <= 8'd16;
      check_words      <= 16'd16;
      margin           <= 5'd8;
      retrain_interval <= 16'd0;
    end else begin
      restart    <= 1'b0;
      prbs_clear <= 1'b0;
      adapt_load <= 1'b0;
      if (reg_write)
        case (reg_address)
          CONTROL: begin
            hold          <= reg_wdata[0];
            restart       <= reg_wdata[1];
            grant         <= reg_wdata[2];
            trim_override <= reg_wdata[3];
            zq_override   <= reg_wdata[4];
            tx_prbs       <= reg_wdata[5];
            prbs_check    <= reg_wdata[6];
            prbs_clear    <= reg_wdata[7];
            adapt_load    <= reg_wdata[8];
            edge_track    <= reg_wdata[9];
          end
          TRIM:             trim_value <= reg_wdata[5:0];
          ZQ_CODES: begin
            pu_value <= reg_wdata[5:0];
            pd_value <= reg_wdata[13:8];
          end
          ZQ_SETUP: begin
            zq_start_code <= reg_wdata[5:0];
            compare_words <= reg_wdata[11:8];
          end
          ADAPT: begin
            adapt_step <= reg_wdata[2:0];
            main_code  <= reg_wdata[13:8];
          end
          ADAPT_WORDS:      adapt_words <= reg_wdata;
          ADAPT_LOAD: begin
            load_pre  <= reg_wdata[5:0];
            load_post <= reg_wdata[13:8];
          end
          ADAPT_LOAD_SWING: load_swing <= reg_wdata[5:0];
          TIMEOUT_ZQ:       timeout_zq <= reg_wdata;
          TIMEOUT_LOCK:     timeout_lock <= reg_wdata;
          TIMEOUT_OFFSET:   timeout_offset <= reg_wdata;
          TIMEOUT_ADAPT:    timeout_adapt <= reg_wdata;
          TIMEOUT_TRAIN:    timeout_train <= reg_wdata;
          LOCK: begin
            lock_count <= reg_wdata[11:0];
            loss_words <= reg_wdata[15:12];
          end
          VOTE_WORDS:       vote_words <= reg_wdata[7:0];
          SETTLE: begin
            settle_words <= reg_wdata[7:0];
            cross_words  <= reg_wdata[15:8];
          end
          CHECK_WORDS:      check_words <= reg_wdata;
          MARGIN:           margin <= reg_wdata[4:0];
          RETRAIN_INTERVAL: retrain_interval <= reg_wdata;
          default: ;
        endcase
    end

  // READS
  logic [15:0] read_value;
  logic [2:0]  index;
  logic [4:0]  group;
  logic [5:0]  quarter_group;
  logic [1:0]  quarter;
  logic        in_lane;

  assign index         = reg_address[2:0];
  assign group         = reg_address[7:3];
  assign quarter_group = reg_address[7:2];
  assign quarter       = reg_address[1:0];
  assign in_lane = ({29'd0, index} < BITS);

  always_comb begin
    read_value = 16'd0;
    case (reg_address)
      CONTROL:          read_value = {6'd0, edge_track, 1'b0, 1'b0, prbs_check, tx_prbs, zq_override,
                                      trim_override, grant, 1'b0, hold};
      STATUS:           read_value = {2'd0, retrain_request, train_fail, offset_fail, timeout, lock_lost,
                                      zq_fail, zq_short, zq_open, fail_step, fail, done};
      STATE:            read_value = {1'b0, adapt_enable, train_busy, offset_busy, zq_busy, training,
                                      vctrl_release, lock_accepted, lock_sync, train_state, sequence_state};
      STEP_TIME:        read_value = step_units;
      TRIM:             read_value = {10'd0, trim_code};
      TRAIN_RUN:        read_value = {2'd0, run_last, 2'd0, run_first};
      ZQ_CODES:         read_value = {2'd0, pd_code, 2'd0, pu_code};
      ZQ_SETUP:         read_value = {4'd0, compare_words, 2'd0, zq_start_code};
      ADAPT:            read_value = {2'd0, main_code, 5'd0, adapt_step};
      ADAPT_WORDS:      read_value = adapt_words;
      ADAPT_LOAD:       read_value = {2'd0, load_post, 2'd0, load_pre};
      ADAPT_LOAD_SWING: read_value = {10'd0, load_swing};
      TIMEOUT_ZQ:       read_value = timeout_zq;
      TIMEOUT_LOCK:     read_value = timeout_lock;
      TIMEOUT_OFFSET:   read_value = timeout_offset;
      TIMEOUT_ADAPT:    read_value = timeout_adapt;
      TIMEOUT_TRAIN:    read_value = timeout_train;
      LOCK:             read_value = {loss_words, lock_count};
      VOTE_WORDS:       read_value = {8'd0, vote_words};
      SETTLE:           read_value = {cross_words, settle_words};
      CHECK_WORDS:      read_value = check_words;
      MARGIN:           read_value = {11'd0, margin};
      RETRAIN_INTERVAL: read_value = retrain_interval;
      RETRAIN_COUNT:    read_value = interval_units;
      RETRAINS:         read_value = {retrains_aborted, retrains_done};
      OFFSET_FAIL:      read_value = 16'(offset_bit_fail);
      default:
        if (quarter_group == PASS_MAP)
          read_value = pass_map[16*quarter +: 16];
        else if (in_lane)
          case (group)
            TAPS:          read_value = {2'd0, post_code[6*index +: 6], 2'd0, pre_code[6*index +: 6]};
            SWING_OFFSET:  read_value = {2'd0, offset_code[6*index +: 6], 2'd0, swing_code[6*index +: 6]};
            OFFSET_SEARCH: read_value = {2'd0, odd_code[6*index +: 6], 2'd0, even_code[6*index +: 6]};
            ERRORS:        read_value = error_count[16*index +: 16];
            default:       read_value = 16'd0;
          endcase
    endcase
  end

  always_ff @(posedge clk)
    if (rst)           reg_rdata <= 16'd0;
    else if (reg_read) reg_rdata <= read_value;

endmodule
