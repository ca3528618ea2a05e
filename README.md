# Koltap

Koltap is one data bit (DQ) of a GDDR-style memory interface on SKY130 at 1.8 V. It carries
pseudo-open-drain NRZ at 2 Gb/s with a forwarded 1 GHz clock (WCK) sampled on both edges. The receiver
equalises with a 3-tap analog FIR whose tap spacing a delay loop locks to one UI, and the same control
voltage tunes a matched section in the clock path, so the sampling instant follows the main tap over
process, supply and temperature. The driver and termination are segmented 240 ohm legs with 6-bit
calibration codes. The byte-lane logic, in SystemVerilog, serves eight such bits and trains them: ZQ
calibration, offset calibration, sign-sign adaptation of each bit's taps and error-slicer swing, and
read training of the sampling-phase trim that the lane shares.

Every block is a hand-written ngspice subcircuit of kit devices, sized from gm/ID and delay tables
swept from the kit. The lane is simulated whole on transistors: a 127-bit PRBS7 write through the
serialiser, driver and channel, and a 127-bit PRBS7 read through the channel, receiver and clock path
to the deserialiser outputs, with every bit compared with those sent.

```
 WRITE  d[7:0] 250 MHz -> ser8 -> 6 PD legs + 4 PU legs -> pad 200 fF -> channel -> DRAM pad 250 fF, 60 ohm to VDDQ

 READ   DRAM 40 ohm, 80 ps -> channel -> pad 200 fF -+- 4 PU legs as 60 ohm termination
                                                     +- preamp (DQ against VREF = 0.7 VDDQ) -> section 1 -> section 2
                                                            pre tap --^          main tap --^      post tap --^
                                                        combiner (3 x 6-bit tap DACs, offset DAC) -> even, odd and error samplers
                                                        -> odd stream retimed onto CK -> 3 x deser4, words held 4 ns on CK
        WCK pair -> channel -> clock_rx -> 28-cell clock section (Vctrl) -> phase_trim (6 bits) -> clock_buffer -> CK, CKB
        500 MHz bench clock -> preamp copy -> replica section with tap copies -> phase_detector (chopped) -> loop_filter -> Vctrl

 LOGIC  8 x (gearbox 12 bits at 250 MHz -> 16-bit word and 8 error samples at 125 MHz, PRBS7, adaptation)
        + ZQ search, offset search, read training of the shared trim, sequencer, registers -> codes to every bit
```

A section is twelve CML cells with capacitive source degeneration and pfet varactors on Vctrl. It is
drawn by a gdstk script (`layout/delay_section.py`), checked in Magic, KLayout and netgen, and
simulated as extracted in the line and in the loop's replica. The
clock stays CML through a section of the same cells and a tap-select interpolator, and is converted to
CMOS by one stage on the cells' constant-gm bias.

## Results

