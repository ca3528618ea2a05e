Koltap datasheet
================

Koltap is one data bit of a GDDR-style memory interface on SKY130 at VDD = VDDQ = 1.8 V +-5 %, for
junction temperatures from -40 to 125 C. It carries POD NRZ at 2 Gb/s with a forwarded 1 GHz clock,
equalises reads with a 3-tap analog FIR whose tap spacing a delay loop locks to one UI, and drives
writes through calibrated 240 ohm legs.

Every figure of the specification's rows and of our own rows is in the generated results table
("Results", ``doc/results.rst``), written by ``python -m koltap.results`` from the report of one whole
``signoff run`` and naming its commit. This page describes the design and cites that table by row
name. Figures that appear here and not there name their own run. The delay section, both in the
tapped line and in the loop's replica, is simulated as extracted from its layout. Every other block is
the schematic with junction areas and estimated wire loads. Corners are
those of the specification: tt (1.80 V, 27 C), ss_hot (1.71 V, 125 C), ss_cold (1.71 V, -40 C) and
ff_cold (1.89 V, -40 C), with poly and MIM at their high corner for ss and low corner for ff.

Lane
----

Bench ``lane`` runs at each corner, every block of the data and clock paths as transistors:

- the block runs of the model (section Model below) at the lane's own lock of the delay loop, with
  the trim swept over all 64 codes;
- the logic's ZQ search against the transistor comparator, beside the block runs;
- the logic from reset on the model at that corner, for every bit's codes and the trim code;
- a 127-bit PRBS7 write through ``ser8``, the merged driver legs, pad and channel to the DRAM bench,
  with both aggressors on other PRBS phases;
- the 127-bit PRBS7 read in two decks of 64 and 63 compared bits, each with ten lead bits, the
  channel's flight time and the chain's latency as fill, Vctrl held on the loop filter's own capacitor
  at the value of the lane's lock, and the deserialiser outputs compared bit by bit in the hand-off
  order below.

The write, read and trim decks carry the channel as modal lines, three for DQ and its aggressors and
two for the WCK pair. Each mode is a chain of lossless T lines with the conductor and dielectric loss
lumped every 150 ps between them, behind a lossless transform of controlled sources. The package and
balls are those of the ladder. DQ and WCK together hold 5,188 unknowns, against 14,250 for the RLGC
ladder, which stays the reference of bench ``channel``. Both netlists are written by
``python -m koltap.channel`` (``build/channel/channel.sp`` and ``build/channel/ladder.sp``), and the
channel tests hold the victim, far-end crosstalk and WCK pulses of the modal lines within 2 % of the
FFT of the line model's S parameters.

Every DRAM source of a read deck (DQ, both aggressors, WCK_T and WCK_C) starts at its mean level and
moves to its first level with its first edge, and the WCK pads carry their 200 fF. A source started at
a rail holds this lossy, DC-coupled channel out of balance for tens of ns. The lane prints
``ck_settle_ui``, the largest distance of a compared sampling instant from its read deck's settled
phase (the mean phase of the deck's last 16 instants of the same clock edge), which row ``ck_settle``
holds at 0.02 UI. The DRAM bench launches WCK with its edges at the centre of DQ's bits. Read training
is verified for that phase only. With DQ's edges on WCK's, the passing trim codes at ff_cold run past
code 63 and training fails.

The codes come from the logic. The lane runs the byte-lane logic from reset on its own model at its
corner (section Logic below) and takes bit 0's tap, swing and offset codes and the shared trim code
from it. The model is given the offsets of the transistor bit that the lane simulates, which carries
no random mismatch, so the offset code corrects what the transistors carry. The driver and termination
codes come from the logic's ZQ search at the corner, stepped against the transistor comparator's
decisions as bench ``impedance`` does, and serve both the write and the read decks. The lane prints
every bit's codes (bit 0's, and the least and greatest over the eight bits), the model's own searched
codes for comparison, the trim code, the tracked instant against the eye centre with that code (row
``sampling_instant``) and with the tt code (``sampling_offset_tt_code_ui``, from the corner's own
per-code delays), the noise-free sampling margin of the transistor eye (``sampling_margin_ui``, the
tracked instant to the nearer edge of the 127-bit eye), the word hand-off margins, the read energy and
the CPU time of each of its runs. It then runs the model on the same 127-bit PRBS7, bit 0's codes and
the trim code, noise-free, and prints the model's eye height and margin against the transistors'
(``model_eye_error_pct`` and ``model_margin_error_pct``).

