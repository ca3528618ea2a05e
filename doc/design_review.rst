Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases
through it by hand. A second review of the plan and the specification added four cases on offset
calibration and the odd stream (C1 to C4). The table keeps each failing case, its severity, the fix we
took and the test or run that covers it. Figures name their run, and every figure here is from the
schematic with junction areas and estimated wire loads, since nothing is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, and where it stands
   * - R1
     - With the main tap 3 times a side tap, the FIR boost at every code 63 is 9.5 to 10.8 dB,
       under the 12 dB row.
     - blocking
     - The main tap is 2.5 copies of the side unit, so a side tap's full scale is 0.4 of the main
       tap's (0.407 to 0.418 measured). The combiner's output pole was cancelled with MIM across the
       degeneration.
     - Bench ``fir`` with every code at 63 prints ``boost_db`` and ``dc_gain``. Boost 12.93, 13.58 and 13.14 dB and DC gain 0.096, 0.079 and 0.117 at tt, ss_hot and ss_cold: met.
   * - R2
     - The write eye at the DRAM pad over 0.5 UI is marginal against 100 mV without transmit
       equalisation.
     - blocking
     - Fast, balanced predriver and the least pad load within the driver's form. No receiver change
       reaches the DRAM pad.
     - ``lane`` write run. At tt the write eye is 63.6 mV with 0 errors in 127 bits, and 60.5 mV at ss_hot in the run with the seven-cell clock section. Three attempts are recorded in the design failures, and the
       row waits for the write-side FFE.
   * - R3
     - CMOS clock stages have no counterpart in the data path, so their delay spread over corners
       moves the sampling instant.
     - serious
     - The clock stays CML up to one CML-to-CMOS stage and one inverter, the clock section is shorter
       by whole cells, and the clock receiver carries the pre tap's load.
     - ``lane`` prints ``sampling_offset_ui``, the tracked instant against the centre of the
       combiner eye. With a seven-cell clock section the tt lane sampled 0.45 UI late and made 11 read errors. With four cells it samples 0.062 UI from the eye centre at tt. Away from tt the clock buffer's delay spread (156 to 307 ps) moves the instant further than +-0.1 UI, so the row is open.
   * - R4
     - DQ spans 0.62 to 1.89 V over supply and termination, outside a 0.72 to 1.80 V preamp.
     - serious
     - A kit-poly attenuator towards 0.7 VDDQ feeds a degenerated LVT pair with separate tails.
     - Bench ``preamp_dc`` sweeps 0.62 to 1.89 V: nonlinearity 0.56, 1.41, 1.34 and 0.19 % and gain
       0.277, 0.282, 0.290 and 0.274 at tt, ss_hot, ss_cold and ff_cold, against 3 %. The model run
       with the termination at 54 and 66 ohm waits for the model.
   * - R5
     - A 5-bit code, comparator offset and a half-poly leg leave the driver and termination outside
       their windows.
     - serious
     - 6-bit codes with an always-on base segment, poly at least 65 % of the leg, and the search run
       twice with the comparator inputs exchanged. A comparator cannot tell which of the two codes
       around its flip is nearer, so each search ends on the first code past VDDQ/2 and the mean of
       the direct and exchanged codes is rounded down.
     - Bench ``zq_range`` sweeps a replica leg over every code at every corner. The replica codes at VDDQ/2 leave 13, 6, 17 and 4 LSB spare on the pull-down and 19, 12, 26 and 8 on the pull-up at tt, ss_hot, ss_cold and ff_cold, against 3. Bench ``impedance`` runs the logic's ZQ search (``koltap_zq_cal``) in Icarus, stepped against the transistor sampler's decisions at the corner, direct and with the inputs exchanged, and measures every leg at 0.72, 0.90 and 1.26 V. Rows ``driver_pulldown_*`` and ``termination_*``, at every corner and with the comparator's mismatch at tt, are in the results table. The logic bench's tests cover the swapped mean on known decision tables.
   * - R6
     - Even and odd samplers change 500 ps apart, so one bench phase leaves no hand-off margin.
     - serious
     - The odd stream is retimed onto CK by a half-cycle latch, and the deserialisers shift on CKB,
       half way between the CK-launched changes.
     - ``lane`` prints ``handoff_setup_ps`` and ``handoff_hold_ps`` at the word registers. At tt, with the bench phase set once, setup is 454 ps and hold 468 ps. Bench ``deser_handoff`` gives 321 to 520 ps of setup and 438 to 638 ps of hold over the four corners with its own clock buffer drive.
   * - R7
     - A full-swing clock in the replica and a 2 % mixer offset move the tap spacing past 525 ps.
     - serious
     - The replica is driven through a preamp copy, at the data's swing and common mode. The mixer
       is two Gilbert cells with native quads whose charge offsets cancel.
     - Bench ``delay_loop``. Pre to main and main to post: 506.8 and 501.2 ps at tt, 502.3 and 493.5 ps at ss_hot, 521.9 and 516.1 ps at ss_cold. Under mismatch (six samples at tt) they span 443 to 602 ps, so the mismatch rows are open: the detector's offset needs work.
   * - R8
     - Without the 500 MHz clock the loop runs to a rail and training goes on regardless.
     - serious
     - A Vctrl window detector gives ``dll_lock`` and a start-up boost is released by lock.
     - Bench ``delay_loop_stopped`` at ss_hot and ff_cold. ``dll_lock`` stays at 18 uV (ss_hot) and 0.2 uV (ff_cold), and Vctrl ends at 0.33 and 0.13 V. Bench ``logic``: case ``dll_lock_never`` ends in the fail state at the lock step (row ``logic_bench``).
   * - R9
     - A lock from a discharged filter costs 6 to 23 CPU minutes a run, which overruns the CI budget.
     - serious
     - One discharged lock per corner. Mismatch samples and the lane start from a fixed Vctrl near the
       typical lock point.
     - Every bench prints ``cpu_s``, and ``delay_loop`` prints ``lock_time_ns``. A discharged lock takes 424, 436 and 420 ns at tt, ss_hot and ss_cold for 179 to 196 CPU s a run including the tap-spacing run, and a mismatch sample 140 to 150 CPU s.
   * - R10
     - Offset along the CML chain reaches about 97 mV at 3 sigma referred to the pad.
     - serious
     - A signed 6-bit offset DAC in the combiner (two's complement, 1.27 mV steps, about +-40 mV at
       the output), and a calibration mode in the preamp.
     - Present as transistors in the lane. The trimmed-offset row with mismatch waits for the logic's
       offset search.
   * - C1
     - A short across the preamp output hides the preamp's own offset and leaks the idle DQ level
       (26 mV at the pad) into the trim.
     - serious
     - In calibration mode DQ is disconnected and both preamp inputs are tied to VREF through kit
       transmission gates. There is no output short.
     - Bench ``preamp_cal``: 0.009 mV of DQ leakage at the output at tt (0.173 mV at ss_hot), and in
       5 mismatch samples the calibration-mode output equals the normal-mode offset times the gain
       within 0.13 mV.
   * - C2
     - Retimed odd bits pair with the following even bit, so a gearbox that reads even then odd
       swaps adjacent bits.
     - serious
     - The hand-off order is defined: at each CKB shift the pair is (even k, odd k-1), so a word in
       line order is odd q0, even q0, odd q1, even q1 and so on to even q3.
     - The lane reads the deserialiser outputs in that order and compares every bit. The model's
       sample streams use the same order, with a test on a known pattern. Bench ``logic``: cases
       ``gearbox_receive_order`` and ``gearbox_send_order`` on known words.
   * - C3
     - The trim taken on the even sampler moves its offset onto the odd sampler.
     - serious
     - The search is to run with the even and odd samplers in turn and load the mean code, and the
       model is to apply half their offset difference plus the trim residual to each data sampler.
     - The model applies both, with the raw 3 sigma slicer offset on top in the worse direction
       (bench ``model``, rows ``read_eye_width`` and ``sampling_margin``), now at the offset codes
       that the logic's search (``koltap_offset_cal``) found on the model. The transistor figure of
       the trimmed offset with mismatch is not built yet and stands in the pending list.
   * - C4
     - The offset trimmed before adaptation changes when adaptation moves the side codes.
     - serious
     - The sequencer is to repeat the offset search at the adapted codes before it reports done, and
       the after-trim offset is to be measured at those codes.
     - The sequencer repeats the offset search at the adapted codes before done, and benches
       ``model`` and ``lane`` take the codes it leaves. The transistor figure of the trimmed offset
       is not built yet and stands in the pending list.