<!-- results: written by python -m koltap.results from the run it names, not edited by hand -->
Figures of the whole `signoff run` of koltap at commit c0301ddbcf87 (verdict OPEN), one column a corner, with the range over the mismatch samples where a row has them. The source column says whether a figure comes from the model, the schematic or the extracted layout.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status | Source |
|---|---|---|---|---|---|---|---|
| prbs_errors_typical | at most 0 bits | 0 |   |   |   | met | schematic, delay sections extracted |
| prbs_bits_typical | at least 254 bits | 254 |   |   |   | met | schematic, delay sections extracted |
| write_prbs_errors | at most 0 bits | 0 | 0 | 0 | 0 | met | schematic, delay sections extracted |
| read_prbs_errors | at most 0 bits | 0 | 0 | 0 | 0 | met | schematic, delay sections extracted |
| prbs_bits | at least 254 bits | 254 | 254 | 254 | 254 | met | schematic, delay sections extracted |
| combiner_eye_height | at least 120 mVppd |   | 167.4 | 156.5 |   | met | schematic, delay sections extracted |
| write_eye_height | at least 100 mV |   | 47.67 | 54.86 |   | pending | schematic, delay sections extracted |
| model_eye_agreement | at most 20 % | 7.778 | 18.48 | 0.4478 | 31.37 | pending | schematic, delay sections extracted |
| model_margin_agreement | at most 20 % | 7.356 | 1.746 | 9.404 | 13.83 | met | schematic, delay sections extracted |
| tap_spacing_pre_main | 475 to 525 ps | 474 | 476.7 | 434.9 | 509.6 | pending | schematic, delay sections extracted |
| tap_spacing_main_post | 475 to 525 ps |   |   |   |   | pending | none |
| tap_spacing_pre_main_mismatch | 475 to 525 ps |   |   |   |   | pending | none |
| tap_spacing_main_post_mismatch | 475 to 525 ps |   |   |   |   | pending | none |
| fir_boost | at least 12 dB |   | 21.31 | 22.67 |   | met | schematic, delay sections extracted |
| driver_pulldown_low | at least 36 ohm | 39.21 | 39.84 | 39.55 | 37.41 | met | schematic |
| driver_pulldown_high | at most 44 ohm | 40.17 | 39.99 | 40.06 | 39.68 | met | schematic |
| termination_low | at least 54 ohm | 58.28 | 59.24 | 58.37 | 56.81 | met | schematic |
| termination_high | at most 66 ohm | 60.25 | 59.77 | 59.69 | 61.31 | met | schematic |
| slicer_offset | 3sigma, at most 20 mV | -13.87 to 11.77 (3sigma of 20 samples) |   |   |   | met | schematic |
| read_eye_width | at least 0.25 UI | 0.5371 | 0.4582 | 0.5003 | 0.4623 | met | model |
| sampling_margin | at least 0.08 UI | 0.2561 | 0.2146 | 0.2296 | 0.206 | met | model |
| adaptation_time | at most 40000 word clocks | 1.569e+04 | 1.566e+04 | 1.57e+04 | 1.571e+04 | met | model |
| read_energy | at most 10 pJ/bit | 29 | 25.38 | 23.01 | 34.51 | stretch, missed | schematic, delay sections extracted |
| read_eye_width_stretch | at least 0.35 UI | 0.5371 | 0.4582 | 0.5003 | 0.4623 | stretch, met | model |
| channel_loss | 10 to 10.5 dB | 10.25 |   |   |   | met | channel model in ngspice |
| logic_bench | at most 0 tests | 0 |   |   |   | met | RTL in Icarus, on the model |
| logic_reset | at most 0 outputs | 0 |   |   |   | met | RTL in Icarus, on the model |
| flow_setup_slack_slow | at least 0 ns |   |   |   |   | pending | none |
| flow_hold_slack_slow | at least 0 ns |   |   |   |   | pending | none |
| flow_setup_slack_fast | at least 0 ns |   |   |   |   | pending | none |
| flow_hold_slack_fast | at least 0 ns |   |   |   |   | pending | none |
| flow_route_violations | at most 0 violations |   |   |   |   | pending | none |

CPU budgets, in CPU minutes of the machine of the run on commit ae3be04; this run's minutes are scaled by 0.87, the ratio of what benches delay_loop_stopped and section cost there to what they cost here.

| Budget | Limit | This run | Scaled | Status |
|---|---|---|---|---|
| bench lane, its dearest corner | 45 | 66.0 | 57.4 | missed |
| bench model, its dearest corner | 15 | 25.8 | 22.4 | missed |
| lock, block, aperture and trim runs of bench lane or model, the dearest corner | 15 | 24.8 | 21.6 | missed |
| every bench but lane and model, together | 180 | 181.1 | 157.7 | met |
| a mismatch sample of bench delay_loop, the dearest | 3 | 6.8 | 5.9 | missed |
| every bench, corner and sample | 420 | 525.4 | 457.4 | missed |
<!-- end of results -->

The table above and the full results table, `doc/results.rst`, are written by `python -m koltap.results`
from the report of one whole `signoff run signoff/koltap.toml` and name the commit it ran on. The two
delay sections of the line and the loop's replica section are the netlist extracted from the drawn
section. Every other block is the schematic with junction areas and estimated wire loads. The drawn
section's own checks, area and wiring capacitance come from the whole run of
`signoff/delay_section.toml` on the same commit (results table, section Drawn delay section).
The rows of bench `model` are estimates of the NumPy model, built from block runs on the schematic at
the lane's own lock, with 4 ps rms clock jitter, 2 mV rms input noise and the 20 mV 3-sigma raw slicer
offset in the worse direction. At ff_cold the model's eye is far above the transistors' (row
`model_eye_agreement` in the table above), so its `read_eye_width` and `sampling_margin` there are not
backed by the transistor eye. A short transistor run proves no low error rate: the lane compares 127
bits each way at each corner. The datasheet (`doc/datasheet.rst`) describes the blocks and cites the same
table.

The whole `.ci/run` on a clean clone of commit c0301dd, with `../shared` beside it and an empty HOME,
passed in 78.2 minutes of wall time on 8 cores (4691 s: 3992 s of spec, 597 s of faults, SIGNOFF OPEN on
both configurations), against the 30 minutes that the specification aims at, the 90 that the plan allows
and the 120 that CI allows. Its benches cost 525 CPU minutes summed over every bench, corner and sample
(results table, sections Run times and CPU budgets), and the lane 3489 to 3959 CPU s a corner, of which
the replayed samplers at the trim's ends take 265 to 291 s. The table scales by 0.87 from benches
delay_loop_stopped and section. Benches impedance and logic cost 2163 CPU s here against 1229 s in the
run on commit 0467c13, a ratio of 1.76. At that ratio, and the ratio of 0.93 of the run on commit 0467c13
to the machine of the clean-clone run of commit 670cee1, the whole run is 278 CPU minutes against the 240
that the plan allows once the flow and the gain loop are in, the lane's dearest corner 34.9 minutes
against 25 and the model's 13.6 against 10. Benches that print no CPU time count with their wall time,
which the load of the run lengthens. Those two budgets and the older ones of the results table stand in
`signoff/pending` with their figures (the design failures, Run time).

