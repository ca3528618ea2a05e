Design failures
===============

Each note gives what failed, the cause and the fix. A row of the specification that is still missed
carries its attempt count, and three recorded attempts are what let a row stand as out of reach.

Sizing tables
-------------

- The kit's ``cgg`` leaves out the overlap capacitance, about 40 % of the total at L = 0.15 um, so the
  first intrinsic delays read low. The sweep now sums ``cgg``, ``cgso``, ``cgdo`` and ``cgbo``, which
  agrees within 1 % with an AC run at two biases.
- Taking the first gm/ID crossing of pfet_01v8 (L = 0.15 um, gm/ID 15) landed in weak inversion, with
  VGS of 0.32 V and an ft of 7 MHz. The sweep now takes the crossing nearest strong inversion, with a
  floor of 0.01 uA/um.
- The kit reports the pfet threshold and saturation voltage as positive, and flipping their sign made
  them wrong. They are now taken as reported.
- The varactor capacitance read zero at the ends of the ramp, where the slope breaks. The ramp now runs
  0.1 V past both ends.

VREF
----

- The first divider of 60.5 kohm gave 0.53 % at 3 sigma in normal mode with the preamp as its load,
  because the preamp's input attenuators draw a mismatch-dependent current from VREF. At 45 kohm it is
  0.45 %, with 0.095 mW at ff_cold against the 0.1 mW budget. In calibration mode the spread is still
  0.52 %, and a lower divider would break the power budget.

Channel
-------

- The first ladder, with 20 ps sections and loss branches in every section, read 0.15 dB low at
  1 GHz and 46 degrees off in phase at 3 GHz. The mutual capacitors carried no dielectric loss (about
  6 % of the victim's capacitance) and the sections added their own phase error. The mutual capacitors
  now have dielectric branches and the sections are 10 ps.
- Loss lumps every 80 ps added 3.5 dB at 5 GHz through a stop band near 6.25 GHz. They are now 60 ps
  apart.
- ``.meas ac ... find vdb(node)`` found no data until the node was saved with ``.save``, and neither
  ``pi`` nor ``?:`` works in ``.meas param``. The phase is unwrapped with ``floor()`` and numeric
  constants.
- The ladder's cost stays above the few tens of CPU seconds we aimed at for a 127-bit run of the three
  lines alone: 277 s with SPARSE and every node saved, 120 s with KLU and ``.save``, 92 s with loss
  shared over four sections and fitted break frequencies, and 67 to 82 s with loss shared over six.
  Further cuts cost accuracy (20 ps sections give about 3 % cursor error), so the lane budget carries it.
- To cut the lane's CPU time we tried longer sections. At 20 ps (loss lumps every three sections) the
  first pre-cursor of the pulse response read 5.1 % of the peak against 2.5 % from scikit-rf, and at
  15 ps it read 4.7 %, both outside the 2 % allowed. The ladder now uses 12 ps sections (4.3 %).
- A vector fit of the channel with the board line's delay taken out and a 40 ohm T line behind it
  needs each end as a network whose inner ports carry the line's waves at 40 ohm. That split is exact
  in the chain matrices (S to 2.5e-9), but the end network is active at low frequency, with a largest
  singular value of 1.08 at 10 MHz, 1.43 at 1 MHz and 1.94 at 100 kHz, because the line's own
  impedance leaves 40 ohm there. Making it passive would change the low-frequency response, which
  sets the DC resistance and so the POD levels.
  The lane's channel therefore keeps the line's R, L and C as elements, with lossless T lines between
  the loss lumps in the line's modes.
- The lane's channel places lossless T lines between the loss lumps, in the line's modes. With lumps
  every 300 ps and the dielectric branches alone at the lump node, the pulse held within 0.5 % of the
  FFT of S21 but the loss rose by 1.0 dB at 1.7 GHz and 3.3 dB near 5 GHz, through stop bands at
  multiples of 1.67 GHz. The fastest branch is a capacitance in that band, so the lump now carries
  the matching share of the line's inductance, half on each side of the branches.
- With those lumps still 300 ps apart, the tt lane read 0 errors and a combiner eye 1.9 % under the
  ladder's, but its write eye fell from 66.2 to 53.6 mV. A linear write of the same PRBS7 from 40 ohm
  sources into 60 ohm at the far end gave a 0.5 UI eye of 95.3 mV through the ladder, 83.2 mV through
  the modal lines (both ngspice) and 87.1 mV from the line model by FFT, so the ladder reads high and
  the modal lines low. With the lumps 150 ps apart, as the lane now has them, the same write gives
  85.8 mV, and the tt lane gives a write eye of 54.1 mV and a combiner eye 1.6 % under the ladder's.

Write path
----------

- The first serialiser showed 19 to 22 ps pp of jitter against the 10 ps budget. In the clocked-inverter
  mux the stack node floats while a branch is deselected and remembers the bit from two UIs earlier,
  which moved edges by 9.5 ps. Transmission gates driven by static inverters, with their own buffered
  1 GHz pair, bring it to 3.5 to 4 ps.
- The pull-down leg spread 19.8 % from 0.72 to 1.26 V at ff_cold, because short nfet segments
  velocity-saturate with 0.5 V across them. The segments are now lvt at L = 0.3 um and the poly is
  180 ohm, which leaves 5.35 %.
- A 185 ohm pull-down poly ran out of range at ss_hot (code 63 gave 241 ohm). The poly is now 180 ohm
  with a 1.25 um LSB.
- The kit's ESD diodes stop a transient (timestep too small) as soon as the pad rings past a rail, so
  the 200 fF pad is MIM alone. The ESD structure is not modelled.
- A weak pull-down predriver gave 30 ps of duty-cycle distortion at the pad. It was resized to 1 ps at tt.
- Sweeping 128 leg copies in one deck cost 160 CPU s and 6.5 GB, and under mismatch the copies broke
  monotonicity. One replica stepped through its codes takes 6 s.
- Comparator kickback through the 25 kohm Thevenin resistance of the first VDDQ/2 divider moved it by
  about one code in both input orders. The divider is now 2 x 12 kohm with larger MIM, and the
  comparator clock is 40 ns.
- With a 1 ns maximum time step the comparator resolved from numerical noise. The ZQ benches use 20 ps.
- Write eye height at the DRAM pad, missed after three recorded attempts (the specification holds
  100 mV at the slow corner):

  1. First serialiser and predriver: 41.6 mV at tt, 22 ps pp of serialiser jitter.
  2. New mux and a faster, balanced predriver: 63.6 mV at tt, 59.0 mV at ss_cold, 61.5 mV at ss_hot,
     with 0 errors in 127 bits at each corner.
  3. Analysis with an ideal 48 ohm Thevenin driver in place of the legs: 55.0, 53.9 and 52.1 mV at
     20, 80 and 120 ps edges. The channel's ISI sets the limit, so edge rate is not the lever.

  The peak opening at the DRAM pad is about 215 mV, but ISI narrows the eye to about 0.36 UI at 100 mV.
  The row stays unmet until the write-side FFE, which the specification lists as later work.
- The hand-written hierarchical serialiser, with wire loads on its clock and mux nets, first gave
  27.4 ps pp of jitter at ss_cold. The slower ck500b and even net brought the even bit to the final
  latch's output just as its transmission gate opened. Wider second-stage muxes and final latches and
  a stronger ck500b fixed it.
- It then gave 14.8 ps at ff_cold, all of it duty error at q (rising edges 14.7 ps behind falling
  ones), because the pmos to nmos strength of the 190 ps output chain drifts with temperature and
  ss_hot had the opposite sign. A doubled chain gave 1.1 ps at ff_cold but 10.6 ps at ss_hot. A 28 um
  last-stage pmos (1.75 times the nmos) balances the two corners: 0.79, 3.78, 5.92 and 4.62 ps pp at
  tt, ss_hot, ss_cold and ff_cold, with no bit error in 80 bits.
- With mismatch, one impedance sample at tt ended its search without a code. The comparator flipped
  normally, but the flip fell on the one code that two neighbouring search windows share, and the two
  windows judged it differently, so the search moved between them and gave up. The search now keeps
  the decisions of every window. In that run's third sample the two searches with the inputs exchanged
  ended 18 codes apart (31 and 13) and the driver read 36.43 ohm against the 36 ohm limit, because the
  replica's level per code is far from linear and the mean of the two codes is biased. Whether each
  deck's own mismatch draw adds to it was not checked.
- The write eye at ss_hot fell from 60.5 mV in the whole run on commit 7362c9f to 41.7 mV in the run
  on ae3be04, when the lane took the modal lines. We ran the lane's write deck alone at ss_hot with the
  same codes (pull-down 13, pull-up 19) and aggressors, and it gives exactly those two figures through
  the ladder and through the modal lines. Most of the drop is not the channel. The serialiser's last
  latch is closed at time 0, so its operating point can sit at either level, and ngspice settled it
  low with the ladder and high with the modal lines. With the latch forced to the other level by an
  initial condition, the ladder gives 42.4 mV and the modal lines 54.0 mV, so the channel model
  accounts for 0.7 to 6.5 mV and the start state for 12 to 18 mV. Started high, the pad and line sit at
  VDDQ with no current, and the first compared bits reach the DRAM pad within one round trip of the
  line after the start does, where bits 7 and 19 set the eye. Without the first ten compared bits both
  channels give 63 mV. A start-up check of the serialiser alone found its latch high with either
  channel at tt, ss_cold and ff_cold, so only ss_hot on 7362c9f had the low start (we did not rerun the
  lane there). The write deck therefore needs a set start level for that latch and lead bits that
  cover the line's round trip before its eye can be compared across channels or runs. Both change the
  reported figure, and the row waits for the write-side FFE in any case.

Preamp and clock receiver
-------------------------

- A standard-threshold transmission gate at the pad barely conducted near 1 V at ss_cold and bent the
  transfer curve to 10.7 % nonlinearity. LVT gates and a 20 kohm divider brought it to 0.8 %.
- The full-size LVT gate put 107 fF on the pad. Halving it (nfet 4 um, pfet 8 um) gives 70 fF, at a
  cost of 1.4 % worst nonlinearity.
- The first sizing had 35 mV sigma of offset at DQ. Turning mismatch off one device group at a time
  showed the load resistors (30 mV, head-resistance mismatch of 2 um strips), the divider ratio
  (13 mV), the tails (13.5 mV) and the pair (6 mV). Strips of 5.73 um, long 0.69 um high-poly dividers
  and tails with three times the area bring it to 9.9 mV.
- Forty-eight unfingered tail units put enough drain capacitance on the source nodes to make a zero near
  2 GHz with the degeneration, and 80 ps edges overshot by 16 %. Fingered tails and a re-tuned
  compensation capacitor fixed it: 302 mVppd on a 1010 pattern against about 296 mVppd from the DC gain.
- nfet_01v8_lvt of 4 um in two fingers at L = 0.15 um gives a negative Pclm at ff_cold when ngspice bins
  by total width. With ``ngbehavior=hsa``, as the sign-off runs use, it bins per finger and passes.

Delay line and loop
-------------------

- A beta-multiplier bias left gm R per cell 4 to 15 % apart over corners with short-channel devices. A
  replica cell servoed to unity gain on the load resistor's own type gives 2.6 %.
- With fixed tails, a systematic offset in the servo amplifier's output stage left the gain 4 to 5 % low.
  The tails are now derived from nbias.
- The solver found the servo latched at a rail. Its output current is capped near 120 uA.
- At ss_cold the servo started at zero current. A weak start-up pull-up fixed it.
- Source followers ahead of the mixer left its tail at 10 mV at ss_cold. Native quads with no level
  shift fixed it.
- Charge drawn by the quad source nodes gave about 20 degrees of mixer offset. Two cells with swapped
  inputs cancel it, and the lower pairs are sized 2:1 because the residual depends on the ratio of the
  input amplitudes.
- The first loop had a time constant near 330 ns and did not lock within 900 ns. A 1 pF integrator and a
  60 uA amplifier bring the lock to about 350 ns at tt.
- With the clock stopped at ss_hot, Vctrl stalled at 0.375 V inside the lock window. The lower threshold
  is now 0.35 VDDQ and the sink mirror is wider.
- hvt varactors gave 367 ps at the fast end at ss_hot and 638 ps at the slow end at ff_cold, so lvt
  varactors at W = 22 um followed.
- Section 2 ran 17 ps faster than section 1 at tt and 25 ps at ss_hot (main to post 458.8 ps at
  ss_hot), because the post tap loads it with about 16 fF against 46 to 70 fF on the main tap. A 22 fF
  MIM pad on the post output fixes it.
- The kit's varactor model overflows a cosh during gmin stepping, and in the lane's read deck it did so
  in transient too: the run died at 43 ns with "Timestep too small" after 25 CPU minutes at 6.8 Newton
  iterations a timepoint. The varactors are now accumulation-mode pfet_01v8 devices (gate on the
  output, drain, source and well on Vctrl), W = 18 um, L = 0.5 um. The section then spans 678 to 324 ps
  at tt, 776 to 418 ps at ss_hot, 745 to 377 ps at ss_cold and 580 to 285 ps at ff_cold over the whole
  Vctrl range (bench ``delay_loop_range``), and every corner finds its operating point.

Delay cell with a zero
----------------------

These notes are from the section rebuilt for the loss and group-delay rows (bench ``section`` in place at
the section's 500 ps Vctrl, and ``delay_loop_range``).

- The first degenerated cell, twelve to a section with 63 fF across the split tail, lost 4.1 dB at 1 GHz
  with about -60 ps of group-delay departure at tt. The zero was too weak, and 85 fF fixed it at tt
  (2.32 dB, -2.76 ps).
- The zero follows the poly and MIM corners, and twelve cells multiply its effect. At ss the cells peak
  and the group delay departs by +60.7 ps (ss_hot) and -47.0 ps (ss_cold), and at ff_cold the section
  loses 4.37 dB with -49.1 ps. See the attempt count under the section rows below.
- The slow side at ff_cold was 76 ps with the common mode at VDD - 0.27 V and 8 um varactors. A larger
  common-mode resistor (0.83 to 1.3 kohm) and 9.2 um varactors bring it to 166 ps.
- With 2 kohm loads the heavy main-tap load slowed section 1 by about 80 ps against section 2. An 84 fF
  pad on the post output brings the difference to -1.6 ps at tt, and +12.7, +7.1 and -16.2 ps at
  ss_hot, ss_cold and ff_cold.
- The lock search at ss_hot stopped, because near VDD the pfet varactor starts to invert when hot and
  the delay turns up by 0.5 ps. The search now needs exactly one falling crossing of 500 ps.
- The section gain read 1.10 to 1.19, because the bias servo sets the gain from a chord at half
  steering. Replica loads 0.8 % longer give 0.95 to 1.10.
- The section bench took 157 CPU s at tt with an operating point before every AC point and 0.05 V
  steps. A coarse and then fine Vctrl search without it takes 29 s at tt and about 165 s at the cold
  corners.
- The lock Vctrl sits at 0.80 VDD at ss_cold against the 0.55 to 0.75 we hold near the 0.65 VDD preset,
  because the varactor's C-V curve moves with temperature (the preset gives 422 ps at ss_hot and
  731 ps at ss_cold).
- Section loss and group delay over the corners (rows ``section_loss``, ``section_group_delay`` and
  ``section_lock_vctrl``), missed after these recorded attempts, each a run of bench ``section``:

  1. 63 fF across the split tail: 4.1 dB and -60 ps at tt.
  2. 85 fF, the design kept: 2.32 dB and -2.76 ps at tt, but -0.38, 0.24 and 4.37 dB with +60.7,
     -47.0 and -49.1 ps at ss_hot, ss_cold and ff_cold, and the lock at 0.80 VDD at ss_cold.
  3. Weaker degeneration (0.8 kohm with grounded pfet capacitors of 6 to 9 fingers, and a larger
     common-mode resistor): no capacitor met both rows even at tt (2.63 dB and -17.7 ps at the best
     balance), every operating point needed gmin stepping and the bench cost six times as much.
  4. The kept design with grounded pfet capacitors in place of the floating MIM: 2.49 dB and +12.7 ps
     at tt, but the common mode rang with nbias near 350 MHz at ss_hot (+123.9 ps). The zero capacitor
     must stay floating between the sources.
  5. Part or all of the zero capacitor as a varactor that follows Vctrl (five sizes): a slower load
     then also strengthens the zero, so the tuning gain falls. The closest, 4 varactor fingers with
     44 fF of MIM, gave 2.02, 0.88, 0.61 and 2.12 dB with +7.6, +36.7, -38.1 and -11.2 ps at tt,
     ss_hot, ss_cold and ff_cold, and the lock at 0.54 VDD at ff_cold, so it was not kept.

  The kit's res_high_po times MIM product moves by x1.35, x1.26 and x0.73 at ss_hot, ss_cold and
  ff_cold, while twelve cascaded zeros need it within about 3 % (one 14 % step of the capacitor moves
  the departure at tt by 20 to 50 ps). A fixed zero cannot hold the row over the corners. It needs a
  zero that tracks the load pole, or more cells with no zero, which costs about a third more devices
  in every section and the clock path. The lock window of 0.20 VDD is narrower than the lock's spread
  over the corners (0.24 VDD), whatever the zero.

Read gain and the eye estimate
------------------------------

The gain from DQ to the combiner output was raised 1.35 times at tt (preamp 0.274 to 0.317, main tap
1.855 to 2.164 in place), and bench ``eye_estimate`` searches the codes on a linear estimate of the
combiner eye. The notes below run in the order the preamp was tried.

- A 610 ohm combiner load alone gave 1.32 times the gain, but the output common mode fell to VDD - 0.59 V
  at ss_cold and the sampler no longer resolved 2 mV. The load is 520 ohm, with at most 0.50 V of drop
  at ss_cold, and the rest comes from the preamp.
- Lowering the preamp's degeneration resistor raised its DC gain but hardly its gain at 1 GHz (its
  bandwidth fell from 2.41 to 2.10 GHz at ss_hot), so the eye gained 5 % for 11 % of gain. 40 fF of
  MIM across the resistor lifts the 1 GHz gain with it.