Review of the first lane
------------------------

The first transistor lane closed at tt with one read error. Its netlists and runs were read and
measured again in short runs, and the plan was revised for what was found (L1 to L13). That revision
was reviewed once more by hand calculation (P1 to P5). The figures of each row named below are in the
generated results table, from the whole sign-off run that it names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The equalised eye is short: a linear estimate from the measured blocks gives at best 86 mVppd
       at tt and 114 mVppd at ss_cold over 0.5 UI, because a section loses 5.7 dB at 1 GHz in place
       and the gain from DQ to the combiner is low.
     - blocking
     - Twelve cells a section with capacitive source degeneration (a zero near 1.5 GHz). The combiner
       load went from 445 to 520 ohm and the preamp degeneration from 1.8 to 1.45 kohm with 40 fF
       across it, 1.35 times the gain at tt. The codes come from a search on a linear estimate of the
       combiner eye at each corner.
     - Bench ``eye_estimate`` (row ``eye_estimate``, at least 150 mVppd at ss_hot and ss_cold),
       ``section`` (rows ``section_loss`` and ``section_peaking``), ``fir``, and ``lane``
       (``combiner_eye_height``).
   * - L2
     - The CMOS clock buffer moves the sampling instant by about 0.59 UI peak to peak over the
       corners, and its bench drive understates ss_cold.
     - blocking
     - The clock stays CML on the cells' bias and Vctrl through an eleven-cell clock section and a 5-bit
       trim (tap select and interpolator), then one converter on the cells' bias and one inverter.
       Every clock bench is driven from a real section output.
     - Bench ``clock_path`` (rows ``trim_range``, ``trim_step``, ``trim_monotonic``,
       ``converter_delay_low``, ``converter_delay_high``, ``clock_duty``), and ``lane``
       (``sampling_instant`` with the trained code, ``sampling_offset_tt_code_ui`` printed with the
       tt code).
   * - L3
     - The phase detector's mismatch moves the lock by about 104 ps at 3 sigma.
     - serious
     - A chopped mixer behind equal input buffers, with 4 um2 quads and 256 um2 mirror devices. The
       replica now locks in every sample, but the rows still fail: the constant-gm bias turns its
       replica cell's offset into a gain error that every cell of the line shares, which needs a
       gain loop around a whole section (design failures, Chopped delay loop).
     - Bench ``delay_loop`` with six mismatch samples (rows ``tap_spacing_pre_main_mismatch`` and
       ``tap_spacing_main_post_mismatch``).
   * - L4
     - At ff_cold the loop creeps from a discharged filter, with only 80 ps of slow-side range.
     - serious
     - Vctrl is preset near 0.65 VDD by a kit divider in the loop filter leaf that a logic signal
       releases. The boost is a latch released by the phase-error flag. The cell keeps at least 150 ps
       of slow-side range.
     - Bench ``delay_loop_range`` (row ``section_slow_side``), ``delay_loop`` at ff_cold.
   * - L5
     - The lane costs 38.6 CPU minutes at tt, with 1,664 MOSFETs evaluated at steps near 5 ps.
     - serious
     - Identical driver legs as one instance with m=, the read split in two decks with only the
       channel's flight time and the chain's latency as fill, node sets, and Vctrl held on the loop
       filter's own capacitor after the lane's own lock.
     - ``lane`` prints the CPU time of each of its runs, and the datasheet records them with the CI
       wall time.
   * - L6
     - The lane's sampler aperture is a constant, and the sampling offset has the wrong sign.
     - serious
     - The lane measures the aperture at its own corner, and the offset is the tracked instant less
       the eye centre.
     - Tests of the lane's read analysis with a known shifted eye.
   * - L7
     - The serialiser netlist came from a script that was not committed.
     - serious
     - A hand-written hierarchical netlist with its latches, muxes and stages as local subcircuits and
       wire loads on its clock and mux nets.
     - Bench ``serialiser`` at every corner (row ``serialiser_jitter``).
   * - L8
     - The write run holds both aggressors quiet.
     - serious
     - The write run drives both aggressors on other PRBS phases.
     - ``lane`` write eye.
   * - L9
     - The impedance bench falls back to an ideal comparator when the sampler is missing.
     - serious
     - It fails instead.
     - ``test_calibrate_fails_without_the_sampler``.
   * - L10
     - The loop bench carries 8 cells on Vctrl, the lane 28.
     - minor
     - The lock run carries the replica, two main-line sections and the clock path's cells on Vctrl,
       as idle cells of one instance with m=.
     - ``delay_loop`` lock time.
   * - L11
     - The ``fir`` bench drives Vctrl from a source searched to 500 ps.
     - minor
     - ``fir`` runs at the Vctrl of its own lock from the preset.
     - ``fir`` at both slow corners.
   * - L12
     - The documents disagree on several figures and name runs loosely.
     - minor
     - One results table, written by ``python -m koltap.results`` from the report of one whole run and
       naming its commit, which README and the datasheet cite.
     - ``tests/test_results.py`` on a small report case.
   * - L13
     - The write eye is out of reach without transmit equalisation.
     - serious
     - The row stays pending with its records until the write-side FFE.
     - ``lane`` write eye at both slow corners.
   * - P1
     - A zero that brings the section loss down also tilts its group delay, so data edges cross up to
       40 ps further apart than the locked 500 MHz spacing.
     - serious
     - The section's group delay in place is held within 5 ps of its 500 MHz value from 250 MHz to
       1 GHz.
     - Bench ``section`` (row ``section_group_delay``) at every corner, ``delay_loop`` tap spacing on
       data edges.
   * - P2
     - A switched capacitor on one node cannot span 0.6 UI and drifts 9 % over temperature.
     - serious
     - The trim is tracked delay: a select among clock-section taps and an interpolator between them.
     - The trim sweep of bench ``model`` at every corner (rows ``trim_range``, ``trim_step`` and
       ``trim_monotonic``).
   * - P3
     - A window wider than the trim range misplaces its centre, and adaptation after training moves
       the centre.
     - serious
     - Training measures the window with the threshold offset both ways and runs twice.
     - ``koltap_phase_train`` checks each code with the threshold offset both ways, and the sequencer
       trains after a first adaptation and again after the last. Benches ``model`` and ``lane`` take
       the trim code that the logic trained on the model (rows ``sampling_margin`` and
       ``sampling_instant``).
   * - P4
     - The preset lies inside the lock window, so ``dll_lock`` rises at release whatever the phase
       error.
     - serious
     - ``dll_lock`` is the window AND a phase-error flag, a comparator on the filtered mixer output.
     - Bench ``delay_loop_stopped`` at ss_hot and ff_cold (rows ``dll_lock_without_clock`` and
       ``dll_lock_phase_error``). Bench ``logic``: case ``dll_lock_drops_during_zq``, in which
       ``dll_lock`` is high at release and drops during a short ZQ, ends in the fail state at the lock
       step with lock never accepted.
   * - P5
     - The lane cannot meet 20 CPU minutes a corner with the read in one deck.
     - serious
     - Two read decks of 64 bits with the least fill, merged write legs, and a budget of 30 CPU minutes
       a corner with no run over 12.
     - ``lane`` CPU time per corner and the CI wall time, in the datasheet.