Read training fails when its longest passing run touches code 0 or 63, so the lane checks the
transistor eye at the trim's ends. For each read deck it replays the receive bit's sampler on the
deck's own recorded combiner output and reference common mode, clocked by the deck's own CK and CKB
moved by the trim sweep's delay from the trained code to codes 0 and 63, with the input moved
by plus and then minus ``MARGIN`` (8 offset LSBs, its reset value) as the offset DAC moves it in
training. ``window_errors_0`` and ``window_errors_63`` count the wrong decisions at each code over both
decks and both moves (254 decisions), and rows ``read_window_low_end`` and ``read_window_high_end``
require at least one at codes 0 and 63. The recorded node voltages are ideal sources, since they
already carry the combiner's output impedance and the samplers' load. We checked the replay against
full read decks at ss_cold at codes 0, 2, 38 and 41 on commit 2e39ea7: both passed at 0, 2 and 38 and
both failed at 41 (19 wrong decisions replayed, 14 read). The sweep's delay differences were within
5.6 ps of those read runs' CK moves.

The lane also prints the tap spacing of its own read (``read_pre_main_ps`` and ``read_main_post_ps``,
the mean delay of the compared bits' edges from one tap to the next over both decks).

Every figure the lane printed at each corner is in the results table, section "Figures of bench lane",
from the same whole run as the rows.

The lane's tt code (``TT_TRIM_CODE`` in ``koltap/lane.py``) is the code that the tt lane trains, so
``sampling_offset_tt_code_ui`` shows how far the instant moves over the corners at one fixed code,
which the trim must take back, because the converter and inverter are not tracked by Vctrl. The
constant must follow the tt trained code, and the table shows whether it does (``trim_code`` at tt).

Model
-----

Bench ``model`` runs the lane's own lock of the delay loop from the preset and then, side by side at
that Vctrl, the block runs below. The results go to ``blocks.json`` in the run folder, and
``koltap/model.py`` builds the lane's statistical eye from them.

Each of benches ``lane`` and ``model`` makes its own lock, block, aperture and trim runs at its corner,
and no bench reads what another wrote or keeps anything between runs. Both take the trim sweep of all
64 codes, so the lane picks its code from the same choice as the model. In bench ``model`` the block
runs have a lower scheduling priority than the trim parts, which are the longest runs after the lock;
that changes no result. Each bench prints the CPU seconds of its lock, aperture, block and trim runs,
and of its longest trim part.

The trim sweep runs in four transients side by side. A code's delay depends on the history of the
interpolator's unit pairs that the code leaves without current, whose sources float, so each part after
the first starts on code 0, steps through the segment change before its first code and the code before
it, and only then measures. The code that two parts share must read alike within 2 ps. The first and
last parts carry the three deserialisers and their load cell, with PRBS7 at the samplers and the bench's
250 MHz capture clock, and measure the hand-off at codes 0 and 63 (section Word hand-off). The two
middle parts carry each deserialiser and the load cell as its CKB input inverter, which moves no code's
figures by more than 0.02 ps for 85 % less CPU a step in those cells.

.. list-table::
   :header-rows: 1

   * - block run
     - what the model takes from it
   * - operating point and AC of the receive bit behind the calibrated termination
     - the pad's load admittance, the pad levels with the DRAM driver at 0 and at VDD, and VREF
   * - the channel model (``koltap/channel.py``) into that load
     - the victim's pulse and both aggressors' crosstalk pulses at the DQ pad
   * - small-signal runs at several codes of each tap, the offset DAC and the swing DAC
     - the combiner's gain per tap and code, the offset DAC's step and Vsw per swing code
   * - a 62-bit PRBS transient whose pad waveform is the channel's, through 40 ohm, with WCK running
       at 1 GHz from an ideal bench driver through 40 ohm (WCK_T rising at the bits' centres at the
       pad, trim code 32), so that the samplers load the combiner as they do in a read
     - FIRs fitted by least squares for the preamp (pad less VREF to the pre tap), each section and
       the combiner, at the data's own swing
   * - the clock path through the WCK channel, every trim code in one transient, each held 2.75 to
       4 ns by the number of code bits that change into it
     - the delay from the WCK pad to CK per code, the CK to CKB spacing and the converter's delay
   * - one sampler clocked at 1 GHz with a sliding input step
     - the sampler's aperture

The model composes the pulses through the fitted chain. Bench ``model`` then runs the logic from reset
on it for 60,000 words and evaluates the eye at the codes the logic reached, each bit at its own tap
and offset codes and the shared trim code. The model's own code search (the widest least opening of
the noise-free PRBS7 eye over 0.5 UI, main at full scale or the widest face, pre + post at most twice
main) stays for row ``eye_estimate`` and for comparison, printed as ``searched_*_code``. It refuses a
trim sweep whose delay does not rise with every code.