- With 1.3 kohm of degeneration the first delay cell compressed by 6.6 % at ss_cold. The preamp stays
  at 1.45 kohm with 40 fF, where the first cell compresses by 5.7 % at ss_cold against 3.9 % with the
  old preamp. Three preamp attempts are recorded here.
- ngspice's KLU aborted the eye bench's AC runs with "doAnalyses: out of memory", so those runs use
  the default solver.
- The eye bench first scanned the whole Vctrl range (250 to 380 CPU s a corner). Stepping from the
  0.65 VDD preset to the 500 ps crossing takes 155 to 198 s, most of it in the operating points of
  about 8,000 equations. That is still above the minute we aimed at.

- The tt lane on commit 57af923 gave 96.6 mVppd at the tracked instants where the estimate gave
  156.3 at the same codes (pre 6, main 63, post 48). We took that run's waveforms apart stage by stage.
  The preamp output followed the pad through the preamp's own AC response within 1.6 to 1.9 mV rms.
  The main tap did not follow the pre tap through section 1's AC response: 0.236 V pp against
  0.315 V predicted, 19 mV rms apart, because the twelve cells compress the long runs of the raised
  swing. The pad also differs from the linear channel with both aggressors by 17 mV rms, most of it at
  the low level, where the termination legs bend, while each aggressor adds only about 5 mV rms. A
  linear sum of the three tap waveforms at the combiner's gains gave 118 mV best centred against
  107 mV at the combiner output, and the best codes on those waveforms gave 123 mV, so neither the
  combiner nor the code search is where the eye goes.
- To compare preamps without a whole lane, we replayed the first read deck's pad voltage into the
  receive bit with the clock held (diagnostic runs, not a bench). With the preamp of that lane the
  replay gave the lane's tap swings (0.311, 0.234 and 0.198 V pp) and 123.2 mV best centred, against
  118.7 mV from the lane's own first deck. A peaking preamp (2.0 kohm with 85 fF, DC gain 0.259,
  0.389 at 1 GHz) gave 130.6 mV, and 2.4 kohm with 100 fF (DC gain 0.226) 131.2 mV, so a smaller
  swing gains nothing more. Its gain at 1 GHz is 1.46, 1.62, 1.61 and 1.30 times that of the first
  lane's preamp (1.8 kohm, no capacitor) at tt, ss_hot, ss_cold and ff_cold, the first cell's
  nonlinearity at ss_cold fell from 5.7 to 3.4 %, and the estimate gave 162.3, 201.7 and 263.5 mVppd
  at tt, ss_hot and ss_cold with it. The ss_hot lane with it (commit 69138f0) made no error, but its
  eye was 61.7 mVppd at the tracked instants and 101.6 mVppd best centred, with pre 11, main 63 and
  post 0. The preamp peaks 4.7 dB at ss_hot, and the eye came out taller (281 mV at its peak) but
  narrower, so the instant 0.055 UI from the centre cost 40 mV. The preamp went back to 1.45 kohm
  with 40 fF.
- Combiner eye height at the slow corners (row ``combiner_eye_height``, 120 mVppd), attempts so far:

  1. Codes searched on the linear estimate, on commit c8c2cdc: 103.0 mVppd at ss_hot and 7.8 at
     ss_cold, with the tracked instant 0.136 UI from the eye centre at ss_cold.
  2. The peaking preamp above, on commit 69138f0: 61.7 mVppd at ss_hot. Not kept.
  3. A more linear delay cell (five tail units a side, 1.6 kohm), on commit 63dcbc4: 94.7 mVppd at
     ss_hot. Not kept.