Review of the read path
-----------------------

Once the lane carried PRBS7 with no error at every corner, its read netlists, benches and scripts
were reviewed again by reading and with the project's own channel model. Nothing was simulated for
that review. The fixes below were then built and each is covered by the run that it names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The read decks start WCK_T at 0, WCK_C at VDDQ and DQ and both aggressors at their first bit,
       and carry no pad capacitance on the WCK pads. Behind the channel's conductor-loss tail the
       WCK pair stays out of balance for tens of ns, so the first compared instants sit up to
       0.18 UI off and the bench closes the combiner eye.
     - blocking
     - Every DRAM source of a read deck starts at its mean level, and the WCK pads carry 200 fF as
       in every other deck. The lane prints how far its compared instants sit from their deck's
       settled phase.
     - ``lane`` at every corner: row ``ck_settle`` (at most 0.02 UI), and the combiner eye at
       ss_hot and ss_cold. Tests of the settling measure on a clock with a known settling.
   * - S2
     - The eye search, the trim sweep and the planned model took their blocks at the Vctrl where an
       AC scan gives 500 ps, while the read runs at the loop's own lock, and the sections compress
       the long runs at the data's swing. A model of small-signal responses at the search Vctrl
       cannot agree with the transistors within 20 %.
     - blocking
     - One script runs the loop's lock and then every block at that Vctrl. The preamp, the sections
       and the combiner are FIRs fitted by least squares to a short PRBS transient at the data's
       own swing, with the preamp driven through the real pad. The code search and the trim code
       come from the model, and the old ``eye_estimate`` and ``clock_path`` benches are gone.
     - ``lane`` at every corner: rows ``model_eye_agreement`` and ``model_margin_agreement``. Tests
       of the FIR fit on a known FIR.
   * - S3
     - At ss_cold the eye centre lies before code 0 of the 5-bit trim, because the untracked
       converter is 399 ps there against 281 ps at tt.
     - serious
     - A 6-bit trim of tracked delay that reaches at least 600 ps with no wrap, started one UI later
       on the other WCK edge (T1).
     - Bench ``model`` at every corner: rows ``trim_range``, ``trim_step`` and ``trim_monotonic``.
       ``lane`` at every corner: rows ``sampling_instant`` and ``sampling_margin``.
   * - S4
     - The channel ladders hold about 14,250 of a read deck's 24,000 unknowns, and the lane costs
       65 to 72 CPU minutes a corner.
     - serious
     - The model's block runs replace ``eye_estimate`` and ``clock_path``. The lane's decks carry the
       channel as modal lines of lossless T lines with lumped loss rather than a vector fit, which
       holds DQ and WCK in 5,188 unknowns against the ladders' 14,250. The ladder stays the reference
       of bench ``channel``.
     - CPU time of every bench run and the CI wall time, in the results table and the README. Tests
       of the modal lines' through, crosstalk and WCK pulses against the FFT of S21.
   * - S5
     - The constant-gm bias shares one replica pair's offset, about 7.9 % of gain per sigma, across
       24 cascaded cells, so in mismatch a section's gain can reach 2.5 or fall to 0.37.
     - serious
     - A gain loop around the whole replica section. It waits until the rest of the specification
       stands, because the mismatch rows already carry three recorded attempts.
     - Not built yet: ``delay_loop`` mismatch samples once the loop is built.

