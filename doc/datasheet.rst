Koltap datasheet
================

Koltap is one data bit of a GDDR-style memory interface on SKY130 at VDD = VDDQ = 1.8 V +-5 %, for
junction temperatures from -40 to 125 C. It carries POD NRZ at 2 Gb/s with a forwarded 1 GHz clock,
equalises reads with a 3-tap analog FIR whose tap spacing a delay loop locks to one UI, and drives
writes through calibrated 240 ohm legs.

Every figure on this page is from the schematic, with junction areas and estimated wire loads. Nothing
is drawn or extracted yet. Each figure names its bench. The lane figures at tt come from ``signoff sim
signoff/koltap.toml lane --corner tt`` on the commit that carries this page, and the rest from the
whole ``signoff run`` of the commit before it, whose only circuit change since is the four-cell clock
section, which none of those benches drives.
Corners are those of the specification: tt (1.80 V, 27 C), ss_hot (1.71 V, 125 C), ss_cold
(1.71 V, -40 C) and ff_cold (1.89 V, -40 C), with poly and MIM at their high corner for ss and low
corner for ff.

Lane
----

The lane runs a 127-bit PRBS7 write and a 127-bit PRBS7 read side by side, every block as
transistors, through the channel with its two aggressors. The read compares the deserialiser outputs,
in the hand-off order given below, with the bits sent. It uses preset codes, because the logic that
adapts them is not built yet.

.. list-table::
   :header-rows: 1

   * - figure (bench ``lane``, tt)
     - value
   * - errors, write plus read
     - 1 (0 write, 1 read)
   * - bits compared
     - 254
   * - write eye at the DRAM pad over 0.5 UI
     - 63.6 mV
   * - combiner eye over 0.5 UI at the tracked instant
     - -278.4 mVppd
   * - tracked sampling instant less the eye centre
     - 0.062 UI
   * - word hand-off setup and hold
     - 454 ps, 468 ps
   * - Vctrl from the lane's own lock
     - 1.167 V
   * - CPU time of the whole bench, lock included
     - 38.6 min

Away from tt the lane uses the same tt codes. In the run with the seven-cell clock section it made no
write error at ss_hot (60.5 mV write eye) but read errors there, the deserialiser stream did not align
at ss_cold, and at ff_cold its own lock from the fixed start had not settled in 350 ns. Those rows are
open.

The preset codes come from our own block runs at tt. The pull-down and pull-up codes (13 and 19) are
the replica codes of bench ``zq_range`` at tt, next to the 14 and 20 that bench ``impedance`` finds. The
main tap is at full scale. The pre and post codes (12 and 20) were set by hand from an early read run at
tt whose combiner output decided every bit correctly. ``python -m koltap.taps`` searches these two codes
on a lane run's tap waveforms at the tracked sampling instants, with the gains of bench ``combiner_dc``;
on the run with the seven-cell clock section it found no open eye, because those instants sat 0.45 UI
off the eye, so it has not set the codes yet.


.. list-table::
   :header-rows: 1

   * - code
     - pre
     - main
     - post
     - offset
     - swing
     - pull-down
     - pull-up
   * - value
     - 12
     - 63
     - 20
     - 0
     - 24
     - 13
     - 19

Hand-off order
--------------

