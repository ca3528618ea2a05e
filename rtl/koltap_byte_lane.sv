// Logic of one byte lane: gearboxes, PRBS7, adaptation, calibration, read training and registers.
module koltap_byte_lane #(
  parameter BITS = 8
) (
  input  logic               clk_word,
  input  logic               clk_beat,
  input  logic               rst,
  input  logic [BITS*4-1:0]  rx_even,
  input  logic [BITS*4-1:0]  rx_odd,
  input  logic [BITS*4-1:0]  rx_error,
  output logic [BITS*8-1:0]  tx_beat,
  input  logic [BITS*16-1:0] tx_data,
  output logic [BITS*16-1:0] rx_data,
  output logic [BITS*6-1:0]  code_pre,
  output logic [BITS*6-1:0]  code_main,
  output logic [BITS*6-1:0]  code_post,
  output logic [BITS*6-1:0]  code_swing,
  output logic [BITS*6-1:0]  code_offset,
  output logic [BITS-1:0]    preamp_cal,
  output logic [5:0]         code_trim,
  output logic [5:0]         code_pu,
  output logic [5:0]         code_pd,
  output logic               zq_select,
  output logic               zq_swap,
  output logic               zq_clock,
  output logic [5:0]         zq_code,
  input  logic               zq_compare,
  output logic               vctrl_release,
  input  logic               dll_lock,
  input  logic               reg_write,
  input  logic               reg_read,
  input  logic [7:0]         reg_address,
  input  logic [15:0]        reg_wdata,
  output logic [15:0]        reg_rdata,
  output logic               train_done,
  output logic               train_fail,
  output logic               retrain_request
);

  // REGISTER FIELDS
  logic        hold, restart, grant, trim_override, zq_override, tx_prbs;
  logic        prbs_check, prbs_clear, adapt_load, edge_track;
  logic [5:0]  trim_value, pu_value, pd_value, zq_start_code, main_code;
  logic [3:0]  compare_words;
  logic [2:0]  adapt_step;
  logic [15:0] adapt_words;
  logic [5:0]  load_pre, load_post, load_swing;
  logic [15:0] timeout_zq, timeout_lock, timeout_offset, timeout_adapt, timeout_train;
  logic [11:0] lock_count;
  logic [3:0]  loss_words;
  logic [7:0]  vote_words, settle_words, cross_words;
  logic [15:0] check_words;
  logic [4:0]  margin;
  logic [15:0] retrain_interval;

  // SEQUENCER SIGNALS
  logic        zq_start, offset_start, train_start, retrain_start, block_abort, trim_preset;
  logic        adapt_enable, training;
  logic [3:0]  sequence_state, fail_step;
  logic        sequence_done, sequence_fail, timeout, lock_lost, offset_failed, train_failed;
  logic        lock_accepted, lock_sync;
  logic [15:0] step_units, interval_units;
  logic [7:0]  retrains_done, retrains_aborted;

  // BLOCK SIGNALS
  logic [5:0]         pu_code, pd_code;
  logic               zq_busy, zq_fail, zq_open, zq_short;
  logic [BITS*6-1:0]  calibrated_offset, even_code, odd_code;
  logic [BITS-1:0]    offset_bit_fail;
  logic               offset_busy, offset_fail;
  logic               train_check, train_clear, train_busy, train_failure, train_aborted;
  logic signed [5:0]  shift;
  logic [5:0]         trained_code, run_first, run_last;
  logic [63:0]        pass_map;
  logic [2:0]         train_state;
  logic [BITS-1:0]    bit_error;
  logic [BITS*16-1:0] error_count;
  logic               check, clear, send_prbs;

  assign check     = train_check || (prbs_check && !training);
  assign clear     = train_clear || prbs_clear;
  assign send_prbs = training || tx_prbs;

  // DATA BITS
  for (genvar b = 0; b < BITS; b++) begin : data_bit
    logic [15:0]       word;
    logic [7:0]        errors;
    logic [15:0]       gen_data;
    logic [15:0]       send_data;
    logic [15:0]       count;
    logic signed [6:0] offset_sum;
    logic signed [5:0] calibrated;

    assign send_data = send_prbs ? gen_data : tx_data[16*b +: 16];

    koltap_gearbox u_gearbox (
      .clk_beat (clk_beat),
      .clk_word (clk_word),
      .rst      (rst),
      .even     (rx_even[4*b +: 4]),
      .odd      (rx_odd[4*b +: 4]),
      .error    (rx_error[4*b +: 4]),
      .rx_data  (word),
      .rx_error (errors),
      .tx_data  (send_data),
      .tx_beat  (tx_beat[8*b +: 8])
    );

    koltap_prbs7 u_prbs7 (
      .clk         (clk_word),
      .rst         (rst),
      .gen_data    (gen_data),
      .rx_data     (word),
      .check       (check),
      .clear       (clear),
      .word_error  (),
      .error_count (count)
    );

    koltap_adapt u_adapt (
      .clk        (clk_word),
      .rst        (rst),
      .enable     (adapt_enable),
      .rx_data    (word),
      .rx_error   (errors),
      .step       (adapt_step),
      .main_code  (main_code),
      .load       (adapt_load),
      .load_pre   (load_pre),
      .load_post  (load_post),
      .load_swing (load_swing),
      .pre_code   (code_pre[6*b +: 6]),
      .post_code  (code_post[6*b +: 6]),
      .swing_code (code_swing[6*b +: 6])
    );

    // Threshold shift of read training, saturated to the DAC's range
    assign calibrated = calibrated_offset[6*b +: 6];
    assign offset_sum = calibrated + shift;
    assign code_offset[6*b +: 6] = (offset_sum > 7'sd31) ? 6'sd31
                                 : (offset_sum < -7'sd32) ? 6'b100000
                                 : offset_sum[5:0];

    assign rx_data[16*b +: 16]     = word;
    assign error_count[16*b +: 16] = count;
    assign bit_error[b]            = (count != 16'd0);
    assign code_main[6*b +: 6]     = main_code;
  end

  // ZQ
  koltap_zq_cal u_zq_cal (
    .clk           (clk_word),
    .rst           (rst),
    .start         (zq_start),
    .start_code    (zq_start_code),
    .compare_words (compare_words),
    .zq_select     (zq_select),
    .zq_swap       (zq_swap),
    .zq_code       (zq_code),
    .zq_clock      (zq_clock),
    .zq_compare    (zq_compare),
    .pu_code       (pu_code),
    .pd_code       (pd_code),
    .busy          (zq_busy),
    .done          (),
    .fail          (zq_fail),
    .fail_open     (zq_open),
    .fail_short    (zq_short)
  );

  assign code_pu = zq_override ? pu_value : pu_code;
  assign code_pd = zq_override ? pd_value : pd_code;

  // OFFSET CALIBRATION
  koltap_offset_cal #(.BITS(BITS)) u_offset_cal (
    .clk          (clk_word),
    .rst          (rst),
    .start        (offset_start),
    .abort        (block_abort),
    .vote_words   (vote_words),
    .settle_words (settle_words),
    .rx_data      (rx_data),
    .offset_code  (calibrated_offset),
    .even_code    (even_code),
    .odd_code     (odd_code),
    .bit_fail     (offset_bit_fail),
    .busy         (offset_busy),
    .done         (),
    .fail         (offset_fail)
  );

  assign preamp_cal = {BITS{offset_busy}};

  // READ TRAINING
  koltap_phase_train #(.BITS(BITS)) u_phase_train (
    .clk           (clk_word),
    .rst           (rst),
    .start         (train_start),
    .start_retrain (retrain_start),
    .grant         (grant),
    .abort         (block_abort),
    .preset        (trim_preset),
    .edge_track    (edge_track),
    .settle_words  (settle_words),
    .cross_words   (cross_words),
    .check_words   (check_words),
    .margin        (margin),
    .bit_error     (bit_error),
    .check         (train_check),
    .clear         (train_clear),
    .shift         (shift),
    .trim_code     (trained_code),
    .run_first     (run_first),
    .run_last      (run_last),
    .pass_map      (pass_map),
    .train_state   (train_state),
    .busy          (train_busy),
    .done          (),
    .fail          (train_failure),
    .aborted       (train_aborted)
  );

  assign code_trim = trim_override ? trim_value : trained_code;

  // SEQUENCER
  koltap_sequencer u_sequencer (
    .clk              (clk_word),
    .rst              (rst),
    .hold             (hold),
    .restart          (restart),
    .grant            (grant),
    .dll_lock         (dll_lock),
    .lock_count       (lock_count),
    .loss_words       (loss_words),
    .timeout_zq       (timeout_zq),
    .timeout_lock     (timeout_lock),
    .timeout_offset   (timeout_offset),
    .timeout_adapt    (timeout_adapt),
    .timeout_train    (timeout_train),
    .adapt_words      (adapt_words),
    .retrain_interval (retrain_interval),
    .zq_busy          (zq_busy),
    .zq_fail          (zq_fail),
    .offset_busy      (offset_busy),
    .offset_fail      (offset_fail),
    .train_busy       (train_busy),
    .train_fail       (train_failure),
    .train_aborted    (train_aborted),
    .vctrl_release    (vctrl_release),
    .zq_start         (zq_start),
    .offset_start     (offset_start),
    .train_start      (train_start),
    .retrain_start    (retrain_start),
    .block_abort      (block_abort),
    .trim_preset      (trim_preset),
    .adapt_enable     (adapt_enable),
    .training         (training),
    .state            (sequence_state),
    .fail_step        (fail_step),
    .done             (sequence_done),
    .fail             (sequence_fail),
    .timeout          (timeout),
    .lock_lost        (lock_lost),
    .offset_failed    (offset_failed),
    .train_failed     (train_failed),
    .lock_accepted    (lock_accepted),
    .lock_sync        (lock_sync),
    .retrain_request  (retrain_request),
    .step_units       (step_units),
    .interval_units   (interval_units),
    .retrains_done    (retrains_done),
    .retrains_aborted (retrains_aborted)
  );

  assign train_done = sequence_done;
  assign train_fail = sequence_fail;

  // REGISTERS
  koltap_regs #(.BITS(BITS)) u_regs (
    .clk              (clk_word),
    .rst              (rst),
    .reg_write        (reg_write),
    .reg_read         (reg_read),
    .reg_address      (reg_address),
    .reg_wdata        (reg_wdata),
    .reg_rdata        (reg_rdata),
    .hold             (hold),
    .restart          (restart),
    .grant            (grant),
    .trim_override    (trim_override),
    .zq_override      (zq_override),
    .tx_prbs          (tx_prbs),
    .prbs_check       (prbs_check),
    .prbs_clear       (prbs_clear),
    .adapt_load       (adapt_load),
    .edge_track       (edge_track),
    .trim_value       (trim_value),
    .pu_value         (pu_value),
    .pd_value         (pd_value),
    .zq_start_code    (zq_start_code),
    .compare_words    (compare_words),
    .adapt_step       (adapt_step),
    .main_code        (main_code),
    .adapt_words      (adapt_words),
    .load_pre         (load_pre),
    .load_post        (load_post),
    .load_swing       (load_swing),
    .timeout_zq       (timeout_zq),
    .timeout_lock     (timeout_lock),
    .timeout_offset   (timeout_offset),
    .timeout_adapt    (timeout_adapt),
    .timeout_train    (timeout_train),
    .lock_count       (lock_count),
    .loss_words       (loss_words),
    .vote_words       (vote_words),
    .settle_words     (settle_words),
    .cross_words      (cross_words),
    .check_words      (check_words),
    .margin           (margin),
    .retrain_interval (retrain_interval),
    .done             (sequence_done),
    .fail             (sequence_fail),
    .fail_step        (fail_step),
    .zq_open          (zq_open),
    .zq_short         (zq_short),
    .zq_fail          (zq_fail),
    .lock_lost        (lock_lost),
    .timeout          (timeout),
    .offset_fail      (offset_failed),
    .train_fail       (train_failed),
    .retrain_request  (retrain_request),
    .sequence_state   (sequence_state),
    .train_state      (train_state),
    .lock_sync        (lock_sync),
    .lock_accepted    (lock_accepted),
    .vctrl_release    (vctrl_release),
    .training         (training),
    .zq_busy          (zq_busy),
    .offset_busy      (offset_busy),
    .train_busy       (train_busy),
    .adapt_enable     (adapt_enable),
    .step_units       (step_units),
    .interval_units   (interval_units),
    .retrains_done    (retrains_done),
    .retrains_aborted (retrains_aborted),
    .trim_code        (code_trim),
    .run_first        (run_first),
    .run_last         (run_last),
    .pu_code          (code_pu),
    .pd_code          (code_pd),
    .offset_bit_fail  (offset_bit_fail),
    .pre_code         (code_pre),
    .post_code        (code_post),
    .swing_code       (code_swing),
    .offset_code      (calibrated_offset),
    .even_code        (even_code),
    .odd_code         (odd_code),
    .error_count      (error_count),
    .pass_map         (pass_map)
  );

endmodule