- A cell takes its input linearly only up to about its tail current times Rs (72.5 uA and 1.2 kohm).
  In a DC sweep of section 1 with its bias servo at tt, a 200 mV step came out at 130 mV against
  194 mV from the small-signal gain. For the third attempt each cell got five bias units a side, a
  3.75 um pair and 1.6 kohm with 64 fF (the same zero), with 0.83 kohm of common-mode resistor and the
  servo's replica copied. Section 1 then gave 150 mV against 198 mV at 3.77 mW a section at tt, and
  the tt lane's first read deck replayed with Vctrl held gave 167.0 mV best centred against 123.2 mV.
- The deeper degeneration leads the phase more, so the section locked at 0.628 VDD at tt and 0.495 at
  ss_hot. Varactors of 11.2 um brought ss_hot to 0.553 but ff_cold to 0.756, so no width meets both.
  The group delay tilt at ss_hot went from 56 to 74 ps and the loss at ff_cold from 4.56 to 5.00 dB.
- The ss_hot lane on commit 63dcbc4 made no error and sampled 0.004 UI from the eye centre (pre 11,
  main 63, post 22, trim 4), but its eye was 94.7 mVppd against 103.2. The taps were larger (0.323,
  0.269 and 0.235 V pp) and the eye peaked at 279 mV, but it closed almost linearly to 95 mV at
  0.25 UI. The two read decks alone gave 139.8 and 135.1 mV best centred, with centres 0.068 UI apart,
  as 118.7 and 123.2 mV alone gave 107.0 mV together at tt on commit 57af923. A diagnostic lane with a
  50 fF zero, which cut the tilt to 24 ps, gave 74.3 mVppd, so the tilt alone does not explain the
  narrow eye. Why the two decks' centres part is taken up in the next note. The cell went back to four units,
  1.2 kohm and 9.2 um varactors (commit b4583b8). With three recorded attempts the row stands as
  missed.
- The read decks' CK and CKB instants are not settled at the first compared bits. In the ss_hot lane
  of the whole run on commit 7362c9f (waveforms of that run, read with a diagnostic script), the even
  instants sit 0.184 UI early and the odd ones 0.167 UI late at the first compared bit, against their
  phase at the end of the deck, and come within 0.025 UI only about 9 ns later. Both decks show the
  same settling, so it is the bench's start and not the data. The decks start the WCK pair at 0 and
  VDDQ, the condition that the trim sweep's note above mends by starting both at mid level, and the
  channel's slow tail then holds the pair out of balance. The combiner eye is taken about every
  compared instant, so these early instants close it, and this is one cause of the gap to the
  estimate and of the two decks' eye centres parting. Starting the read decks' sources at mid level
  is the next change to the lane, and it must go through a whole run. A trial of it outside main
  (lane runs at ss_hot and ss_cold on branch ``wckstart``) gave 138.4 and 84.1 mVppd with no bit
  error, against 93.2 and 42.6, and moved the ss_cold instant to 0.111 UI from the eye centre, so
  the trim target that the eye estimate sets must be looked at with it.
- Every DRAM source of a read deck now starts at its mean level and the WCK pads carry 200 fF. Lane
  runs with the old code search and trim (branch ``settle``, before the model) gave
  ``ck_settle_ui`` of 0.008 at ss_cold and 0.007 at ss_hot, and 73.5 and 129.7 mVppd with no bit
  error, but the ss_cold instant sat 0.121 UI from the eye centre, because the AC estimate put the
  eye centre late there. A read deck with the WCK toggling 8 ns ahead of the data settled to
  0.003 UI and moved the eye by only 1.2 mV, so the decks keep one start.
- The AC estimate at the Vctrl of a 500 ps scan disagreed with the transistors (228 mVppd against 84
  at ss_cold in the trial above). The preamp, each section and the combiner are now FIRs fitted to a
  62-bit PRBS at the data's own swing, at the lane's own lock, and the code search and trim code come
  from that model. The fitted chain follows the transistors from the pad to the combiner output
  within 4.4 % rms at tt and 9.7 % at ss_cold, where the preamp and the first section are the least
  linear. On commit 7bd034b the ss_cold lane (run outside CI) made no error, with pre 21, main 63,
  post 51 and trim 0, and gave 96.6 mVppd against the model's 94.8 and a noise-free sampling margin
  of 0.336 UI against the model's 0.351. The combiner eye row is still missed at ss_cold, and its
  three recorded attempts stand.
- Model against transistors on the combiner eye (row ``model_eye_agreement``, 20 %), in the whole
  run on commit 442e644: 5.9, 15.2, 1.9 and 26.2 % at tt, ss_hot, ss_cold and ff_cold, the model
  giving 89.1 mVppd against 70.7 at ff_cold (pre 5, main 63, post 63). To find which fitted pulse
  departs, that run's read waveforms were replayed through the fitted FIRs with a diagnostic script
  (not a bench). The preamp, section 1 and section 2 follow their recorded inputs within 1.5, 3.5 and
  1.7 mV rms at ff_cold. The combiner's FIRs driven by the recorded taps give an eye of 84.6 mVppd
  against 70.6, and 138.6, 141.9 and 81.8 against 135.5, 155.2 and 96.6 at tt, ss_hot and ss_cold.
  The combiner is fitted at codes 16, 63 and 40 and scaled to other codes by its small-signal gain
  per code, and the error grows as the searched codes move from the fitted ones, so a tap's response
  changes shape with its code and not only its gain. The chain from the recorded pad adds the rest
  (95.1 mVppd at ff_cold). The model's pad also sits 63 to 69 mV under the lane's at tt, ss_cold and
  ff_cold. Its low level comes from the levels run, which drives the pad without the channel, and
  the channel's series resistance is the likely cause. That moves the model's eye against the
  threshold, not its height. Attempt 1 is this analysis. The next
  step is to fit the combiner at the searched codes in a second short transient, and to take the pad
  levels through the channel.

Chopped delay loop
------------------

The phase detector is now a chopped pair of Gilbert cells behind equal input buffers, with 4 um2 quads
and 256 um2 mirror devices, a loop filter leaf with the Vctrl preset divider, a boost latch and a
phase-error flag.

- The buffer output and the amplifier's mirror node shared a net name, so the preset read 0.37 V. They
  were renamed.
- The flag comparator's output could not fall below its tail (about 0.9 V) and never tripped, even at
  52 mV of error. A pfet output stage fixed it.
- 4:1 output mirrors woke the amplifier in about 60 ns and swung Vctrl between 0.97 and 1.8 V. They are
  1:1 again.
- A boost that followed the flag stepped the current at every crossing of the threshold and kept the
  loop ringing. A latch that the preset sets and the first small error clears replaced it.
- Released at 5 ns, with the mixer filter still at its power-up state of -280 mV, the loop drove Vctrl
  0.45 V the wrong way. The release is at 25 ns, and the amplifier runs during the preset behind an
  output gate.
- At ss_cold, W/L 16 pfet mirrors at 180 uA stalled the loop at 1.36 V with +70 mV of error. W/L 64
  mirrors and a 60 uA tail fixed it.
- Chopper switches ahead of the buffers loaded the replica output beyond a cell input. They now sit
  behind the buffers.
- Main to post tap spacing on the first twelve-cell section, first recorded attempt: 456.3, 469.0,
  418.6 and 457.5 ps at tt, ss_hot, ss_cold and ff_cold (limit 475 to 525), with pre to main 501.5,
  522.1, 493.2 and 492.8 ps. Section 2 ran 35 to 75 ps faster than section 1 until the post pad was
  sized for the new cell.
- At ss_cold the loop is underdamped on that section. Vctrl wobbles by about 5 mV each way, the
  ripple reaches 13.4 mV pp against 10, and the phase-error flag drops ``dll_lock`` during the run.
- One mismatch sample costs about 8 CPU minutes against 3, most of it in the lock from the preset and
  the main-line PRBS run.
- At ss_cold Vctrl rang near 16 MHz after the boost ended, because with a 1 pF integrator the loop's
  crossover sat close to the poles of the mixer load and the amplifier's mirrors. The filter capacitor
  is 5 pF, and the ss_cold ripple fell from 12.7 to 3.9 mV pp with lock 88.5 ns after release.
- Even then ``dll_lock`` fell for 2.5 ns at ss_cold, because the mixer output sits about 12 mV off in
  lock with about 15 mV of chop ripple, and its peaks crossed the flag threshold of about 19 mV at
  -40 C. ``dll_lock`` now reads the flag through a 10 ns filter, while the boost latch keeps the
  unfiltered flag.
- Mismatch samples run a shorter schedule (200 ns lock, 47 PRBS bits). A 150 ns lock read the spacing
  5 ps long because Vctrl had not reached its lock; 200 ns reads about 2 ps long at tt. A sample still
  costs 265 to 335 CPU s against 180.
- Tap spacing under mismatch, second recorded attempt (chopped detector): in the six samples at tt the
  replica locked every time, but in samples 1, 5 and 6 the main line's data swing collapsed (main and
  post taps within a few tens of mV), so those runs give no spacing, and sample 2 reads 550.0 ps main
  to post. The offsets of 24 DC-coupled unity-gain cells with 3 x 0.15 um lvt input pairs add up along
  the line. This belongs to the cell (a larger pair, or DC restoration), not to the loop.
- Main to post spacing at ss_hot, second recorded attempt (84 fF post pad): 530.2 ps, with pre to main
  522.4 ps. The other corners are 500.6 to 511.3 ps (tt), 496.4 and 482.1 ps (ss_cold) and 498.0 and
  517.7 ps (ff_cold).
- Tap spacing under mismatch, third recorded attempt (an offset loop at each main-line section's output,
  commit 122b36c: a 1.3 Mohm and 10 pF low-pass, a gain of about 10 and a correction pair of two bias
  units): samples 1 and 5 of six at tt still collapsed, samples 2 (510.6 and 577.2 ps) and 6 (564.3
  and 576.0 ps) missed, and samples 3 and 4 met (504.0 and 512.9 ps, 492.4 and 507.0 ps). The cell
  offsets were not the main cause, as the second attempt had assumed. The constant-gm bias sets the
  cell current for unity gain on one replica cell against 145 mV, and that cell's own input offset
  (about 11.5 mV sigma) becomes a gain error of about 8 % per sigma that all 24 cells share. Over ten
  seeds of operating points nbias spread from 0.724 to 0.991 V against 0.814 V, and the section gain
  at 1 MHz from 0.005 to 11.6. With nbias held at 0.814 V by an ideal source, an experiment only,
  sample 1 read 506.1 and 508.2 ps, and with the offset loop too, sample 6's rise and fall split
  fell from -186.8 to 2.3 ps but it still read 530.1 and 538.9 ps, because under mismatch the
  replica's twelve cells do not match the main sections. The offset loop raised the section's loss
  at tt from 2.519 to 2.611 dB and the section bench's CPU from 38 to 238 s, so it was withdrawn. The
  gain needs a loop around a whole section (an amplitude loop on the replica section, or a gain trim
  trained by the logic), and the offset loop can come back with it.