CK samples even bits and CKB samples odd bits. The odd stream is retimed onto CK by a half-cycle latch,
and the three deserialisers shift on CKB, so at each shift the pair is (even k, odd k-1). A word of the
even and odd deserialisers in line order is odd q0, even q0, odd q1, even q1, odd q2, even q2, odd q3,
even q3, q0 being the oldest bit of each. The error stream follows the even stream. The bench's
250 MHz clock takes the words on its rising edge. The gearbox must use this order.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - ports
     - operating point at tt
   * - ``vref_gen``
     - vref vdd vss
     - ten equal high-poly units, 45 kohm, VREF = 0.700 VDDQ, 0.072 mW
   * - ``ser8``
     - d0..d7 ck1g ck1gb ck500 ck250 q vdd vss
     - static CMOS, two 4:1 trees and a 2:1 transmission-gate mux, d0 leaves first, 0.53 mW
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
     - poly attenuator to 0.7 VDDQ into a degenerated lvt pair, gain 0.277, output CM VDD - 0.39 V, 1.82 mW
   * - ``clock_rx``
     - wckp wckn outp outn ibias vdd vss
     - the preamp's stage with a differential input and 61 ohm poly termination on each line
   * - ``delay_cell``
     - inp inn outp outn vctrl nbias vdd vss
     - lvt pair, 830 ohm poly loads, 266 uA tail, pfet varactors; eight cells a section, 3.8 mW a section
   * - ``cgm_bias``
     - nbias ibias vdd vss
     - a replica cell servoed to unity gain on the load's poly type, 0.67 mW shared by every section
   * - ``phase_detector``
     - refp refn dlyp dlyn vctrl dll_lock ibias vdd vss
     - two Gilbert cells with swapped inputs, amplifier into 360 ohm + 1 pF, lock window 0.35 to 0.9 VDDQ
   * - ``combiner``
     - pre, main and post pairs, cpre/cmain/cpost/coff 0..5, outp outn ibias vdd vss
     - main gain 1.85 at code 63, side full scale 0.415 of main, offset DAC two's complement 1.27 mV a step, 3.26 mW
   * - ``swing_ref``
     - csw0..5 cmsensep cmsensen refp refn refcm ibias vdd vss
     - Vsw 0 to 402 mV in 6.38 mV steps, CM tracks within 2.4 mV, 0.63 mW
   * - ``sampler``
     - inp inn thp thn ck q qb vdd vss
     - StrongARM with threshold pair, NOR SR latch, 0.45 mW at 1 GHz
   * - ``retime_latch``
     - d ck q vdd vss
     - transparent while CK is high
   * - ``deser4``
     - d ck ck500 ck250 q0..q3 vdd vss
     - shift register on ``ck`` (wired to CKB), word register on ck250; ck500 unused
   * - ``clock_buffer``
     - inp inn ckp ckn vdd vss
     - CML input pair, push-pull mirrors, one inverter a side, 1.79 mW

Bias inputs named ``ibias`` take 20 uA from the chip's reference, which the benches supply as an ideal
current source. It is the only ideal source at the IP's boundary. The levels above the leaves are
``delay_section`` (eight cells), ``delay_line`` (two sections and a 22 fF pad on the post output),
``clock_section`` (seven cells), ``dll_replica``, ``rx_bit``, ``tx_driver`` and ``tx_bit`` in
``circuits/top``.