Review of the clock path and timing
-----------------------------------

The plan revised for S1 to S5 was read again for the clock path and the hand-off to the bench's
clocks. The fixes below were built and each is covered by the run that it names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - A 5-bit trim in steps of at most UI/32 spans at most 484 ps, under one UI, and its largest
       steps were 1.28 to 1.35 times the mean.
     - blocking
     - The clock section has 28 cells and the trim takes five taps five cells apart (cells 7, 12,
       17, 22 and 27). Two bits select the segment and four bits interpolate in it, so every code
       moves one sixteenth of the current and a segment's end needs no special step. The section
       takes the receiver's output crossed, so CK follows the WCK edge one UI earlier and the
       trained codes fall inside 0 to 63 at every corner. The interpolator's tails take nbias
       through an RC, because a change of many bits kicked the shared bias.
     - Bench ``model`` at every corner: rows ``trim_range`` (at least 600 ps), ``trim_step`` and
       ``trim_monotonic``. Tests of the sweep analysis and of the code picker on a known
       non-monotonic sweep (refused) and a monotonic one.
   * - T2
     - A wrap that exchanges the even and odd streams breaks the word order and the error
       sampler's pairing.
     - serious
     - No wrap and no exchange. The passing window lies inside the trim's reach at every corner
       (T1), and the picker refuses a sweep that steps back.
     - ``model`` and ``lane`` at every corner: the trained code and ``sampling_instant``. Bench
       ``logic``: cases ``window_near_low_end`` and ``window_near_high_end``, and windows touching
       code 0 or 63, which fail.
   * - T3
     - The deserialisers handed their word to the bench's 250 MHz clock straight from a shift
       register on CKB, so a CK moved by most of the trim's reach left a few ps of setup or hold.
     - serious
     - Each deserialiser holds its word 4 ns in a word register on CK's domain, loaded once a
       word from a shared load cell that samples ck250 on CKB in the lower half of the codes and on
       CK in the upper half. Flops are defined once, with static keepers only where a latch holds
       longer than half a cycle, so the three deserialisers and the load cell have 304 devices
       where the three deserialisers had 408.
     - Bench ``model`` at every corner, in its trim sweep's first and last parts: rows
       ``deser_setup_first``, ``deser_hold_first``, ``deser_setup_last`` and ``deser_hold_last``, and
       the strobe's own margins as figures (bench ``deser_handoff`` until U3).
       ``lane``: ``lane_handoff_setup`` and ``lane_handoff_hold``. Tests of the margins on known
       waveforms.
   * - T4
     - The untracked converter moves a trained instant by about 0.16 UI between ss_hot and ss_cold,
       and CI does not see it because every corner trains for itself.
     - serious
     - Bench ``drift`` relocks the loop at -40 and 125 C at the corner's process and supply and
       measures the instant against the eye centre at a fixed trim code. The figure sets the
       sequencer's retraining interval. A tracked converter or a drift monitor is later work.
     - ``make drift`` at tt, ss_cold and ff_cold (ss_hot has ss_cold's process and supply), with no
       bound (datasheet, Sampling instant against temperature; a stretch row until U7). Tests of the drift figure
       on known delays at two temperatures. The retraining interval is a register, and bench
       ``logic``: case ``retraining_granted_drift``.
   * - T5
     - The lane cost 42 to 48.5 CPU minutes a corner and the whole run about 410 CPU minutes.
     - serious
     - The lane's channels are modal lossless T lines with lumped loss (S4), and the deserialisers
       place fewer devices (T3). Benches ``lane`` and ``model`` make their common lock, block,
       aperture and trim runs once a corner through a keyed store, and where ``model`` makes them
       alone its block runs yield the CPU to the trim sweep. The long project benches' rows come first in the configuration, and the Python
       tests run beside signoff. The budget stays 45 CPU minutes a lane corner.
     - CPU time of every bench and the whole run's CPU minutes in the results table, and the CI
       wall time in the README.

Review of the model and clock path as built, and of the logic's plan
--------------------------------------------------------------------

The model, the 6-bit trim, the word hand-off and the modal channel were read against the specification
and the plan, and the logic's sequences were worked through the model and circuits as built (U1 to U5).
U6 to U9 come from reading the benches, configuration, pending list and README against the whole run
on commit ae3be04. U3, U6 and U7, the benches' CPU budgets, shared store and drift bench, were taken up
after the logic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - The trim reaches more than one UI, so the passing window comes back one UI later. Centring
       between the first and last passing codes samples outside the eye where the window has two
       runs (for example 15 to 34 and 58 to 63 at ss_hot).
     - blocking
     - ``koltap_phase_train`` centres the longest unbroken run of passing codes, the first on a
       tie, and fails if that run touches code 0 or 63.
     - Bench ``logic``: cases ``window_two_runs_ff_cold`` (0 to 6 and 31 to 51 gives 41) and
       ``window_two_runs_ss_hot`` (15 to 34 and 58 to 63 gives 24), and windows touching either end,
       which fail. ``sampling_margin`` at every corner on the logic's trim code (bench ``model``).
   * - U2
     - One call of the model's sample streams took one set of codes for the lane and cost about 3 ms,
       so eight bits called once a word for 60,000 words would cost about 24 CPU minutes a corner.
     - serious
     - ``model.LaneStream`` takes each bit's codes, keeps the line history between calls, caches its
       kernels per trim code and its DC, chain offset and noise per code set, and works out only each
       word's new decisions. The cocotb bench wakes once a word.
     - A test shows that single-word calls continue one stream exactly as a batch call does, and a test
       against a hand-computed stream catches a factor of 2, a swapped even and odd, the offset code's
       sign and a wrong latency. Bench ``model`` prints ``stream_cpu_s_per_kword`` and
       ``logic_cpu_s`` (results table, section "Figures of bench model").
   * - U3
     - The block runs' budget of 15 CPU minutes and the 12-minute cap on one run could not hold: the
       lock took 3.4 minutes and the 64-code trim sweep, which needs its Vctrl, 12.7 to 13.4 minutes
       in one transient, and the hand-off bench made a lock of its own for 56 CPU minutes a run.
     - serious
     - The trim sweep runs in four parts side by side, each after the first replaying code 0, the
       segment change before its shared code and the code before it, so that shared codes agree
       within 2 ps. The sweep's first and last parts carry the deserialisers and their load cell and
       measure the hand-off at codes 0 and 63, and the middle parts the strobe at the top bit's change,
       so bench ``deser_handoff`` is gone. The code run takes fewer operating points, and the logic's
       training on the model ends two adaptation windows after done.
     - Rows ``deser_setup_first`` to ``deser_hold_last`` read from bench ``model``. Each bench prints
       the CPU seconds of every run and of its longest trim part; the results table states every
       budget against the run, scaled by the ratio of the benches left alone (section CPU budgets),
       and the README the CI wall time and CPU sum. Budgets still missed are in ``signoff/pending``.
   * - U4
     - A timed retraining sweeps the trim that eight bits share, so during user reads every bit reads
       wrong for most of the sweep, and the checker sees user data, not PRBS7.
     - serious
     - Retraining runs only while the controller grants it (request and grant bits in the registers),
       over 8 codes each way of the current code. A run cut by one end of that range is centred at the
       last full training's distance from its other edge, so the code follows a drift that the range
       does not contain whole.
     - Bench ``logic``: case ``retraining_granted_drift`` (the code follows a drift of 5 codes) and
       case ``user_data_without_grant`` (a request with no grant over 4,096 words of user data, and no
       code moves).
   * - U5
     - The model's seeded raw offsets led the logic to offset codes that the transistor lane, whose
       samplers carry no random mismatch, would apply as an error of several mV.
     - serious
     - Bench ``lane`` gives the model the offsets of the transistor bit it simulates, no random
       mismatch and the chain's own offset from the fits' intercepts, and takes that bit's offset code.
       Bench ``model`` keeps the seeded offsets for its eye rows.
     - ``lane`` at every corner on the logic's codes: ``read_errors``, ``combiner_eye_height`` and the
       ``offset_code`` it used (results table, section "Figures of bench lane").
   * - U6
     - Benches ``lane`` and ``model`` shared their lock, block, aperture and trim runs through a keyed
       store in ``build/block_runs``, so a row could pass on runs that its own bench never made.
     - serious
     - The store is removed. Each bench makes its own lock, block, aperture and trim runs at its corner,
       and nothing is kept between runs.
     - Each bench's log notes that it made its runs and prints their CPU seconds (results table,
       sections "Figures of bench lane" and "Figures of bench model").
   * - U7
     - Bench ``drift`` held only a row with no bound and cost 41 CPU minutes of every whole run.
     - minor
     - The bench and its stretch row leave the whole run. ``make drift`` runs it at tt, ss_cold and
       ff_cold from ``tests/drift/koltap_drift.toml`` and writes its figures, failed runs too, with the
       commit that made them into the datasheet.
     - ``make drift`` (datasheet, Sampling instant against temperature). Tests of the record on known
       logs, in either column order, and on a missing, failed or garbled log.
   * - U8
     - The README pointed to the results table and gave no figure.
     - minor
     - The README opens with what the IP is, its block diagram and a table of the specification's
       rows by corner, which ``python -m koltap.results`` writes from the whole run it names.
     - Tests of the README table and of its markers in the results script's tests.
   * - U9
     - The write eye's pending reason gave figures of an older run, and the drop at ss_hot from 60.5 to
       41.7 mV after the lane took the modal lines was not explained.
     - minor
     - Pending reasons carry the figures of the last whole run. The drop is traced in the design
       failures (Write path): the serialiser's last latch starts at either level, ngspice settled it
       low with the ladder and high with the modal lines, and the start state accounts for 12 to 18 mV
       of the drop and the channel model for 0.7 to 6.5 mV.
     - The lane's write deck at ss_hot with the ladder and with the modal lines, each with the latch's
       start found by ngspice and forced to the other level (design failures, Write path).
   * - U10
     - Benches locked the replica under a combiner copy that no netlist placed. As placed, spacings
       read 595 to 637 ps (commit f9c6908).
     - serious
     - ``dll_replica`` carries copies of both tap inputs.
     - Bench ``delay_loop`` at every corner, and a test of the benches' replica lines.
   * - U11
     - Spacing was measured on a clean drive. Through the channel the line runs 40 to 77 ps short.
     - serious
     - Bench ``delay_loop`` reads its PRBS through the DQ channel.
     - Bench ``delay_loop`` at every corner.
   * - U12
     - At ss_cold trim code 0 passed the training's check on transistors.
     - serious
     - The first trim tap is one cell earlier, and the lane replays its samplers at the trim's ends.
     - Rows ``read_window_low_end`` and ``read_window_high_end``.
   * - U13
     - The block runs held WCK, so the combiner was fitted with still samplers and led a read by 11 ps.
     - serious
     - WCK runs through the PRBS transient at trim code 32.
     - Row ``model_eye_agreement`` at tt.