The figures of rows ``read_eye_width`` and ``sampling_margin`` are estimates at a BER of 1e-12, not
measured error rates. They assume:

- 4 ps rms Gaussian jitter on the shared clock;
- 2 mV rms Gaussian noise at DQ against VREF, white from DC to 1 GHz, referred to the combiner
  output through the chain at each bit's codes;
- independent random data on the victim and on each bit's two aggressors, every cursor convolved
  exactly;
- raw sampler offsets drawn with a fixed seed from sigma = 6.7 mV at the combiner output (the
  specification's bound of 20 mV at 3 sigma), and the chain's own offset from the fits' intercepts at
  each bit's codes. The offset DAC code is the logic's, found with the even and then the odd sampler
  and the mean code loaded, so each sampler keeps the residual of its own raw offset against that code,
  and the raw 20 mV goes on top in the worse direction.

Two limits of the model are known, both from replaying the read waveforms of the whole run on commit
442e644 through the fitted FIRs (design failures, Read gain and the eye estimate). The combiner is
fitted at one code setting and scaled to others by its small-signal gain per code, which puts its eye
up to 20 % off where the searched codes lie far from the fitted ones. The pad levels come from a run
that drives the pad without the channel, which sets the model's low level 63 to 69 mV under the
lane's and so moves its eye against the sampler threshold. At ff_cold the model's eye is 31.4 % above
the transistors' in the whole run on commit de69a1d (row ``model_eye_agreement``), so its
``read_eye_width`` and ``sampling_margin`` there are not backed by the transistor eye, which is
64.5 mVppd over 0.5 UI (results table, section "Figures of bench lane"). The model's sampling instant
is also about 15 ps early, because the aperture run drives CK with a quarter of the clock buffer's
edge time (design failures, Read training at the trim's ends).

The eight bits of the byte lane share the channel construction and the clock and differ in their
samplers' offsets, so each figure is the worst of eight bits and two samplers. The results table gives
both rows at every corner and the model's own figures (codes, fit errors, block gains) under bench
``model``. The statistical eye and the bathtub at ss_cold are in ``doc/plots``.

The model gives the logic its samplers' decisions word by word (``model.LaneStream``): each bit's
sixteen data decisions and eight error decisions in the hand-off order, from the tap, swing, offset and
trim codes that the logic drives, with one word of latency, noise, jitter and the raw offsets. It
keeps the line's history between calls and works out only each word's new decisions, and applies no
offset trim of its own. Bench ``model`` prints its cost as ``stream_cpu_s_per_kword``.

Logic
-----

The byte-lane logic in ``rtl/`` serves eight bits and the clock and trim they share. It is synthesisable
SystemVerilog on the 125 MHz word clock, with the gearbox's beat side on the bench's 250 MHz clock. The
register map is in ``doc/registers.rst``.

.. list-table::
   :header-rows: 1

   * - module
     - function
   * - ``koltap_gearbox``
     - per bit: two beats of the three deserialisers to a 16-bit word in line order and 8 error
       samples, and a 16-bit word to two 8-bit beats for ``ser8``
   * - ``koltap_prbs7``
     - per bit: PRBS7 generator, and a self-synchronising checker that predicts each bit from the seven
       before it, so an isolated line error counts 3
   * - ``koltap_adapt``
     - per bit: sign-sign LMS of the pre, post and swing codes from the error sampler on even bits that
       are ones, a majority vote per word, 12-bit counters moving 2^step a vote, the 6 MSBs as the code,
       pre + post held at or below twice main
   * - ``koltap_zq_cal``
     - pull-up against the 240 ohm resistor, then pull-down against a pull-up replica, each walked one
       code a comparison from code 32 with the comparator direct and then exchanged, the mean code taken
   * - ``koltap_offset_cal``
     - per bit, with the preamp on VREF: the offset code walked to the even sampler's flip, then the odd
       sampler's, the mean loaded
   * - ``koltap_phase_train``
     - the shared trim over all 64 codes, each checked with the threshold offset both ways, set to the
       centre of the longest unbroken passing run, failing where that run touches code 0 or 63;
       retraining over 8 codes each way only while granted
   * - ``koltap_sequencer``
     - release of the Vctrl preset, ZQ, ``dll_lock`` held for a counted number of word clocks, offset
       calibration, adaptation at trim code 32, read training, adaptation, read training, offset
       calibration at the adapted codes, done; a time-out on every step and a fail state that keeps the
       step that failed
   * - ``koltap_regs``
     - codes, overrides, word counts, time-outs, status, error counts, the pass map and the retraining
       request and grant on a simple synchronous bus

Bench ``logic`` runs the logic's cocotb bench on Icarus. A wrapper turns each word of the model's
decisions back into deserialiser beats, and the bench wakes once a word to read the codes and give the
model's next word. The model is built from its compact tables of tt and ss_cold in ``tests/cases/``,
written by ``python -m koltap.model_tables`` from the block results of bench ``model`` at those
corners. The cases are training from reset at both corners (done, no PRBS error over 2,000 words after,
and a noise-free eye at the reached codes of at least 80 % of that at the model's own searched codes),
read training on a stand-in stream with the passing window near each end of the trim, with two
passing runs and touching either end, a granted retraining that follows a drift of 5 codes, user data
with no grant in which no code moves, ZQ with the resistor open and shorted, ``dll_lock`` that never
rises and one that drops during a short ZQ, injected PRBS errors, the gearbox's bit order both ways and
register access. The reset test starts every register unknown and counts the output bits still X or Z
after reset. The bench prints ``failures``, ``unknown_outputs`` and each failed case, and rows
``logic_bench`` and ``logic_reset`` hold the first two at 0. The planted fault
``tests/faults/adapt_majority_threshold.patch`` compares each loop's up votes with the whole vote count
instead of half of it, and the training cases catch it.

Bench ``model`` runs the same logic from reset on its own model at its corner for 60,000 words and
prints ``adapt_word_clocks``, the first word clock after which every code of every bit (tap, swing,
offset) and the trim code stay within one LSB of their final values, which row ``adaptation_time``
holds. Training moves the trim and the offset codes until the sequence is done, so the figure is about
the word at which training ends. The results table gives it at every corner with the codes reached.

Hand-off order
--------------

CK samples even bits and CKB samples odd bits. The odd stream is retimed onto CK by a half-cycle latch,
and the three deserialisers shift on CKB, so at each shift the pair is (even k, odd k-1). A word of the
even and odd deserialisers in line order is odd q0, even q0, odd q1, even q1, odd q2, even q2, odd q3,
even q3, q0 being the oldest bit of each. The error stream follows the even stream. The bench's
250 MHz clock takes the words on its rising edge. The gearbox uses this order, and the logic bench checks it.

Sampling instant against temperature
------------------------------------

Read training sets the trim code once, and the code is then held while the junction temperature
moves. Vctrl keeps the cells of both paths on the main tap, but the clock receiver, the converter and
inverter, the preamp, the combiner and the samplers are not tracked. Bench ``drift`` measures how far
the sampling instant moves against the eye centre between -40 and 125 C at one trim code, at the
process and supply of the corner it runs at. It has no bound and gates nothing, so it is not part of
the whole run: ``make drift`` runs it at tt, ss_cold and ff_cold, because ss_hot has the process and
supply of ss_cold and the bench sets both temperatures itself, and writes the table below from those
runs, failed ones too. Its figure sets the interval at which the sequencer retrains the read phase.

At each of the two temperatures the bench runs:

- the lane's own lock of the delay loop from the preset;
- one deck with the clock path and the data path of the receive bit, Vctrl held on the loop filter's
  capacitor at that lock, the trim at the middle code (32 of 64), the tap codes at the preset tap
  loads (pre 8, main 63, post 24) and the driver's pull-up legs as the termination;
- the lane's sampler aperture deck.

The DRAM bench drives DQ (40 bits of the PRBS7) and the WCK pair onto the pads through 40 ohm, with no
channel, because the figure is a difference between two temperatures on the same bench. Each deck
takes its temperature from a ``.temp`` card placed after the corner's own, and the bench checks in
every ngspice log that the analysis ran at that temperature.

The instant is the CK rising edge after the WCK pad's rising crossing, plus the sampler's aperture at
the same temperature. The eye centre is the mean phase of the combiner output's zero crossings after
the same WCK crossings, plus half a UI. On the tt waveforms the centre of the widest opening lay within
0.5 ps of it at both temperatures. ``drift_ui`` is the instant less the eye centre at 125 C, less the
same at -40 C.

.. include:: drift.rst

Word hand-off
-------------

Each deserialiser holds its word for 4 ns in a word register on CK, so the 250 MHz capture does not
see CK move as the trim code changes. The three word registers load together on one CK edge in four,
from a word clock that the load cell ``deser_load`` gates out of CK. The load cell samples ck250 on
CKB's rising edges while the trim code's top bit is clear, and on CK's while it is set, where CK has
moved by about half the trim's reach. Two more flops then place the load 1.5 cycles after the first
high sample, so the words change near the middle of the 4 ns between capture edges.

The word boundary follows ck250, so the bench's ck250 must keep its edges away from the strobe flops'
sampling instants at every corner and code. It rises ``WORD_PHASE`` (``koltap.deck``), 0.47 ns, after a
rising WCK crossing at the pad, modulo one WCK period, in the trim sweep and in the lane. That puts it in
the middle of a gap of about 230 ps that the strobe instants leave over the four corners. The value holds
for the trim's present reach and must be set again when the reach changes, from the strobe margins
that bench ``model`` prints.

Bench ``model`` measures the hand-off in the first and last parts of its trim sweep, at Vctrl held on
the loop filter at its own lock, with the clock path driven from the WCK bench source through the
channel, and the samplers, the retime latch, the load cell and the three deserialisers on PRBS7 at the
combiner output. The capture clock is placed before the run from the WCK source and the channel's
flight, and the run checks that it rises ``WORD_PHASE`` after the WCK pad crossing within 5 ps. The
data's bit centres sit in the middle of CK's phase at codes 0 and 63 over the four corners, about
150 ps from any bit boundary, and the bench checks every captured word whose bits were sampled clear
of a data edge and prints how many were not (``bits_unclear``). The figures are in the results table:
rows ``deser_setup_first`` to ``deser_hold_last`` and section "Figures of bench model" (schematic). The
flop after the strobe flop and the load enable are paths on one clock, whose hold is the clock to
output of the flop before them. The strobe alone at the two codes either side of the top bit's change
is no longer measured apart; the sweep's parts cross that change with the stand-in loads.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - ports
     - design
   * - ``vref_gen``
     - vref vdd vss
     - ten equal high-poly units, 45 kohm, VREF = 0.7 VDDQ
   * - ``ser8``
     - d0..d7 ck1g ck1gb ck500 ck250 q vdd vss
     - hand-written hierarchy of static latches, clocked-inverter muxes, 2:1 stages and a
       transmission-gate select on the 1 GHz level, d0 leaves first
   * - ``pod_leg_pd``
     - pad data en cal0..cal5 vdd vss
     - 180 ohm of high poly (75 % of the leg) and lvt segments at L = 0.3 um, on when data = 0 and en = 1
   * - ``pod_leg_pu``
     - pad data en odt cal0..cal5 vdd vss
     - 168 ohm of high poly (70 %) and pfet segments, on when data and en, or odt
   * - ``zq_ref``
     - vhalf vdd vss
     - 2 x 12 kohm xhigh poly with MIM to both rails
   * - ``preamp``
     - dq vref outp outn ibias cal vdd vss
     - poly attenuator to 0.7 VDDQ into a degenerated lvt pair, 1.45 kohm with 40 fF across it
   * - ``clock_rx``
     - wckp wckn outp outn ibias vdd vss
     - the preamp's stage with a differential input and 61 ohm poly termination on each line
   * - ``delay_cell``
     - inp inn outp outn vctrl nbias vdd vss
     - lvt pair W 3 L 0.15, 2 kohm loads, split tail of four bias units a side with 1.2 kohm and
       85 fF between the sources (zero near 1.56 GHz), pfet varactors W 9.2 L 0.5 on Vctrl; twelve
       cells a section
   * - ``delay_section``
     - inp inn outp outn vctrl nbias vdd vss
     - twelve ``delay_cell`` in a row, drawn (see Drawn delay section), with no wire estimates in its
       schematic
   * - ``cgm_bias``
     - nbias ibias vdd vss
     - a replica cell with the same degeneration, servoed to unity gain on the load's poly type
   * - ``phase_detector``
     - refp refn dlyp dlyn chop preset vctrl dll_lock ibias vdd vss
     - two Gilbert cells behind equal input buffers, chopped at the input and output at 62.5 MHz,
       4 um2 quads and 256 um2 mirror devices, boost latch, phase-error flag, ``dll_lock`` as the Vctrl
       window AND the flag through a 10 ns filter
   * - ``loop_filter``
     - vctrl preset vdd vss
     - 360 ohm and 5 pF of kit parts, and the preset divider to 0.65 VDD that ``preset`` connects
   * - ``combiner``
     - pre, main and post pairs, cpre/cmain/cpost/coff 0..5, outp outn ibias vdd vss
     - 520 ohm loads, main tap 2.5 side units, dump pairs, signed offset DAC in two's complement
   * - ``swing_ref``
     - csw0..5 cmsensep cmsensen refp refn refcm ibias vdd vss
     - a tilted pair and 6-bit DAC into a combiner load copy, with its common-mode loop
   * - ``sampler``
     - inp inn thp thn ck q qb vdd vss
     - StrongARM with threshold pair and NOR SR latch
   * - ``retime_latch``
     - d ck q vdd vss
     - transparent while CK is high
   * - ``deser4``
     - d ck wclk wclkb q0..q3 vdd vss
     - shift register on ``ck`` (wired to CKB), word register on the word clock with clocked keepers
   * - ``deser_load``
     - ck ck250 msb wclk wclkb vdd vss
     - samples ck250 on CKB, or on CK with ``msb`` set, and gates CK into the word clock one cycle in four
   * - ``phase_trim``
     - ap an bp bn cp cn dp dn ep en outp outn ph0..ph5 vctrl nbias vdd vss
     - interpolator between five clock-section taps five cells apart, binary unit groups of 1, 2, 4
       and 8 with their own pair on every tap, ph4 and ph5 select the segment through a decoder, the
       cell's load and varactor
   * - ``clock_buffer``
     - inp inn ckp ckn nbias vdd vss
     - resistive gain stage and push-pull mirror stage on 16 bias units each, one inverter a side

Bias inputs named ``ibias`` take 20 uA from the chip's reference, which the benches supply as an ideal
current source. It is the only ideal source at the IP's boundary. The levels above the leaves are
``delay_line`` (two sections and an 84 fF pad on the post output), ``clock_section`` (twenty-nine
cells with 5 fF of estimated wire on each output, as extracted on the drawn cell, the first fed crossed,
and the trim), ``dll_replica`` (the bench clock's preamp copy, the replica section with copies of the
combiner's tap inputs, the phase detector and the loop filter), ``rx_bit``, ``tx_driver`` and ``tx_bit``
in ``circuits/top``. The lane and the block runs write merged copies of the driver leg cells (every
element at m=6 or m=4), because ngspice drops an instance m= on a kit subcircuit.

Drawn delay section
-------------------

``layout/delay_section.py`` draws the section with gdstk, and ``make layout`` writes
``build/layout/delay_section.gds``. The twelve cells sit side by side at a 9.4 um pitch, each mirrored
about its own centre, with the signal running left to right. From the vss rail up, every cell holds its
two tails (four W 2 um diffusions a side under one gate), the degeneration resistor lying across the
cell between the two sources, the input pair, four met2 tracks, the vdd rail, and a row with the three
load resistors in the middle, whose upper heads are strapped together, and a varactor at each side. The
85 fF MIM sits over the tails on met3 and met4, with its top plate on sp.

- Matching. The two halves of every device are mirror images about the cell centre, so the pair, the
  tails, the loads and the varactors match by symmetry. Odd cells take their positive input on the right
  half, so a cell's outputs run to the next cell's inputs on two tracks of equal length (within 1.8 um),
  and the MIM's top plate alternates sides.
- Wiring. A cell's outputs leave on the tracks of its own parity and the next cell's inputs arrive on
  the other pair, so that no two tracks of one height overlap. The drain line climbs 3.5 um on met1
  from the pair to its load's lower head, where a met1 jog reaches the varactor gate beside it.
- Taps. A p-tap strip lies under the vss rail, with p-taps beside every pair on met1 straps between the
  cells. The varactors of neighbouring cells share an n-well across their cell boundary, tied to Vctrl
  by an n-tap on the boundary.
- Room for the replica gain loop. The drawn outline keeps a 12 um strip free above the load row, across
  the section's width, for the amplitude detectors that the gain loop around the replica section will need.

``signoff/delay_section.toml`` judges the section alone: Magic's full rules and the kit's KLayout deck,
netgen LVS against ``circuits/delay_section.sp`` and ``circuits/delay_cell.sp``, extraction of the
capacitance, and rows ``section_tuning_ratio`` and ``section_lock_margin`` on bench ``section_drawn`` at
the four corners. That bench
chains two extracted sections, biases the tails from an ideal 72.5 uA reference through a diode of
one side's size, and measures from the first cell's output of section 1 to that of section 2. That
fixed reference runs the cells faster at ff_cold than the lane's constant-gm bias, so the lock margin
there is a bench figure, and the tuning ratio is the block's own. The checks, the block's area (``delay_section.area_um2``), its wiring capacitance
(``delay_section.wiring_fF``) and the row are in the results table, section "Drawn delay section". Its
layout fault draws the varactor gates without their mcon, and LVS finds the open gates.

.. image:: plots/layout_delay_section.png

Delay loop
----------

At power-up the logic holds ``preset`` high, which connects the loop filter to a kit divider at
0.65 VDD and parts the amplifier from Vctrl. By our estimate, not simulated, about 11 pF sit on Vctrl, so the
divider needs about 100 ns to settle. The sequencer releases the preset two word clocks after reset unless
``hold`` is set, so the loop starts from wherever the divider has brought Vctrl by then. At release the boost latch
speeds the first approach until the phase-error flag first reads a small error. ``dll_lock`` is high
only while Vctrl is inside its window and the filtered flag reads a small error. The chop clock is a
divide-by-8 of the 500 MHz bench clock; the benches supply it, and the preset release, from sources
through 100 ohm, standing in for the logic.

The replica section carries the loads of line section 1. A copy of the combiner's main tap input at
full code (157.5 side units) sits on its output, and a copy of the pre tap input with 14 of its 63
units on, the middle of the trained pre codes, on its input. Both are biased as the combiner biases its
taps, from their own 20 uA input ``ibias_tap`` (516 tail units of 2 uA, 1.03 mA by design), and drive
one copy of the combiner's 520 ohm load. The copies sit beside the replica, so its input and output
carry 10 and 5 fF of wire where line section 1 carries 30 and 15 fF. The detector's input buffers also
load both nodes. The benches lock ``dll_replica`` exactly as it is placed and hang no load of their own
on its nodes.

Bench ``delay_loop`` measures the tap spacing on data as a read delivers it. After the lock, a 127-bit
PRBS7 leaves the DRAM bench driver (40 ohm, 80 ps edges, 250 fF), crosses the DQ channel with both
aggressors on other phases of the same pattern, and reaches a pad with 60 ohm to VDD and 200 fF,
where the bit's pull-up legs and pad would be. Ten bits of the pattern go ahead of the measured ones
for their ISI history. Spacing is the mean delay of the same data edges from one tap to the next, with
the taps at codes 8, 63 and 24. An edge that closes before the next tap is left out, and the bench
gives no figure when more than a tenth of them close. The sections' delay follows the swing that they
carry, and a read leaves the preamp output near 300 mV pp where the replica's clock gives it 430 to
490 mV pp, so the line runs faster in a read than the replica locks it. The lock Vctrl, the tap spacing, the FIR boost and the trim range are in the results
table (sections "Figures of bench delay_loop", "Figures of bench fir" and "Figures of bench model").

Crossed corners
---------------

Each block's shortest bench was run once outside CI at crossings of the specification's ranges that no
locked corner holds (``make crossed``, configuration ``tests/crossed/koltap_crossed.toml``): ss_cold_high
(ss, 1.89 V, -40 C), ff_hot_low (ff, 1.71 V, 125 C), ss_hot_lowrc (ss, 1.71 V, 125 C, low poly and MIM)
and ff_cold_highrc (ff, 1.89 V, -40 C, high poly and MIM). vref, swing_ref_dc, slicer, sampler_res,
deser_handoff, zq_range, impedance and serialiser ran on commit 56730ba; preamp_dc, preamp_ac,
combiner_dc, delay_loop_range and section ran on commit 3dcb4e0, delay_loop_stopped on commit 57af923,
and clock_path, with the trim's first tap at the clock receiver, on commit 5385d1f. The lane is not a
block and was not run at these corners.
The deserialisers, the trim and the clock section were rebuilt after those runs and the channel
of the decks changed, so the figures of deser_handoff and clock_path below describe the earlier design.
They have not been run again at these corners.

.. list-table::
   :header-rows: 1

   * - bench, figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_lowrc
     - ff_cold_highrc
   * - vref, VREF over VDDQ
     - 0.70001
     - 0.70149
     - 0.70007
     - 0.70001
   * - swing_ref_dc, CM tracking, mV
     - 3.05
     - 4.97
     - 2.33
     - 2.90
   * - slicer, 3 sigma offset, mV (20 samples, then 6)
     - 14.97
     - 7.32
     - 6.15
     - 7.23
   * - sampler_res, time to resolve 2 mV, ps
     - 317
     - 320
     - 3292, missed
     - 237
   * - deser_handoff, setup and hold, ps
     - 391, 568
     - 452, 509
     - 348, 611
     - 504, 454
   * - zq_range, spare codes pull-down and pull-up, LSB
     - 15, 29
     - 14, 13
     - 17, 18
     - 13, 23
   * - impedance, driver and termination, ohm
     - 39.56 to 39.98, 58.83 to 59.94
     - 39.13 to 40.83, 57.18 to 60.31
     - 39.25 to 41.07, 57.60 to 60.43
     - 39.46 to 39.83, 58.78 to 59.96
   * - serialiser, jitter, ps pp
     - 1.75
     - 0.37
     - 3.78
     - 4.62
   * - preamp_dc, nonlinearity, %, and gain
     - 0.51, 0.338
     - 0.46, 0.301
     - 0.83, 0.300
     - 0.20, 0.320
   * - preamp_ac, bandwidth, GHz
     - 4.43
     - 3.35
     - 2.92
     - 5.25
   * - combiner_dc, main gain and error at 400 mV, %
     - 2.34, 2.07
     - 1.87, 5.49 (missed)
     - 1.73, 4.27
     - 2.64 (missed), 3.01
   * - delay_loop_range, delay at Vctrl 0 and VDD, ps
     - 861, 356 (fast end missed)
     - 694, 291
     - 741, 310
     - 814, 333
   * - section, loss dB, group-delay departure ps, DC gain
     - 0.47, -42.7, 1.17
     - 4.21, -31.6, 0.53
     - 3.89, -32.2, 0.72
     - 1.03, -41.3, 1.21
   * - clock_path, trim range and largest step, ps
     - 310.8, 13.69
     - no value
     - 333.4, 13.14
     - 317.3, 13.74
   * - clock_path, converter delay, ps, and CK duty error, ps
     - 355 to 358 (missed), 3.91
     - no value
     - 268 to 277, 13.26 (missed)
     - 243 to 247 (missed), 17.52 (missed)
   * - delay_loop_stopped, dll_lock stopped and with a phase error, V
     - 0.0015, 0.0000
     - 0.0005, 1.71 (missed)
     - 0.0009, 0.0000
     - 0.0010, 0.0000
   * - the same with the poly-threshold flag (commit 225ebd9), V
     - 0.0015, 0.0000
     - 0.0005, 0.0005
     - 0.0009, 0.0000
     - 0.0010, 0.0000

What failed at the crossed corners:

- The sampler does not resolve 2 mV within half a period at ss_hot_lowrc (it does at ss_hot, in 434 ps).
- The section's DC gain falls to 0.53 at ff_hot_low and 0.72 at ss_hot_lowrc, so the constant-gm bias
  does not hold gm R near one when the poly is low and the junction hot. Its loss at 1 GHz then
  exceeds 2.5 dB there too. The section's group delay misses at every crossed corner, as it does at
  the locked ones.
- The combiner's gain error at 400 mV is 5.49 % at ff_hot_low, and its main gain 2.64 at
  ff_cold_highrc.
- The section's fast end is 356 ps at ss_cold_high, against 350 ps.
- At ff_hot_low the filtered mixer output with the 250 MHz clock reached only about 22 mV, under the
  phase-error flag's threshold (n UT ln 2, about 33 mV at 125 C), so ``dll_lock`` stayed high with a
  large phase error. This is mended: the flag's threshold is now a poly drop (design failures, Chopped
  delay loop), and the row reads 0.5 mV there. The clock path's own lock there still ends with Vctrl
  moving in its final window after 250 ns, on commit 5385d1f as on 57af923, so that bench gives no value
  at ff_hot_low.
- The converter's delay leaves its window at ss_cold_high (359 ps) and ff_cold_highrc (243 ps), and the
  CK duty error is 13.4 and 17.4 ps at ss_hot_lowrc and ff_cold_highrc, as at the locked corners.

The others are not mended yet. They stand in the pending list under ``crossed_corners``.

Energy
------

Row ``read_energy`` (a stretch row) counts the receiver and clock path over the read from their own
supply source, the DQ termination legs excluded. The replica loop is held out of the read decks, so it
is not in that figure. The clock receiver's 61 ohm terminations carry roughly 10 mA a line against the
40 ohm bench driver and are a large share of it. Shared by the eight bits of a byte lane, the clock
path and the loop cost less per bit, but they were not measured apart, so the energy per bit with them
shared by eight bits is not given yet.

CPU time
--------

The CPU time of every bench at each corner and mismatch sample is in the results table, section
"Run times", from the same whole run. The lane and the model print the CPU time of each of their own
runs (lock, block runs, trim sweep, aperture, and for the lane both read decks and the write), and the
sections "Figures of bench lane" and "Figures of bench model"
list them. The lane's budget is 45 CPU minutes a corner with no run over 12, counted with the block
runs that it needs wherever they were made, and the pending item ``lane_cpu`` says whether it holds. The delay loop's corners are within their 10 minutes, but a mismatch sample is not
within its 3 (``loop_cpu``). The wall time of the whole clean-clone CI run is given in the README.