Block figures
-------------

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - channel loss at 1 GHz, dB (``channel``)
     - 10.25
     -
     -
     -
     - 10 to 10.5
   * - VREF over VDDQ (``vref``)
     - 0.70002
     - 0.70011
     - 0.70001
     - 0.69999
     - 0.6965 to 0.7035
   * - preamp gain (``preamp_dc``)
     - 0.277
     - 0.282
     - 0.290
     - 0.274
     - 0.2 to 0.4
   * - preamp nonlinearity over 0.62 to 1.89 V, % (``preamp_dc``)
     - 0.56
     - 1.41
     - 1.34
     - 0.19
     - 3
   * - preamp bandwidth, GHz (``preamp_ac``)
     - 2.77
     - 2.25
     - 2.66
     - 3.07
     - 2
   * - calibration-mode DQ leakage, mV (``preamp_cal``)
     - 0.009
     - 0.173
     - 0.000
     - 0.001
     - 1
   * - section delay at Vctrl = 0 and VDD, ps (``delay_loop_range``)
     - 678, 324
     - 776, 418
     - 745, 377
     - 580, 285
     - 100 to 900
   * - tap spacing pre to main, main to post, ps (``delay_loop``)
     - 506.8, 501.2
     - 502.3, 493.5
     - 521.9, 516.1
     - no value, see below
     - 475 to 525
   * - lock time from a discharged filter, ns (``delay_loop``)
     - 424
     - 436
     - 420
     - over 800
     -
   * - Vctrl ripple, mV pp (``delay_loop``)
     - 2.8
     - 3.0
     - 3.0
     -
     - 10
   * - dll_lock with the clock stopped, V (``delay_loop_stopped``)
     -
     - 0.00002
     -
     - 0.0000002
     - 0.2
   * - FIR boost at 1 GHz, every code 63, dB (``fir``)
     - 12.93
     - 13.58
     - 13.14
     -
     - 12 at the slow corner
   * - FIR DC gain, every code 63 (``fir``)
     - 0.096
     - 0.079
     - 0.117
     -
     - above 0
   * - combiner main gain at code 63 (``combiner_dc``)
     - 1.85
     - 1.72
     - 1.99
     - 1.99
     - 1.5 to 2.5
   * - combiner gain error at 400 mV out, % (``combiner_dc``)
     - 4.2
     - 3.4
     - 3.1
     - 5.9
     - 5
   * - swing reference CM tracking, mV (``swing_ref_dc``)
     - 2.4
     - 6.7
     - 2.8
     - 1.4
     - 10
   * - sampler time to resolve 2 mV, ps (``sampler_res``)
     - 327
     - 434
     - 392
     - 237
     - 500
   * - sampler aperture, ps (``sampler_res``)
     - -0.4
     - 12.1
     - 7.4
     - -9.0
     -
   * - raw slicer offset, 3 sigma of 20 samples at tt, mV (``slicer``)
     - 15.9
     -
     -
     -
     - 20
   * - clock buffer delay, ps (``clock_buffer``)
     - 242
     - 307
     - 301
     - 156
     -
   * - clock buffer duty error, ps (``clock_buffer``)
     - 5.7
     - 16.7
     - 18.3
     - 24.7
     - 10
   * - deserialiser hand-off setup and hold, ps (``deser_handoff``)
     - 417, 543
     - 321, 638
     - 323, 628
     - 520, 438
     - 250
   * - serialiser jitter, ps pp, and power, mW (``serialiser``)
     - 4.1, 0.53
     -
     -
     -
     - 10, 1
   * - replica code spare at each end, LSB, pull-down and pull-up (``zq_range``)
     - 13, 19
     - 6, 12
     - 17, 26
     - 4, 8
     - 3
   * - driver pull-down, least and greatest over 0.72 to 1.26 V, ohm (``impedance``)
     - 39.7 to 40.2
     - 39.8 to 40.0
     - 39.6 to 40.1
     - 37.4 to 39.7
     - 36 to 44
   * - termination, least and greatest, ohm (``impedance``)
     - 58.3 to 60.2
     - 59.2 to 59.8
     - 58.4 to 59.7
     - 56.8 to 61.3
     - 54 to 66

The impedance figures use a Python stand-in for the logic's ZQ search (both comparator input orders,
mean code). Under mismatch at tt the sampler used as comparator found no flip at a 0.9 V common mode
in some samples, so those rows are open. Under mismatch the phase detector's offset moves the lock by
up to about 100 ps (``delay_loop`` with six samples at tt gave 443 to 602 ps), so the mismatch rows of
the tap spacing are open too. At ff_cold the loop from a discharged filter has not settled within
800 ns: the pfet varactors' flat region below 1.2 V leaves its final approach slow (Vctrl still rising
about 2 mV in 10 ns), so ``delay_loop`` gives no tap spacing there.

Energy
------

The receiver, clock path and delay loop draw 39.2 pJ/bit at tt over the read
(bench ``lane``, its own supply source, the DQ termination legs excluded, the replica loop and clock
path counted whole), against the stretch goal of 10 pJ/bit. The figure includes the forwarded clock's
61 ohm terminations, which sit inside ``clock_rx`` and carry roughly 10 mA a line against the 40 ohm
bench driver, so they alone are near half of it. Shared by the eight bits of a byte lane, the
replica loop (a preamp, a section, the detector and a combiner copy as load) and the clock path
(receiver, four-cell section, buffer) cost less per bit, but they were not measured apart. The block
budgets behind it: preamp 1.8 mW, each section 3.8 mW (three in the data path and replica, half a
section in the clock path), bias 0.67 mW, combiner 3.3 mW, swing reference 0.6 mW, three samplers
1.3 mW, clock buffer 1.8 mW, clock receiver 1.8 mW plus its termination.