## Status

The byte-lane logic (`rtl/`) is built and trained on the model. Benches `model` and `lane` run it from
reset on their own model at their corner until two adaptation windows after training ends (at most
60,000 words) and take every bit's tap, swing and offset
codes and the shared trim code from it. Bench `model` gives the model the samplers' seeded raw offsets;
bench `lane` gives it the offsets of the transistor bit that it simulates, which has no random
mismatch, and simulates bit 0 at its own codes. The driver and termination codes of benches `impedance`
and `lane` come from the logic's ZQ search, stepped in Icarus against the transistor comparator's
decisions at their corner. Bench `logic` is the logic's self-checking cocotb bench on Icarus, with its
loops closed around the model's tables of tt and ss_cold (`tests/cases/`), and its reset test. The
sampling-phase trim has 6 bits over five taps of the 28-cell clock section and needs no wrap. Each
deserialiser holds its word 4 ns in a register on CK, so the bench's 250 MHz capture keeps its margins at
both ends of the trim. `make drift` gives the sampling instant's move between -40 and 125 C at a fixed
code outside CI, which sets the read phase's retraining interval, and writes it into the datasheet.
Benches `lane` and `model` each make their own lock, block, aperture and trim runs at their corner, and
no bench keeps anything between runs or reads another's. The lane's channels are modal lossless T lines with lumped loss, and
the RLGC ladder stays the reference of bench `channel`. Every row that is not met, and every part of the
specification not built yet (the logic's OpenROAD flow, the write-side FFE), is
listed with its reason in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this
repository. Only its last line, SIGNOFF PASS, is a sign-off. At this stage `signoff run` ends
SIGNOFF OPEN, with every open item on the pending list.

## Use

Two commands do all the set-up on a fresh machine with the tools of the `chip` machine kind (ngspice,
Icarus, Yosys, OpenROAD, Magic, netgen, KLayout and the SKY130 PDK under `PDK_ROOT`):

| command | what it does |
|---|---|
| `make lane` | builds the channel and runs the lane at the typical corner (`signoff sim ... lane --corner tt`) |
| `make layout` | draws the delay section into `build/layout/delay_section.gds` (`make check` does it first) |
| `make check` | the test command: the Python tests beside `signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending`; it fails if either fails |
| `make drift` | runs bench `drift` (the sampling instant against the eye centre at -40 and 125 C, one trim code) at tt, ss_cold and ff_cold outside CI (`tests/drift/koltap_drift.toml`) and writes its table in the datasheet (`doc/drift.rst`) |
| `make logic` | runs the logic's cocotb bench and reset test on the model's tables, as bench `logic` does |
| `make results` | writes `doc/results.rst` and the results table of this page from the report of the last whole run |
| `make plots` | writes the model's statistical eye and bathtub and the logic's training trace at ss_cold from the same run, and the drawn section through KLayout's Python (`PYTHON_EXE`), to `doc/plots` |
| `make crossed` | runs chosen benches at crossed corners outside CI (`tests/crossed/koltap_crossed.toml`) |

`.ci/run` creates the Python environment (numpy, scipy, scikit-rf, matplotlib, cocotb, gdstk and pytest
from PyPI, pinned in `requirements.txt`) and calls `make check`. `make tables` regenerates the sizing
tables.

## Layout of the repository

| folder | content |
|---|---|
| `circuits/` | one leaf block a file, kit devices only |
| `circuits/top/` | levels above the leaves: delay line, clock section, the replica loop, the receive and transmit bits |
| `rtl/` | the byte-lane logic, one SystemVerilog module a file |
| `benches/` | ngspice decks run by `signoff` |
| `layout/` | the delay section's gdstk script and the layout plot script |
| `koltap/` | Python: sizing sweep, channel model, lane and bench scripts, measurement code |
| `tables/` | generated gm/ID and varactor tables, with the configuration that makes them |
| `tests/` | pytest tests of the measurement code and models; `tests/logic/` holds the logic's cocotb bench and its wrapper, `tests/cases/` the test inputs, including the model's tables of tt and ss_cold |
| `doc/` | datasheet, register map, design review, design failures, sizing notes and plots |
| `signoff/` | the sign-off configurations (the bit, and the drawn section alone), the locked limits and the pending list |