- At the crossed corner ff_hot_low ``dll_lock`` stayed at 1.71 V with the 250 MHz phase error (commit
  57af923). The replica sits 64 degrees from quadrature there, but the buffers give only 82 to 151 mV
  a side into the mixer and the loads are low poly, so the filtered mixer output was about 22 mV,
  under the flag comparator's n UT ln 2 threshold of about 33 mV at 125 C. The same comparator's lvt
  pair had 30 to 80 mV of drain room at ss_cold, so its trip moved from -11 to +23 mV with the input
  common mode, about 15 mV at the lock point rather than the 19 mV we had assumed. In lock the
  mixer output averages up to 16.8 mV over a chop half at ss_cold, while ff_hot_low gives 22 mV with
  the phase error, so a threshold that rises with temperature cannot serve both. The comparator now
  has a 1:1 standard-threshold pair with 3.1 kohm of the mixer loads' poly under one side, so the
  trip is a poly drop (15.4 to 22.0 mV over the locked corners, within 1 mV over the common mode at
  most corners), and an output pfet sized to switch at the pair's balance. dll_lock with the phase
  error is now 0.48 mV at ff_hot_low and stays high in lock at the four locked corners. The boost
  ends later where the threshold is lower, so the lock takes 122.5 ns at tt and 160.5 ns at ff_cold
  after release (106.5 and 144.5 ns before), and the margin in lock is thin: about 12 mV against
  15.4 mV at ff_cold and 16.8 mV against 20.2 mV at ss_cold. A 3.8 kohm resistor on the old lvt
  pair also passed the ff_hot_low run, but kept the drain-room shift at ss_cold, so it was not kept.
- Main to post spacing at ss_cold, third recorded attempt (a delay cell ahead of section 1 and of the
  replica section, so that both sections are driven by a cell, commit 1fe4125): main to post rose from
  458.7 to 513.4 ps at ss_cold, but pre to main rose from 483.4 to 529.5 ps, with Vctrl at 1.396 V.
  The head cell drives section 1 at 0.33 V pp, and it hands the replica a full-swing clock, so both
  spacings grew by about 50 ps against the lock. It was reverted.
- Fourth recorded attempt (a 1.0 kohm shunt across the inputs of section 1 and of the replica section,
  commit ccb4b06): 497.1 and 513.5 ps at ss_cold, but 516.0 and 556.2 ps at ff_cold, and the main tap
  fell from 0.218 to 0.165 V pp at ss_cold. It was reverted.
- Experiments with ideal sources, not benches: with Vctrl held at 1.373 V at ss_cold, section 1 reads
  558.5 ps and section 2 545.6 ps. Raising the preamp's output common mode to the cells' own alone
  collapsed the line's swing to 0.10 V pp, and driving section 1 at the main tap's swing and common
  mode gave 518.8 and 538.8 ps. The line loses swing from cell to cell (0.56, 0.37, 0.21 and 0.17 V pp
  at the preamp, the first cell, the main tap and the post tap), and at ss_cold a section's delay
  follows the swing it carries, so section 2 is always the faster one. The fix belongs to the cell's
  gain at large swing.
- The bench's full schedule locks at a 40 ps step and runs the PRBS at 20 ps. Against 20 and 10 ps the
  spacings moved 0.8 ps or less at the four corners (0.66 and 0.03 ps at ss_cold from the PRBS step
  alone), and a corner costs 314 to 408 CPU s against up to 630 s. A 10 ns settle in place of 30 ns
  moved the spacings 1.3 and 1.5 ps and was not taken. The mismatch samples keep the 20 ps lock,
  because 40 ps moved their spacings 2 to 4 ps. A sample still costs about 275 CPU s against 180, with
  about 20 s of parsing and 17 to 24 s of operating point in each of its runs.
- The bench's main line lacked the tap wires that the receive bit carries (30, 15 and 5 fF a side on
  the pre, main and post taps). They were added.


Combiner and swing reference
----------------------------

- The swing reference's common-mode loop tracked with a 168 mV error, because the pfet_01v8 threshold of
  about 1 V left its amplifier and PMOS source no range. pfet_01v8_lvt loads and a 20 um source give
  2.4 mV.
- The offset DAC was not monotonic (a 0.31 mV step), because one minimum-width steering switch for
  every bit starved the MSB source. The switches now scale with bit weight.
- The side to main ratio fell from 0.418 at tt to 0.374 at ss_cold, because the kit scales its corner
  threshold shift with 1/W and the main units were 2.5 times wider. The main tap is now built from
  side-width units (except the LSB), which gives 0.407 to 0.418 at every corner.
- The combiner's output pole with three samplers cost 1.6 dB of boost (9.75 dB at tt). MIM across the
  degeneration places a zero near 1.4 GHz, so each tap is flat to 1 GHz.
- The offset DAC's worst step under mismatch was 2.16 mV with a W 0.8 L 1 unit source. W 1.2 L 2 gives
  1.71 mV.
- ``combiner_dc`` took 240 to 470 CPU s, because with ``ngbehavior=hsa`` B-sources driving the codes
  and extra test devices forced gmin stepping at every DC point. Plain sources altered in loops and a
  single device under test take 15 to 37 s.
- A resistor-tracking tail bias improved the linearity at ff_cold but dropped the gain at ss_hot to
  1.60, which would cost the slow-corner eye, so it was not taken.
- FIR boost at 1 GHz over DC with every code at 63 (the specification holds 12 dB at the slow corner),
  two recorded attempts so far: 9.75 dB at tt with the combiner's output pole, then 11.63 dB at tt,
  12.30 dB at ss_hot and 11.69 dB at ss_cold once the pole was cancelled (kit varactors, before the
  pfet varactors). The sections lose 8 to 9 dB each at 1 GHz where the plan assumed 3.5 to 5 dB, and
  lowering the tap input capacitance by 20 fF a side was worth only 0.28 dB.

Samplers and clock buffer
-------------------------

- A NAND latch driven straight from the StrongARM outputs loaded them by the last decision, so 2 mV
  decisions stuck. Inverters, a NOR latch and output buffers give the latch nodes equal loads.
- With a standard-threshold latch and a weak SR latch, 2 mV did not resolve within 500 ps at ss_cold.
  A W 4 um low-threshold latch nfet and a stronger SR latch fixed it.
- Slicer offset at 3 sigma about the mean over 20 mismatch samples at tt (limit 20 mV): 2 um2 inputs
  with a W 2 lvt latch gave 28.6 mV, a standard-threshold W 2 latch 28.3 mV, 3.5 um2 inputs with a W 4
  lvt latch 21.0 mV, the same with a larger SR latch 21.2 mV and with the new clock buffer 16.3 mV.
  Output buffers and 40 fF on the input node for the combiner's drain and wire capacitance gave
  15.9 mV. The kit scales nfet mismatch up for short, narrow devices, and the latch nfets refer to the
  input at 0.4 to 0.55.
- An AC-coupled self-biased inverter as clock buffer sat at its threshold at ss_cold and gave 438 ps of
  delay and 78 ps of duty error. It was dropped.
- Clock buffer duty error (budget 10 ps), two recorded attempts: the pull-up through one mirror and the
  pull-down through two gave up to 49 ps of high-time error, and a weak cross-coupled pair with the CKB
  inverter scaled to two thirds brought it to 24.7 ps at worst (ff_cold). The spacing between the CK
  and CKB rising edges, which sets the odd sampling instant, stays within 8 ps.
- The clock buffer's delay spans 156 to 307 ps over the corners, more than the +-0.1 UI that the
  sampling instant may move. No fix yet; a larger swing from the clock section would help.
- Mismatch samples of the loop started from a fixed Vctrl 200 ns before the end did not all settle: two
  of six were still moving in the final window, because mismatch moved their lock points by up to
  0.26 V. The samples now run 350 ns from the tt lock point.
- Tap spacing under mismatch (six samples at tt, limit 475 to 525 ps), one recorded attempt: pre to main
  spans 443 to 602 ps and main to post 430 to 596 ps, with the lock point spread over 0.90 to 1.23 V.
  Sections of eight cells cannot differ by that much, so the phase detector's offset under mismatch
  dominates. Its 0.5 % at 3 sigma target was never simulated before this run. Larger, common-centroid
  quads are the next step.
- The lock from a discharged filter at ff_cold was still moving at the end of the 500 ns run. The
  discharged runs now last 800 ns.

Deserialisers
-------------

- The first word register of the rebuilt deserialiser had flops with a weak inverter that is never
  clocked as the keeper of both latches (minimum width, L = 0.5 um). At tt the keepers won against the
  pass gates, and the latch nodes stayed near mid-rail. A minimum keeper behind two always-on devices of
  L = 2 um wrote, but doubled clock to output to about 150 ps at tt, and a longer series device was no
  weaker, because its channel charge feeds the keeper during the write.
- Keepers on the word register's slaves alone, 0.42/1 um pmos and 0.42/2.5 um nmos, wrote at tt
  (about 280 ps clock to output) but not at ss_cold, where the pass gate lifted the slave node to
  0.94 V only and no word output ever changed. The word register's slaves now have clocked keepers that
  are cut off while the slave is open. The other latches hold at most half a 1 GHz cycle and have none.
- A strobe that samples ck250 on CKB alone must see CK move by its spread over the corners, about 300 ps
  at the strobe flop, plus the trim's reach, and still leave ck250's edge clear somewhere in the 1 ns
  period. With the 5-bit trim (360 to 400 ps) that leaves about 330 ps, but a trim of about 650 ps
  would leave about 60 ps. The load cell therefore samples on CK in the upper half of the codes, which
  leaves about 200 ps at either reach, though at a different bench phase, and puts the closest
  sampling instants at the two codes either side of the top bit's change.
- The sign-off netlister moves a nested subcircuit to the top level, so two cells with a nested flop of
  the same name clashed (ngspice ignored the second definition), and a second subcircuit in the
  deserialiser's file that the deserialiser does not place was left out of the netlist. The load cell
  is a leaf cell of its own with its own flop.
- The first lane at tt with these deserialisers made one read error in 127, the last compared bit of the
  second deck. Its WCK source stopped after as many bits as DQ sent, so CK stopped near 48 ns, before
  the last word's load, and the last captures read an older word again. The read decks' WCK now runs
  to their end, and the lane at tt then made no error.

CML clock path and phase trim
-----------------------------

The clock stays CML through the clock section and a 5-bit trim (tap select and interpolator), then one
converter on the cells' bias and one inverter (bench ``clock_path``).

- With one shared pair per tap the trim's gm followed the square root of the weight, which gave a
  26 ps step at a segment end at tt. Every unit group has its own pairs now, and the steps are 7.9 to
  14.5 ps.
- WCK sources started at 0 and VDD left the pair about 0.14 V out of balance at the pad for over 10 ns
  behind the channel's slow tail. Both sources start at mid level, and 13 ns pass before the first code.
- The first edge after a code change was up to 11 ps off. Each code is held three periods and the
  middle one is measured, and the analysis fails where a measured cycle runs into the next code.
- The mirror stage driven straight from the section's 0.2 Vppd did not switch fully and CK reached only
  1.0 V. A resistive gain stage on the cells' bias now drives it.
