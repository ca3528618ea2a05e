Registers
=========

The lane's logic is reached through a simple synchronous bus on ``clk_word``. A write takes effect
at the edge where ``reg_write`` is high. A read loads the addressed register into ``reg_rdata`` at the
edge where ``reg_read`` is high, one word clock of latency, and holds it until the next read. Unlisted
addresses read 0. Pulse fields act for one word clock and read back 0. Reset values of read-only codes
are those of the blocks that drive them. Offset codes are two's complement, other codes unsigned. The
ports ``train_done``, ``train_fail`` and ``retrain_request`` are STATUS bits 0, 1 and 13.

.. list-table::
   :header-rows: 1
   :widths: 8 16 6 7 6 57

   * - address
     - name
     - bits
     - reset
     - access
     - meaning
   * - 0x00
     - CONTROL
     - 0
     - 0
     - rw
     - ``hold``: the sequencer waits in idle while set. Training starts by itself after reset.
   * - 0x00
     - CONTROL
     - 1
     - 0
     - pulse
     - ``restart``: back to idle, clearing done, fail and every failure bit; the codes reached stay until their steps run again.
   * - 0x00
     - CONTROL
     - 2
     - 0
     - rw
     - ``grant``: retraining may run. Withdrawn during a retraining, the trim goes back to its code before the sweep.
   * - 0x00
     - CONTROL
     - 3
     - 0
     - rw
     - ``trim_override``: ``code_trim`` comes from TRIM's written value.
   * - 0x00
     - CONTROL
     - 4
     - 0
     - rw
     - ``zq_override``: ``code_pu`` and ``code_pd`` come from ZQ_CODES' written values.
   * - 0x00
     - CONTROL
     - 5
     - 0
     - rw
     - ``tx_prbs``: every bit sends PRBS7 outside training too.
   * - 0x00
     - CONTROL
     - 6
     - 0
     - rw
     - ``prbs_check``: the checkers count outside training too.
   * - 0x00
     - CONTROL
     - 7
     - 0
     - pulse
     - ``prbs_clear``: zero every PRBS error count.
   * - 0x00
     - CONTROL
     - 8
     - 0
     - pulse
     - ``adapt_load``: load every bit's adaptation counters from ADAPT_LOAD and ADAPT_LOAD_SWING.
   * - 0x00
     - CONTROL
     - 9
     - 1
     - rw
     - ``edge_track``: a retraining run cut by exactly one end of its range is centred at the last full training's distance from its other edge, not at its own centre.
   * - 0x01
     - STATUS
     - 0
     - 0
     - ro
     - ``done``: the sequence reached done and has not failed since (also ``train_done``).
   * - 0x01
     - STATUS
     - 1
     - 0
     - ro
     - ``fail``: the sequencer is in the fail state (also ``train_fail``).
   * - 0x01
     - STATUS
     - 5:2
     - 0
     - ro
     - ``fail_step``: code of the step that failed, from the state table below.
   * - 0x01
     - STATUS
     - 6
     - 0
     - ro
     - ``zq_open``: the pull-up replica read above VDDQ/2 at every code.
   * - 0x01
     - STATUS
     - 7
     - 0
     - ro
     - ``zq_short``: the pull-up replica read below VDDQ/2 at every code.
   * - 0x01
     - STATUS
     - 8
     - 0
     - ro
     - ``zq_fail``: a ZQ search reached code 0 or 63 without a reversal.
   * - 0x01
     - STATUS
     - 9
     - 0
     - ro
     - ``lock_lost``: ``dll_lock`` stayed low for more than ``loss_words`` words after it was accepted.
   * - 0x01
     - STATUS
     - 10
     - 0
     - ro
     - ``timeout``: the failed step ran out of its time-out.
   * - 0x01
     - STATUS
     - 11
     - 0
     - ro
     - ``offset_fail``: some bit's offset search failed (OFFSET_FAIL names it).
   * - 0x01
     - STATUS
     - 12
     - 0
     - ro
     - ``train_fail``: read training or retraining failed: no code passed, or the longest run touched code 0 or 63.
   * - 0x01
     - STATUS
     - 13
     - 0
     - ro
     - ``retrain_request``: the retraining interval has run out (also the port of that name).
   * - 0x02
     - STATE
     - 3:0
     - 0
     - ro
     - Sequencer state, from the state table below.
   * - 0x02
     - STATE
     - 6:4
     - 0
     - ro
     - Training state: 0 idle, 1 settle, 2 check, 3 tail, 4 result, 5 hold after the final code.
   * - 0x02
     - STATE
     - 7
     - 0
     - ro
     - ``dll_lock`` after its two synchronising flops.
   * - 0x02
     - STATE
     - 8
     - 0
     - ro
     - Lock accepted.
   * - 0x02
     - STATE
     - 9
     - 0
     - ro
     - ``vctrl_release``.
   * - 0x02
     - STATE
     - 10
     - 0
     - ro
     - Training: the write lines carry PRBS7 and user data is not sent.
   * - 0x02
     - STATE
     - 11
     - 0
     - ro
     - ZQ search busy.
   * - 0x02
     - STATE
     - 12
     - 0
     - ro
     - Offset search busy (``preamp_cal`` high on every bit).
   * - 0x02
     - STATE
     - 13
     - 0
     - ro
     - Read training busy.
   * - 0x02
     - STATE
     - 14
     - 0
     - ro
     - Adaptation enabled.
   * - 0x03
     - STEP_TIME
     - 15:0
     - 0
     - ro
     - Word clocks spent in the present state, divided by 16, saturating.
   * - 0x04
     - TRIM
     - 5:0
     - 32
     - rw
     - Read: ``code_trim`` as driven. Write: the override value (reset 32).
   * - 0x05
     - TRAIN_RUN
     - 5:0
     - 0
     - ro
     - First code of the longest passing run of the last training or retraining, 0 when none passed.
   * - 0x05
     - TRAIN_RUN
     - 13:8
     - 0
     - ro
     - Last code of that run.
   * - 0x06
     - ZQ_CODES
     - 5:0
     - 32
     - rw
     - Read: ``code_pu`` as driven. Write: the pull-up override value (reset 32).
   * - 0x06
     - ZQ_CODES
     - 13:8
     - 32
     - rw
     - Read: ``code_pd`` as driven. Write: the pull-down override value (reset 32).
   * - 0x07
     - ZQ_SETUP
     - 5:0
     - 32
     - rw
     - Code at which every ZQ search begins.
   * - 0x07
     - ZQ_SETUP
     - 11:8
     - 8
     - rw
     - ``compare_words``: word clocks per comparison (the ZQ block takes at least 2).
   * - 0x08
     - ADAPT
     - 2:0
     - 3
     - rw
     - Adaptation step: a counter moves 2**step per vote, 64 counts a code.
   * - 0x08
     - ADAPT
     - 13:8
     - 63
     - rw
     - Main tap code of every bit; pre + post is kept at or below twice it.
   * - 0x09
     - ADAPT_WORDS
     - 15:0
     - 4096
     - rw
     - Word clocks of each adaptation step (0 runs one word).
   * - 0x0a
     - ADAPT_LOAD
     - 5:0
     - 8
     - rw
     - Pre code loaded by ``adapt_load``.
   * - 0x0a
     - ADAPT_LOAD
     - 13:8
     - 32
     - rw
     - Post code loaded by ``adapt_load``.
   * - 0x0b
     - ADAPT_LOAD_SWING
     - 5:0
     - 24
     - rw
     - Swing code loaded by ``adapt_load``.
   * - 0x0c
     - TIMEOUT_ZQ
     - 15:0
     - 512
     - rw
     - ZQ time-out in units of 16 word clocks (8,192 words).
   * - 0x0d
     - TIMEOUT_LOCK
     - 15:0
     - 128
     - rw
     - Lock wait time-out, units of 16 word clocks (2,048 words).
   * - 0x0e
     - TIMEOUT_OFFSET
     - 15:0
     - 512
     - rw
     - Time-out of each offset search, units of 16 word clocks (8,192 words).
   * - 0x0f
     - TIMEOUT_ADAPT
     - 15:0
     - 2048
     - rw
     - Time-out of each adaptation step, units of 16 word clocks (32,768 words).
   * - 0x10
     - TIMEOUT_TRAIN
     - 15:0
     - 2048
     - rw
     - Time-out of each training and retraining, units of 16 word clocks (32,768 words).
   * - 0x11
     - LOCK
     - 11:0
     - 256
     - rw
     - ``lock_count``: consecutive word clocks of synchronised ``dll_lock`` before lock is accepted (0 acts as 1).
   * - 0x11
     - LOCK
     - 15:12
     - 4
     - rw
     - ``loss_words``: after acceptance, more consecutive low words than this fail the sequence.
   * - 0x12
     - VOTE_WORDS
     - 7:0
     - 16
     - rw
     - Words per offset vote, 8 decisions of one sampler a word (0 acts as 1).
   * - 0x13
     - SETTLE
     - 7:0
     - 8
     - rw
     - ``settle_words``: words discarded after every offset, trim or threshold change (0 acts as 1).
   * - 0x13
     - SETTLE
     - 15:8
     - 16
     - rw
     - ``cross_words``: words discarded instead when the trim crosses between 31 and 32 (at least ``settle_words``).
   * - 0x14
     - CHECK_WORDS
     - 15:0
     - 16
     - rw
     - Words checked at each trim code and threshold sign (0 acts as 1).
   * - 0x15
     - MARGIN
     - 4:0
     - 8
     - rw
     - Threshold shift of read training in offset LSB, added and then subtracted.
   * - 0x16
     - RETRAIN_INTERVAL
     - 15:0
     - 0
     - rw
     - Retraining interval after done in units of 1,024 word clocks (8.19 us); 0 turns it off.
   * - 0x17
     - RETRAIN_COUNT
     - 15:0
     - 0
     - ro
     - Word clocks counted towards the interval, divided by 1,024.
   * - 0x18
     - RETRAINS
     - 7:0
     - 0
     - ro
     - Retrainings completed, saturating.
   * - 0x18
     - RETRAINS
     - 15:8
     - 0
     - ro
     - Retrainings ended by a withdrawn grant, saturating.
   * - 0x19
     - OFFSET_FAIL
     - 7:0
     - 0
     - ro
     - Bit b set: bit b's last offset search failed.
   * - 0x20 + b
     - TAPS
     - 5:0
     - 8
     - ro
     - Pre code of bit b.
   * - 0x20 + b
     - TAPS
     - 13:8
     - 32
     - ro
     - Post code of bit b.
   * - 0x28 + b
     - SWING_OFFSET
     - 5:0
     - 24
     - ro
     - Swing code of bit b.
   * - 0x28 + b
     - SWING_OFFSET
     - 13:8
     - 0
     - ro
     - Calibrated offset code of bit b, signed, without the training shift: the mean of the two samplers' results rounded toward zero, or the code reached where the search failed.
   * - 0x30 + b
     - OFFSET_SEARCH
     - 5:0
     - 0
     - ro
     - Result of bit b's even sampler search, signed.
   * - 0x30 + b
     - OFFSET_SEARCH
     - 13:8
     - 0
     - ro
     - Result of bit b's odd sampler search, signed.
   * - 0x38 + b
     - ERRORS
     - 15:0
     - 0
     - ro
     - PRBS7 error count of bit b, saturating. Training clears it before each measurement, so after training it holds the last one.
   * - 0x40 + q
     - PASS_MAP
     - 15:0
     - 0
     - ro
     - Bit i set: code 16q + i passed in the last training. A retraining clears the map and fills only its own range.