- Code 31 reached 996 ps with the first converter, close to one WCK period, so the trim's taps moved
  one cell earlier.
- The converter and inverter must stay within 30 ps of their tt delay. Four designs are recorded: gain
  and mirror stages on 8 units with 2x mirrors gave 344 to 382 ps at tt, the mirror stage on 16 units
  289 to 316 ps, the gain stage on 16 units with 3x mirrors 228 to 245 ps at tt but 382 ps at ss_cold,
  and a lower gain-stage common mode with wider pfet diodes 241 to 256 ps at tt, 298 to 315 ps at
  ss_hot, 319 to 349 ps at ss_cold and 186 to 190 ps at ff_cold. The mirror stage and inverter are
  CMOS-limited at the slow corners.
- CK duty error, third recorded attempt (two are under Samplers and clock buffer): 5.9 ps at tt and
  9.85 ps at ff_cold, but 34.0 ps at ss_cold and 33.7 ps at ss_hot, because the CK rise passes two
  mirrors and the fall one.

- The trim's taps three cells apart spanned only about 250 ps once the section went to twelve cells of
  about 42 ps, and four apart gave 278.6 ps at tt and 260.0 ps at ss_cold, because clock-path cells
  without the main line's tap load run at about 35 ps. The clock section now has twelve cells with
  taps five apart (cells 1, 6 and 11), which spans 319 to 356 ps over the corners.
- Holding each code two WCK periods in the trim sweep read codes after a change of several bits 5 to
  20 ps low (a -19.6 ps step at tt), because the tail nodes and nbias had not settled. The sweep holds
  three periods and measures the middle one.
- With the clock section rebuilt, the converter sits at 280 ps at tt and the rows are centred there:
  395 to 401 ps at ss_cold, 312 to 321 ps at ss_hot and 206 to 207 ps at ff_cold miss the 30 ps window,
  and the CK duty error is 9.25, 27.9, 24.1 and 11.0 ps at tt, ss_hot, ss_cold and ff_cold. No further
  converter design was tried after the four above.
- Tracked instant at ss_cold (row ``sampling_instant``, within 0.1 UI of the eye centre), first recorded
  attempt, the trim code set by ``koltap/trim.py`` on the eye estimate's centre: 0.136 UI at ss_cold
  (commits c8c2cdc and c0eeb46), 0.015, 0.007 and -0.049 UI at the other corners. At one code the
  instant moves 0.366 UI later at ss_cold than at tt and 0.23 UI earlier at ff_cold, mostly through
  the converter, while the trim reaches 0.64 to 0.71 UI. With tt at code 8 of 31 the ss_cold target
  falls in the gap below code 0 and is held at that end. Taps one cell earlier would move every
  corner by about 35 ps, too little to bring ss_cold inside, and a wider reach breaks the UI/32 step,
  so the fix is a converter that tracks (rows ``converter_delay_low`` and ``converter_delay_high``) or
  a trim with a whole UI of reach.
- Tracked instant at ss_cold, second recorded attempt (commit d68d7f9): the trim's first tap is now the
  clock receiver's output, with the others at cells 5 and 10, and the clock section has eleven cells.
  In bench ``clock_path`` code 0 reads 487.6, 570.5, 625.3 and 380.5 ps at tt, ss_hot, ss_cold and
  ff_cold, the steps stay at 14.9 ps or less and monotonic, and the reach is 306 to 351 ps. The ss_cold
  target now falls between codes 2 and 3 rather than below code 0. The ss_cold lane trains code 2 and
  reads 0.094 UI from the eye centre, a met row with little margin, because the eye estimate's centre, which sets the target, sits about 0.08 UI later than the
  lane's own eye. The combiner eye there rose from 7.8 to 42.6 mVppd, with no bit error. The tt lane
  on commit a57a234 trains code 11 and reads 0.008 UI from the centre and 105.3 mVppd, with no bit
  error. In the whole run on commit 7362c9f the row is met at every corner (0.008, 0.024, 0.094 and
  -0.048 UI at tt, ss_hot, ss_cold and ff_cold, codes 11, 8, 2 and 20). At ss_hot the instant moved
  from 0.007 to 0.024 UI off the centre and the combiner eye fell from 103.2 to 93.2 mVppd, because
  the eye there is tall and narrow.
- The sampler, slicer and hand-off benches are clocked through the clock receiver, two delay cells and
  the converter. With Vctrl held at the tt lock, CK rises about 135 ps later at ss_cold and the
  aperture fell outside the 5.5 ns transient, so both transients run to 5.8 ns.

Six-bit trim
------------

- The first sweep of the 6-bit trim at ss_cold, each code held 3 ns and read on the last CK edge
  before the next code, stepped 28.2 ps and then -8.1 ps at codes 47 to 48, and one code window held
  no CK edge. After a change of many bits one CK pulse was lost and the trim's output stayed 10 to
  30 ps off for more than 1.5 ns. We suspected the switched tails kicking nbias, which all 29 cells
  and the converter share (nbias was not saved in that run). The tails now take nbias through about
  11 kohm and 1 pF. With it nbias moved 0.2 to 0.3 mV in a check run, and the trim's filtered bias
  1.2 mV. The sweep now reads each code on the trim output's last crossing at least 550 ps before
  the next code.
- Holds read early on 4 ns sweeps at tt and ff_cold were wrong by 2.9 to 4 ps after a change of one
  or two bits at 2 ns, and by 8 to 138 ps after more. The sweep holds 2.75 ns after one or two bits,
  3 ns after three or four and 4 ns after five or six, each within 0.5 ps of a longer hold. A uniform
  4 ns hold cost 1,095 to 1,127 CPU s a corner on the loaded machine, over the 15 minutes of the
  sweep's budget, and two transients side by side cost about 7 % more than one, because each repeats
  the start and the channel's flight.
- A CK pulse can still be lost at a change of five or six bits, so read training must step the code
  by one or expect one lost deserialiser shift.
- ``clock_duty`` is now missed at ff_cold too (about 21 ps on the model bench at 2f87fdc, 9.9 ps with
  the 5-bit trim). The trim output's own duty stays within 0.3 ps at tt and ff_cold, but its amplitude
  falls along the 29 cells, from 112 mV at code 0 to 68 mV at the late codes at ff_cold, and the
  converter's high time follows the swing it is given. More gain in the trim or a converter less
  sensitive to its input swing is the next step. The row keeps its three recorded attempts.
- Model agreement at ff_cold, second recorded attempt for ``model_eye_agreement`` and first for
  ``model_margin_agreement``: the lane at ff_cold on commit 3ba85c1 (6-bit trim, modal channel, words
  held on CK; outside CI) read no bit error, but its combiner eye fell from 70.7 to 51.4 mVppd against
  the model's 86.5 (68.2 %), and its margin was 0.349 UI against the model's 0.424 (21.2 %, 8.3 % with
  the 5-bit trim). At the picked code 40 the transistors' instant sits 0.056 UI before their eye
  centre, while the model puts it on the centre (-0.005 UI with the 5-bit trim, 0.001 UI at ss_cold
  with the 6-bit trim). The ff_cold eye is narrow, so the least opening over the 0.5 UI window falls
  quickly off centre. The trim is not the cause: code 40 held from the start of a clock-path deck at
  that run's ff_cold lock gives 607.3 ps from the WCK pad to CK, against 609.9 ps in the lane's
  sweep. The model's eye centre against the transistors' (the model's pulses come from the line
  model by FFT, the read deck's from the modal lines) is the next thing to check.

Lane
----

- The first read deck kept every node at every timepoint. With the channel ladder that is about 24,000
  equations, so one read deck grew past 4 GB and four corners side by side ran the machine out of
  memory. The decks now save only the probed vectors, and a read deck stays near 1.3 GB.
- The lane costs far more than the 10 CPU minutes we aimed at for tt. The write deck alone took about
  10 CPU minutes, and the read deck over 40 (it carries about 1,100 MOS devices, the DQ and WCK ladders
  with 24,000 elements, and the replica loop running through the read). The ladder's sections are
  already the longest that hold its pulse test.
- PRBS7 errors at tt, first recorded attempt: with a seven-cell clock section the tt lane sampled 0.45 UI
  late (CK rising about 180 ps after the combiner eye's centre, which a uniform sampling grid placed
  200 to 275 ps into each bit) and made 11 read errors in 127 bits, with 0 write errors. The combiner
  output itself decided every bit correctly at its best phase. The clock section now has four cells,
  which moves CK about 190 ps earlier, and the bench's word clock moved 270 ps later to centre the
  hand-off, whose setup was 6 ps.
- PRBS7 errors at tt, second recorded attempt: with four cells the tracked instant sits 0.0625 UI from the
  eye centre and the hand-off has 454 ps of setup and 468 ps of hold, but one read bit in 127 was still
  wrong (0 write errors). The combiner eye is open for only about 75 to 100 ps with the hand-set codes
  (pre 12, post 20), so its least opening over the whole 0.5 UI window is negative (-278 mVppd). The
  next attempt is the code search on this run's tap waveforms, then adaptation.
- The lane's budget (30 CPU minutes a corner, no run over 12) is missed after three recorded attempts:
  one read deck of 52.9 ns took 17.5 CPU minutes, decks of 46 ns took 15 minutes each but stopped
  before the last word, and decks of 49.1 ns with the twelve-cell sections and the new clock path took
  18 minutes each (60.7 minutes for the tt lane, 55.9 at ss_hot). A 14 ns read deck spends 96 s in
  its operating point (1,517 iterations of dynamic gmin stepping) and about 74 ms a step, 64 % of it in
  device evaluation. ``bypass=1`` and a 10 or 20 ps maximum step saved nothing, and node sets from a
  solved operating point cut the iterations to 7 or 8 but took 237 s for all 9,992 nodes. The machine
  ran at a load of 9 to 10 on 8 cores during these runs.
- An m= on a driver-leg instance was silently dropped, so the merged group read 240 ohm. ngspice passes
  an instance m= into a kit device only where that device is called with a literal m= elsewhere in
  the deck. The lane now writes merged copies of the leg cells with every element at m=6 or m=4, which
  give the same currents as six and four separate legs at ss_hot (-24.936 mA and 12.803 mA).
- With 2 ns assumed from a bit at the pad to the word that takes it (4.4 to 4.9 ns measured at tt) the
  split read decks stopped early and the tt lane reported 57 errors. The decks now run 5.5 ns past the
  last compared bit.
- At ss_hot the second read deck made 2 errors at its first compared bits, although the combiner output
  at the tracked instants decided them with at least 155 mV. The deserialisers returned idle zeros
  for all six lead bits, because CK starts with WCK, together with the data. The decks now carry ten
  lead bits.
- In the whole run of commit 5296b49 the lane bench stopped at every corner before its read decks,
  because the eye estimate had come to return two results where the lane script unpacked three, and
  bench ``eye_estimate`` gave no value at ss_hot and ss_cold, because its cell list lacked
  ``phase_trim``, which the receive bit now places. Both were mended after that run. The lane figures of
  the datasheet come from separate runs of the lane bench on the mended commit.
- On the logic's codes the model agrees less well with the transistors at tt and ff_cold. Bench lane
  on commit 70e5905 at ff_cold trained pre 14, post 63 and trim code 41, where the model's own search
  had given pre 7 and the same trim code. The transistor eye fell to 46.7 mVppd (63.4 at the searched
  codes on ae3be04) with no read error in 127 bits, and the sampling margin to 0.338 UI, against the
  model's 77.8 mVppd and 0.415 UI, so the eye error rose from 46.6 to 66.6 % and the margin error from
  16.8 to 22.6 %, over the 20 % of the specification. At tt the eye error is 21.3 % (19.6 % before). At
  ss_hot and ss_cold the logic's codes agree within 12.8 and 15.3 % on the eye and 3 % on the margin.
  The sign-sign loops settle where the error sampler's ones sit at Vsw, which is not the code set that
  maximises the least opening over 0.5 UI, and at ff_cold the model's pulses lose accuracy away from
  the eye centre where the transistor eye is narrow. The lane keeps the logic's codes, as the
  specification asks, and both agreement rows stay open at ff_cold.
- We replayed the read waveforms of the whole run on commit dfdb837 through the fits of the same
  corner, at the lane's own instants. At ff_cold the combiner's FIRs on the transistor taps give
  63.4 mVppd and 0.377 UI, and the whole fitted chain from the pad 82.7 mVppd and 0.410 UI, against
  46.7 mVppd and 0.338 UI on the transistors. At tt the combiner alone gives 116.0 mVppd against 97.9,
  and at ss_hot, where the logic's post code is 17, it gives 142.6 against 146.1. About half of the
  ff_cold margin error and most of the tt eye error therefore come from the combiner, which is fitted
  at post code 40 and scaled to the logic's 54 to 63 by its small-signal gain with the other taps at
  zero, and the rest from the sections.
- We then fitted the combiner a second time, on a PRBS record of the block runs at post code 63, and
  blended the two fits by code between 40 and 63. In the same replay at ff_cold, where the lane's code
  is 63 and only the new fit counts, it gives 62.8 mVppd against 63.4 before and 46.7 on the
  transistors, and 115.7 against 116.0 at tt. A combiner fitted on the lane's own read records at the
  same codes gives 49.1 to 50.4 mVppd at ff_cold and 97.3 to 99.3 at tt, close to the transistors. So
  the error is not the scaling by code but the block runs' record: the read decks carry tap swings
  about 10 % larger than the PRBS record (at ff_cold 95 against 86 mV rms on the pre tap), and the
  combiner compresses them. The change was not kept. Fitting the chain at the read's own swing, or on
  a read-like stimulus, is the next step for both agreement rows.
- The planted combiner fault no longer closes the model's eye at ss_cold once the logic trains the
  codes: the training ends in the fail state with post 0, and the eye is 0.328 UI there. It still
  closes at tt, ss_hot and ff_cold (0.188, 0.184 and 0 UI against 0.25), so row ``read_eye_width``
  catches it.

Drawn delay section
-------------------

These notes are from single-corner runs while drawing, on the layout as it then stood, before the
whole run that the results table names.

- The first drawing put each side's four bias units into one diffusion of W 8 um. Extracted, the
  section's DC gain read 1.71 at tt (bench ``section``) against 0.85 to 1.15, about 1.046 a cell. The
  kit bins a W 8 um device apart from a W 2 um one, and at the same gate voltage it carried more
  current than the four W 2 um units that the constant-gm bias copies in its replica cell. Each side
  is now four W 2 um diffusions under one gate, as in the schematic, and the gain reads 1.025 at tt.
  The extracted line has 72 more MOSFETs a section than with one diffusion, since Magic gives each
  diffusion its own device.
- With the varactor gate on the drain line, the line ran 9.2 um between the varactor's source and
  drain contacts, which are on Vctrl. Each cell output carried 7.2 to 7.4 fF of wiring, 3.2 to 3.3 fF of
  it to Vctrl, against the 3 fF that the schematic estimated. The section range bench gave 827 ps at
  Vctrl = 0 and 344 ps at Vctrl = VDD at tt (776 and 279 ps on the schematic with its estimates). The
  varactor now sits 1.36 um beside the drain line, which reaches its gate through a short met1 jog.
  The outputs carry 6.2 to 6.4 fF and the bench gives 803 and 326 ps.
- The first row of the section's own configuration held its delay at Vctrl = 0 to at least 650 ps, the
  slow end of the specification's tuning range. Alone, the section is biased from a fixed 72.5 uA
  reference through a diode, because the constant-gm bias is still a schematic and a row of that
  configuration must run on drawn blocks only. With that bias the delay read 636 ps at ff_cold, where
  the constant-gm bias lowers the current and slows the cells. The configuration's row now holds the
  500 ps lock at least 100 ps inside the range from Vctrl = 0 to VDD. The specification's range rows
  stay in the bit's configuration, on bench ``delay_loop_range`` with the constant-gm bias and the
  extracted section.
- The first whole run with the extracted section (clean-clone CI on commit 4068a08, rc 2, SIGNOFF FAIL)
  moved three rows that had been met out of their limits: the section's slow end read 943 ps at ss_hot
  against 900 (``section_delay_long``), pre to main tap spacing 530.9 ps at ss_hot against 525
  (``tap_spacing_pre_main``), and the trim's range 557.6 ps at ss_cold against 600 (``trim_range``).
  The drawn outputs carried twice the schematic's wire estimate, so the replica locked at a higher
  Vctrl (0.827 VDD at ss_cold), where the clock section's schematic cells, still with 3 fF, ran faster.
  Three changes followed. The varactors moved into the load row beside the loads, so the drain line
  ends at the load's lower head 3.5 um above the pair instead of climbing past the varactor row; each
  output now carries 5.0 fF and the section is 21 % smaller. The varactor went from W 9.2 to 8.9 um in
  the cell, the trim's interpolator and the drawing, which brings the slow end at ss_hot to 889 ps and
  leaves 665 ps at ff_cold for ``section_slow_side`` (bench ``delay_loop_range``, single-corner runs).
  The clock section's cells now carry 5 fF on each output, the extracted figure, in place of 3 fF, and
  the trim's range reads 651 ps at ss_cold (bench ``model``, single corner). Pre to main spacing read
  528.1 ps at ss_hot after the first change, with the varactor at W 9.2 um.
- The section's own configuration held the 500 ps lock at least 100 ps inside the range
  (``section_lock_margin``). With the smaller varactor the fixed bias reference of that bench puts the
  slow end at 593 ps at ff_cold, a margin of 93 ps. The row stays, listed in ``signoff/pending``, and
  ``section_tuning_ratio`` (the slow end over the fast end, at least the 650 over 350 ps of the tuning
  range) holds the block's own share of the range, 2.49 to 2.77 at the four corners.

Replica loads
-------------

These notes are from single-corner runs of bench ``delay_loop`` while designing. The figures of the
kept design are in the results table.

- The benches hung a whole combiner of their own on the replica (pre and post tap inputs on its input,
  the main tap's on its output, codes 8, 63 and 24) that no level of the netlist placed, so the
  documented lock and the spacing, boost and trim figures described a circuit that did not ship.
  Locked as it shipped, the replica set Vctrl to 1.158, 0.919, 1.363 and 1.094 V at tt, ss_hot,
  ss_cold and ff_cold, and the line read 611.3, 634.8, 615.0 and 595.3 ps pre to main and 617.0,
  636.5, 593.0 and 601.1 ps main to post (commit f9c6908, which took the copy out of the benches).
- First attempt at the fix: copies of the combiner's main tap input at full code on the replica output
  and of its pre tap input on the replica input, in ``dll_replica``, with the line's full tap wires
  (30 and 15 fF). Under one 500 MHz clock on both, the replica then ran 6.1 ps slower than section 1
  at tt and 8.2 ps at ss_cold, because the detector's two buffers also load its input and output. Main
  to post fell to 468.3 ps at tt and pre to main to 474.3 ps at ss_cold, where both had held, and
  main to post at ss_cold to 433.5 ps. It was not kept.
- The tap copies sit beside the replica, so their wires are now a third of the line's (10 and 5 fF).
  The replica then runs 3.5 ps faster than section 1 at tt and 0.2 ps at ss_cold under the same clock
  (half the wires gave 1.1 ps faster and 2.0 ps slower, but main to post only 475.2 ps at tt, and no
  wires 8.4 and 4.6 ps faster). Pre to main reads 493.0, 509.4, 481.6 and 497.9 ps and main to post
  477.6, 494.4, 441.6 and 498.0 ps at tt, ss_hot, ss_cold and ff_cold.
- Locked, the replica's own edges are 490.6 ps apart at tt and 476.2 ps at ss_cold, not 500, because
  the detector holds the fundamental at 90 degrees and the section's group delay is not flat (row
  ``section_group_delay``). The combiner copy, lighter than the line's loads, had hidden this part of
  the spacing error, and it now shortens every spacing. Main to post at ss_cold, where section 2 also
  runs faster than section 1 (Chopped delay loop), is 22.5 ps further from its limit than with the copy.
- Bench ``lane`` at ff_cold, where rows ``model_eye_agreement`` and ``model_margin_agreement`` are
  missed, gave a transistor eye of 24.7 mVppd and errors of 76.7 and 18.6 % with the replica as it
  shipped, 50.8 mVppd, 69.8 and 23.0 % with the kept tap copies, and 53.6 mVppd, 63.1 and 22.2 % with no
  wires on the replica, against 55.1 mVppd, 55.8 and 20.7 % with the benches' copy in the whole run on
  commit 1274efa. The model's eye stays at 86 to 87 mVppd, so the eye error follows the transistor eye,
  which grows with the spacing at ff_cold, where the post code is already at 63. The margin error follows
  the trim code that the logic trains there (36 as shipped, 40 with the copies). The whole run on commit
  8e2dc43 also puts the eye error at tt at 20.07 %, against 18.2 % with the copy.
- The replica as it shipped cannot stay. Bench ``model`` on commit f9c6908 gave trim steps of 17.5 and
  19.5 ps at ff_cold and ss_hot against 15.625 (``trim_step``) and an eye estimate of 132.1 mVppd at
  ss_hot against 150 (``eye_estimate``), both rows met before, because the slow lock stretches the clock
  section's cells. So the tap copies are kept although they worsen the two agreement rows by more than a
  tenth against the copy's figures, and every other row holds where it held.

Spacing in a read
-----------------

These notes are from single-corner runs of benches ``delay_loop``, ``delay_loop_stopped`` and ``model``
on commit 2e39ea7 and changes on it, while designing.

- The spacing rows were measured on a clean full-swing PRBS from a 40 ohm source straight at the DQ
  pad, which leaves the preamp output near 430 to 490 mV pp, as the replica's 500 MHz clock does. A
  read through the 10 dB channel leaves it near 300 mV pp, and the sections, whose delay follows the
  swing that they carry, then run faster. The lane printed no spacing, so no run had seen it. The
  bench's main line now takes its PRBS through the DQ channel with both aggressors. At codes 8, 63 and
  24 it reads 474.0, 476.7, 434.9 and 509.5 ps pre to main and 468.2, 482.2 and 434.7 ps main to post at
  tt, ss_hot, ss_cold and ff_cold, where the clean drive had given 493.0, 509.4, 481.6 and 497.9 ps and
  477.6, 494.4, 441.6 and 498.0 ps (whole run on commit 8e2dc43). At ff_cold 16 of the main tap's 63
  edges close before the post tap, because section 2 loses 4.1 dB at 1 GHz there (``section_loss``),
  so the bench gives no main-to-post figure at that corner.
- First recorded attempt: the replica's clock through a kit poly divider toward 0.7 VDD ahead of its
  preamp, so that the replica carries the read's swing. At a ratio of 0.75 pre to main read 516.7,
  531.8, 488.8 and 526.6 ps and main to post 511.1, 536.3 and 487.6 ps. Ratios of 0.45, 0.6 and 0.7
  moved the spacings further the same way. The corners move apart as well as up (ff_cold by 17 ps,
  tt by 43 ps, ss_cold and ss_hot by 54 and 55 ps), and they stay 48 ps apart against a window of 50.
  Vctrl fell by 63 mV at ss_hot, so the clock section's cells slowed, and bench ``model`` there gave a
  largest trim step of 16.29 ps against 15.625 (``trim_step``, met), an eye estimate of 151.7 mVppd
  against 150 and a read eye width of 0.405 UI. It was not kept.
- Second recorded attempt: ratio 0.9, a milder divider, so that Vctrl and the trim's steps move less.
  Pre to main read 497.1, 507.8, 463.3 and 518.5 ps and main to post 491.3, 512.6 and 462.5 ps, so only
  ss_cold missed (and ff_cold's main to post gave no figure). But bench ``model`` at ss_hot gave a
  largest trim step of 15.607 ps, 0.02 ps from the limit, and with the clock section's first tap one
  cell earlier (Read training at the trim's ends) and ratio 0.925, 15.635 ps, although
  ``delay_loop_stopped`` held both of its rows there. It was not kept.
- Third recorded attempt: ratio 0.96, so that the trim step keeps some room, with the clock section's
  first tap one cell earlier. Pre to main read 494.6 and 504.9 ps and main to post 488.9 and 509.8 ps at
  tt and ss_hot, about what 0.9 gave, and bench ``model`` at ss_hot gave a largest trim step of 15.611
  ps. The divider's 0.7 kohm series arm alone, with no shunt, read 489.7 and 498.7 ps pre to main at
  tt and ss_hot, so most of the move comes from the series arm and the preamp's input capacitance,
  which soften the clock's edges as the channel softens the data's, and little from the ratio. It was
  not kept, and the replica is driven as before.
- Through the channel the corners spread 75 ps at one replica drive (434.9 ps at ss_cold to 509.5 ps
  at ff_cold), more than the 50 ps window, and a divider only moves them together, while Vctrl, and
  with it the trim's steps, moves more at ss_hot than anywhere. The spread comes from the cells, which
  compress by different amounts at each corner, so the fix belongs to the cells' gain at the data's
  swing (the gain loop around the replica section of the plan) and then to the trim's largest step.

Read training at the trim's ends
--------------------------------

These notes are from single-corner runs of bench ``lane`` and from read decks of that bench re-run
by hand at other trim codes, while designing.

- At ss_cold (lane codes pre 11, main 63, post 11, swing 22, offset -3, trim 23, commit 2e39ea7) the
  read decks re-run at trim codes 0 and 2 with the offset code moved by +8 and -8 read no error in
  127 bits, so code 0 passed the training's check and the longest passing run touched it. The logic
  had trained on the model, whose run started above code 0, and no bench checked the transistor eye
  against the ends of the trim. The same decks at code 38 passed and at 41 failed both ways (8 and 6
  errors).
- A fold of the trained read, its combiner output sampled at the tracked instants moved by the trim
  sweep's delay to each code, put the passing run at codes 4 to 42, so it missed both ends of what the
  read decks found. The tracked instant (CK at VDD/2 plus the sampler's aperture from its block run)
  sits early at the eye's edges. The aperture run drives CK with 24 ps from 20 to 80 % where the
  clock buffer gives 89 ps, and the same run with the buffer's edge gives 27.3 ps of aperture against
  12.3 ps. The model takes its instant from the same aperture run, so it too samples about 15 ps early.
  The fold was not kept. The lane now replays the sampler itself on each deck's recording with CK moved
  to each end code, which agreed with the read decks at all four codes (datasheet, Lane).
- Fix: the clock section's first trim tap moves from cell 8 to cell 7, and the section has 28 cells, so
  CK comes one cell earlier at every code and the logic trains about three codes higher. At ss_cold
  the lane then trained code 26 and the replay read 9, 2 and 1 wrong decisions of 254 at codes 0, 1 and
  2 and 128 at codes 60 to 63, so its passing run starts at code 3. The lane trained codes 35, 32 and
  43 at tt, ss_hot and ff_cold, with 125 to 128 wrong decisions at codes 0, 1, 62 and 63 at tt and
  ss_hot, and 128, 128, 33 and 46 at ff_cold. The same runs moved the model's eye error to 19.7 % at tt
  and 60.9 % at ff_cold and its margin error at ff_cold to 22.1 %, and read no bit error.

Model at the read's clocking
----------------------------

These notes are from a run of bench ``lane`` at tt on commit bbfe3e5 and from block PRBS transients
re-run by hand from its folder, with diagnostic scripts that are not benches.

- The lane run reproduced the whole run on commit 0467c13 at tt: the model's eye 128.4 mVppd against
  107.3 on the transistors (19.7 %), codes pre 8, main 63, post 47 and trim 35. The combiner's FIRs
  driven by the read's own recorded taps gave 125.5 mVppd and the whole fitted chain from the recorded
  pad 130.4, so the gap sits in the combiner.
- The swing was not the cause at tt. Refitted on block records with the source's swing 1.1 times
  larger, with both aggressors' crosstalk at the read's pattern shifts, or at the read's codes, the
  combiner replay gave 125.8, 125.4 and 123.3 mVppd, and the read's tap swings were within 4 % of the
  block record's (pre tap 95.4 and 80.1 mV rms in the two decks against 91.6).
- The read's combiner output lags the fit's prediction from the same taps by 11 ps at 0.97 times the
  gain, and the residual peaks at about 12 mV 25 to 75 ps after each CK edge against 5 mV elsewhere.
  The block runs held WCK, so the samplers loaded the combiner as still inputs; in a read they are
  clocked.
- Fix: WCK runs through the PRBS transient at 1 GHz from an ideal bench driver through 40 ohm onto the
  pads' 200 fF, WCK_T rising at the bits' centres at the pad. With the trim at codes 26, 35 and 43 the
  model's eye at tt came to 109.5, 114.4 and 116.7 mVppd and the combiner replay to 107.5, 111.7 and
  112.5, and with WCK half a UI later to 113.6 and 108.1, against 107.3 on the transistors. The
  transient's trim code is 32. It costs 106 CPU s against 83 with WCK held. This is the first recorded
  attempt at the tt case.
- The whole run on commit de69a1d (clean clone) gives the model's eye error as 7.8, 18.5, 0.4 and
  31.4 % at tt, ss_hot, ss_cold and ff_cold and its margin error as 7.4, 1.7, 9.4 and 13.8 %, so the
  margin row holds at every corner and the eye row misses at ff_cold only. The trained codes moved with
  the fits: at tt pre 9, post 53 and trim 35, where the transistors' eye is 119.7 mVppd and the model's
  129.0, so the closer figure at tt comes as much from the codes the logic chose as from the model's
  eye. At ss_hot the model's eye is 18.5 % under the transistors' (136.4 against 167.4 mVppd at pre 14
  and post 13), against 12.8 % before; that rise has not been taken apart. At ff_cold the model gives
  84.8 mVppd against 64.5.

Code run at a nudged corner
---------------------------

- Clean-clone CI on commit f7ca689 failed on another machine: row ``read_eye_width`` failed without
  the planted combiner fault, so the fault could catch nothing. The same commit passed whole here, and
  the printed part of that run did not say which corner or run failed. Bench ``model`` with the
  temperature 0.01 degC from each corner (single-corner runs while designing) stopped in the block
  runs at ss_hot (+0.01) and ff_cold (-0.01), in the code run, and gave the usual figures at the other
  six. Cause: the code run takes each of its 18 operating points from scratch by gmin stepping. With
  the clocks at rest, the samplers' latch nodes and some swing-reference nodes float at DC, the
  dynamic gmin stepping met singular matrices, and on its way an iterate sent the swing reference's
  xhigh_po resistor out of range. ngspice printed "Error: ... out of range for ^", recovered by true
  gmin stepping, and the bench stopped on the error line, as it must. The lock had moved every corner's
  operating points, which is how the change of the replica's loads could bring the path there.
- Fix: the code run alone shunts every node to ground with 1e12 ohm (ngspice's rshunt). Its 20 decks
  (four corners from benches lane and model, the lock's step at 19 ps, and both nudges) printed no
  error, and the tables moved by at most 9.2e-7 of a gain, 3.0e-8 V of swing and 9.3e-9 V of offset
  step. Whether this was the fault of that CI run is not known.

Run time
--------

- The whole clean-clone CI run on commit e8adaa3 took 94.6 minutes of wall time on 8 cores (5675 s:
  4509 s of spec, 950 s of faults), over the 90 that leave room for the parts still to come, and its
  benches cost 618 CPU minutes. The same benches as in the 49-minute run on 79eb17c (``delay_loop``,
  ``fir``, ``serialiser``) cost 2 to 2.6 times the CPU seconds on this machine, and ``fir`` at ss_hot
  alone took 280 s against 342 s in the loaded run and 143 s in that earlier run. Benches ``lane`` and
  ``model`` each made the same lock, block and aperture runs at every corner, about 1,100 CPU s a
  corner twice, and ``drift`` ran at ss_hot and ss_cold, which share a process and supply. The two
  benches now share those runs through a keyed store, and ``drift`` runs at tt, ss_cold and ff_cold.
- The store's first key took signoff's cells file whole, whose first line names the bench, so no bench
  ever read the other's runs; that run was stopped after 40 minutes. The key now reads only the deck
  lines of the header and cells.
- The whole run on commit a8c5a6b, with the store, cut spec from 4509 s to 4108 s, but the planted
  combiner fault reruns bench ``model`` at all four corners on its patched copy with nothing to share,
  and the fault phase alone sets the tail of the run. The result is in the README. Splitting the trim
  sweep over more parts, so that the model's own runs finish sooner where the store has nothing, is
  the next step.
- Third attempt. Benches ``lane`` and ``model`` now share the trim sweep too, so the lane sweeps all
  64 codes where it swept every other code, and ``model`` reads everything from the store in the
  spec phase. The sweep was split over two transients side by side that share code 31, so that the
  model's own runs under the planted fault end sooner; the long project benches' rows come first,
  because in the run on a8c5a6b signoff started each bench in the order of the first row that uses
  it; and the Python tests run beside signoff. The whole run on commit cb9d155 took 82.1 minutes
  (4927 s: 3830 s of spec, 1021 s of faults) but failed: at ss_cold the two transients read code 31
  at 693.23 and 690.74 ps, 2.49 ps apart against the 2 ps that the join allows (0.08 to 1.97 ps at
  the other corners), so the lane and the model gave no value there and the fault's row failed
  without the fault. A first code held after 33 or 53 ns of settling in place of 13 read 689.68 and
  690.03 ps, so the gap is the long sweep's history, not the second run's start. The sweep is back
  to one transient. Where bench ``model`` makes the block runs itself, they now run at niceness 5,
  so that its one trim transient, the longest run after the lock, gets the CPU first.
  The whole run on commit ae3be04, with one transient and the yielding block runs, passed with rc 0
  and SIGNOFF OPEN within the 90 minutes; its wall time and CPU minutes are in the README, and its
  fault phase took 864 s against 1280 s on a8c5a6b. The lane now pays for the whole sweep and stays
  over its budget (``lane_cpu``).
- Model agreement at ff_cold in the same run: with the code picked from the whole sweep the lane's code
  there is 41 where it was 40 from every other code, and ``model_margin_agreement`` reads 16.8 % against
  21.2 %, within its 20 %, so it left the pending list; ``model_eye_agreement`` reads 46.6 % against
  68.2 % and stays pending with its two recorded attempts.
- The whole run on commit dfdb837, the first with the logic, ran on another machine of the same kind
  (its wall time and CPU minutes are in the README). The benches that the logic left alone
  (delay_loop, delay_loop_stopped, fir, deser_handoff, drift and section) cost 2.94 times less there
  than in the run on ae3be04, but the lane's parts did not scale alike: its lock and block runs by 2.8
  to 3.0, its trim sweep by 2.4 and its read decks by 2.2. The lane also runs its own ZQ search against
  the transistor comparator (93 to 188 CPU s) and the logic on its model (99 to 104 s), and bench
  ``model`` runs the logic too (about 100 s a corner). At the ratio of 2.94 the lane comes to 81 to 92
  minutes of the earlier machine against its 45 (``lane_cpu``).
- Benches that share no results. With the keyed store removed, bench ``model`` makes its own lock,
  block, aperture and trim runs at each corner, as the lane does, which adds about 700 CPU s a corner
  of this machine to the whole run at the costs of the run on commit dfdb837. Four cuts pay for it, each
  with a measured check:

  - The code run (combiner gain per code, swing and offset) took 124 to 196 CPU s a corner, because
    every operating point after a code change started from the start's nodeset of about 1,150 nodes,
    where each Newton step costs about 0.3 s, and then fell back to gmin stepping anyway. A DC sweep
    of a selector voltage through the codes, each setting starting from the last one's solution, did
    not hold: any setting that turns off the main tap's top segments failed to converge from the last
    solution, and after the first fall-back to gmin stepping no later point converged, with a plain
    source sweep, without the samplers and with KLU alike. Partial nodesets of 282 to 703 nodes still
    needed gmin stepping and cost more. Each operating point now starts from scratch with the first
    plain Newton attempt skipped and KLU, and 16 operating points replace 18: 23 to 44 CPU s, every
    table value within 2e-9 of the old deck at all four corners and the model's figures within
    2e-9 UI. A largest step of 20 ps in the PRBS run would halve its cost but moved the searched
    codes (pre 7 to 5 at ff_cold), so it was not taken.
  - The logic's training on the model ends two adaptation windows (8,192 words) after done in place of
    running to 60,000 words: 44 to 50 CPU s a corner against 94 to 104. Done came at words 15,377 to
    15,713 in the run on dfdb837, and no code moved by more than one after it.
  - Bench ``deser_handoff`` and its own lock (269 to 293 CPU s a corner) are gone: the trim sweep's
    deck measures the hand-off (below).
  - Bench ``drift`` (213 to 279 CPU s at each of three corners) left the whole run for ``make drift``.

- Trim sweep in parts (U3). The one-run sweep cost 303 to 331 CPU s a corner, about 15 to 16 minutes
  of the machine of the run on ae3be04 against the 12-minute cap on one run. Attempts at ss_cold:

  1. Two parts replaying the one code before the shared code 31 read it 693.67 and 690.40 ps, 3.27 ps
     apart, and eight replayed codes left 1.47 ps. The interpolator's unit pairs that a code leaves
     without current float and remember earlier codes, so what matters is the history across segment
     changes: replaying 16 codes from 15 came within 0.24 ps, from 16 still 1.12 ps.
  2. Four parts that share the first code of a segment (16, 32 and 48) with one replayed code passed
     every join, worst 1.69 ps at ff_cold, where the WCK pair entered the channel unbalanced and held
     CK 2.3 to 3.6 ps late at 13.5 ns. The WCK source now takes its low half a quarter period before
     its first rise, which also removes a 1.6 to 2.5 ps lag of code 0 in the one-run sweep.
  3. With the balanced start and one replayed code the joins read 1.23, 2.07 and 2.26 ps, and with four
     replayed codes 0.95, 1.95 and 1.87 ps: the bias cell drifts by about 1.9 ps over 90 ns of running
     clock, besides the floating sources. Replaying code 0, the codes either side of the last segment
     change before the shared code and the code before it gives 0.01 to 1.03 ps over the four corners,
     and is kept.
  4. A largest step of 10 ps reads codes 0.26 to 0.40 ps later than 5 ps, steps within 0.09 ps, for
     27 % less CPU a step; 15 ps read 0.8 ps later and was not taken.

  The deserialisers and their load cell in the sweep's deck cost 85 % more CPU a step, so only the
  first and last parts carry them, with PRBS7 at the samplers in the hand-off spans; the middle parts
  carry the load cell and each deserialiser's CKB input inverter, which moves no code's figures by more
  than 0.02 ps, and measure the strobe either side of the top bit's change, as the hand-off bench did
  (tt: 736 and 257 ps below, 202 and 798 ps above, against 745, 255, 205 and 792). The hand-off
  figures at ss_cold are within 1 to 17 ps of the old bench's, the rest of the difference being CK now
  arriving through the channel. The four parts hold 311 ns of transient against 203 ns in one run, and
  with the whole cells in two of them the sweep costs 375 to 416 CPU s a corner, more than the one run
  did: the longest part stays under the cap, the block runs' budget does not.
- A code held from the start reads differently from the same code reached in a sweep: at ss_cold code
  48 held from time zero reads 857.9 to 859.8 ps, against 866.7 to 868.3 ps in sweeps. The lane's read
  decks hold their code from the start, so the model's instant, taken from the sweep, may sit up to
  about 9 ps from the read's. The floating sources of the trim's idle unit pairs are the cause, and
  holding them while their pairs are off is the next step for the trim.
- The whole run on commit b5081eb, the first with benches that share no results, passed in 43.8
  minutes of wall time (README) and cost 276 CPU minutes here against 229 on dfdb837. The benches
  left alone cost 14 % more CPU seconds than on dfdb837 under this run's heavier load, at a ratio of
  2.72 to the run on ae3be04. Bench ``model`` now pays for its own block runs (773 to 863 CPU s a
  corner), and in both benches the trim sweep in four parts costs 505 to 615 s, against 303 to 331 s
  for the one run, because of the 108 ns that the replays and the hand-off spans add and the whole
  deserialisers in two parts. The code run, the shorter training and the two benches that left the
  run took back less than that. Every budget is missed (results table, CPU budgets): the lane 99.8
  minutes against 45, bench model 41.8 against 15, the block runs 41.6 against 15, the other benches
  225.9 against 180 and the whole run 752 against 420. The next step is to keep the whole
  deserialisers out of the sweep's long parts, in short parts that hold only the end codes' spans.
- The extracted sections, in the whole run on commit 1274efa, cost the line's benches more: bench
  section 34 to 123 CPU s a corner against 11 to 78 on commit b5081eb, bench delay_loop 190 to 222
  against 159 to 166 at the slow and fast corners, the lane 1930 to 2218 against 1910 to 2199. Each
  section's four tail diffusions a side are four devices in the extracted netlist, 72 more MOSFETs a
  section than the schematic's m=4 instances, and the wiring adds about 380 capacitors a section. The
  whole run took 46.6 minutes of wall time on 8 cores.
- The first sampler replay at the trim's ends (eight codes, every recorded point as a PWL point, the
  whole deck's length) cost 1043 and 1135 CPU s a deck at ss_cold on a loaded machine, because the
  simulator stopped at every point of every moved clock. Points within 0.1 mV of a straight line (2 mV
  on CK, under 0.2 ps of an edge) are now dropped, the recording is cut to the compared bits, and four
  codes are replayed. The whole run on commit 0467c13 gives 576 to 616 CPU s a corner for both decks,
  and bench delay_loop 256 to 287 CPU s a corner and 168 to 174 s a mismatch sample with the channel
  of its read drive, against 101 to 122 and 70 to 78 s before.
- The whole run on commit de69a1d took 106.7 minutes here (spec about 76, faults 30.5), and the same
  work on commit 5a0fa5c took 134.1 minutes under a heavier load, past the 120 that CI allows. Two
  parts set it: the planted combiner fault reran bench ``model`` at all four corners of
  ``read_eye_width``, two at a time (1820 s), and the lane's sampler replay at the trim's ends cost 576
  to 616 CPU s a deck, as much as a read deck. Three cuts, each checked by a run:

  - The combiner fault is judged on ``eye_estimate``, a model row at ss_hot and ss_cold, so the fault
    reruns bench ``model`` at two corners side by side. With the fault in, that run on de69a1d gave
    66.2 and 78.3 mVppd there against the row's 150.
  - The replay takes the trim's end codes 0 and 63 only, which the rows judge. On the tt recording of
    read deck 0 from the run on de69a1d, codes 0 and 63 alone cost 185 CPU s against 717 s with codes
    1 and 62 as well, with the same counts of wrong decisions at 0 and 63 (56 and 53).
  - Bench ``serialiser`` loads its output with the idle legs merged into one instance of each kind
    (m=6 and m=4), as the write deck does: 117 CPU s against 244 s at tt, with every figure the same.

  The whole run on commit 0e99b92 with these cuts took 90.4 minutes (4698 s of spec, 609 s of faults)
  on a slot where benches impedance and logic cost 1.15 times as much as in the run on de69a1d. In it
  bench section at ss_cold and ff_cold started last and ended four minutes after the model, so its rows
  now come before the serialiser's. The whole run on commit c0301dd took 78.2 minutes (3992 s of spec,
  597 s of faults, impedance and logic at 0.91 times their cost on de69a1d), with every row and corner
  of values.csv the same in all three runs.