STATE bits 3:0 and ``fail_step`` use the same codes, so ``fail_step`` names the state in which the
time-out, the block's failure or the loss of lock happened.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - code
     - state
     - action
   * - 0
     - idle
     - Waits here while ``hold`` is set.
   * - 1
     - release
     - Raises ``vctrl_release`` for good and puts the trim at 32.
   * - 2
     - ZQ
     - Pull-up then pull-down search; fails on the ZQ block's fail.
   * - 3
     - lock
     - Waits for ``lock_count`` consecutive high words of ``dll_lock``.
   * - 4
     - first offset search
     - Even then odd sampler of every bit, preamp inputs on VREF.
   * - 5
     - first adaptation
     - ``adapt_words`` words at trim code 32.
   * - 6
     - first read training
     - Full sweep of codes 0 to 63.
   * - 7
     - second adaptation
     - ``adapt_words`` words at the trained code.
   * - 8
     - second read training
     - Full sweep of codes 0 to 63.
   * - 9
     - second offset search
     - At the adapted tap codes, starting from the first search's codes.
   * - 10
     - done
     - Adaptation frozen; counts the retraining interval.
   * - 11
     - retraining
     - Codes within 8 of the present one, only while ``grant`` is set.
   * - 15
     - fail
     - Holds every code reached until ``restart``.

Each time-out's reset value is at least twice the longest time of its step with the reset word counts.
ZQ runs four walks of at most 64 comparisons, 2,048 words at 8 words a comparison and 3,840 at the most
that ``compare_words`` allows, against 8,192. The lock wait takes at most about 250 words (2 us) for the
loop to lock from wherever the divider has brought Vctrl when the sequencer releases the preset, two word
clocks after reset unless ``hold`` is set, plus ``lock_count``, 506 in all, against 2,048. An offset search takes at
most 64 votes for each sampler of ``settle_words`` plus ``vote_words`` words, 3,072 words, against 8,192.
An adaptation step takes exactly ``adapt_words``, 4,096, against 32,768. A full training takes 64 codes
at two thresholds of ``settle_words``, ``check_words`` and 2 tail words, plus the longer hold at the two
crossings of 31 and 32 and after the final code, about 3,400 words against 32,768; a retraining covers
at most 17 codes. A time-out field of 0 fails its step at once, and a larger word count needs a larger
time-out.
