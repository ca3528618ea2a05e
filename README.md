# Koltap

Koltap is one data bit (DQ) of a GDDR-style memory interface on SKY130 at 1.8 V. It carries
pseudo-open-drain NRZ at 2 Gb/s with a forwarded 1 GHz clock (WCK) sampled on both edges. The receiver
equalises with a 3-tap analog FIR whose tap spacing a delay loop locks to one UI, and the same control
voltage tunes a matched section in the clock path, so the sampling instant follows the main tap over
process, supply and temperature. The driver and termination are segmented 240 ohm legs with 6-bit
calibration codes.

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
        WCK pair -> channel -> clock_rx -> 29-cell clock section (Vctrl) -> phase_trim (6 bits) -> clock_buffer -> CK, CKB
        500 MHz bench clock -> preamp copy -> replica section -> phase_detector (chopped) -> loop_filter -> Vctrl
```

A section is twelve CML cells with capacitive source degeneration and pfet varactors on Vctrl. The
clock stays CML through a section of the same cells and a tap-select interpolator, and is converted to
CMOS by one stage on the cells' constant-gm bias.

## Results

Every figure comes from the generated results table, `doc/results.rst`, which `python -m koltap.results`
writes from the report of one whole `signoff run signoff/koltap.toml` and which names the commit it ran
on. Every figure there is from the schematic (nothing is drawn yet), except the rows of bench `model`,
which are estimates of the NumPy model built from block runs on the schematic. The datasheet (`doc/datasheet.rst`) describes the blocks and
cites the same table. The last whole `.ci/run` on a clean clone took 79.8 minutes of wall time on 8
cores (4785 s, commit ae3be04: 64.5 minutes of spec and 14.4 of faults, with the Python tests beside
them), against the 30 minutes the specification aims at and under the 90 that leave room for the parts
still to come. Its benches cost 525 CPU minutes summed over every bench, corner and sample, against
the 240 of that aim. On this
machine the unchanged benches of the 50-minute run on commit 79eb17c cost 2 to 2.6 times their CPU
seconds there (the design failures, Run time).

## Status

The logic (training sequencer, ZQ search, adaptation) is not built yet. The NumPy model
(`koltap/model.py`) builds the lane's statistical eye at 1e-12 from block runs at the lane's own lock
(`koltap/blocks.py`): pulse responses fitted to a PRBS at the data's swing, the combiner's gain per
code, the channel's victim and crosstalk pulses, and the clock path's delay per trim code. Until the
logic adapts and trains them on the model, the lane and the model search the tap codes and set the
trim code on the model at their own corner, and both say that the codes are searched, not adapted. The driver and termination codes in the lane are
still the preset tt codes, and the impedance rows use a Python stand-in for the logic's ZQ search.
The sampling-phase trim has 6 bits over five taps of the 29-cell clock section and needs no wrap.
Each deserialiser holds its word 4 ns in a register on CK, so the bench's 250 MHz capture keeps its
margins at both ends of the trim. Bench `drift` gives the sampling instant's move between -40 and
125 C at a fixed code, which sets the read phase's retraining interval; the whole run measures it
at each process corner's supply through a stretch row with no bound (`instant_drift`), which gates
nothing. Benches `lane` and `model` make their common lock, block and aperture runs once a corner and
keep them in `build/block_runs`, keyed by the netlists, circuits and code that they read. The lane's channels are
modal lossless T lines with lumped loss, and the RLGC ladder stays the reference of bench `channel`.
Nothing is drawn yet, so every figure comes from the schematic with junction areas and estimated wire
loads. Every row that is not met, and every part of the specification not built yet, is listed with
its reason in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this
repository. Only its last line, SIGNOFF PASS, is a sign-off. At this stage `signoff run` ends
SIGNOFF OPEN, with every open item on the pending list.

## Use

Two commands do all the set-up on a fresh machine with the tools of the `chip` machine kind (ngspice,
Icarus, Yosys, OpenROAD, Magic, netgen and the SKY130 PDK under `PDK_ROOT`):

| command | what it does |
|---|---|
| `make lane` | builds the channel and runs the lane at the typical corner (`signoff sim ... lane --corner tt`) |
| `make check` | the test command: the Python tests beside `signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending`; it fails if either fails |
| `make drift` | runs bench `drift` (the sampling instant against the eye centre at -40 and 125 C, one trim code) at tt, ss_cold and ff_cold |
| `make results` | writes `doc/results.rst` from the report of the last whole run |
| `make plots` | writes the model's statistical eye and bathtub at ss_cold from the same run to `doc/plots` |
| `make crossed` | runs chosen benches at crossed corners outside CI (`tests/crossed/koltap_crossed.toml`) |

`.ci/run` creates the Python environment (numpy, scipy, scikit-rf, matplotlib, cocotb, gdstk and pytest
from PyPI, pinned in `requirements.txt`) and calls `make check`. `make tables` regenerates the sizing
tables.

## Layout of the repository

| folder | content |
|---|---|
| `circuits/` | one leaf block a file, kit devices only |
| `circuits/top/` | levels above the leaves: delay and clock sections, the replica loop, the receive and transmit bits |
| `benches/` | ngspice decks run by `signoff` |
| `koltap/` | Python: sizing sweep, channel model, lane and bench scripts, measurement code |
| `tables/` | generated gm/ID and varactor tables, with the configuration that makes them |
| `tests/` | pytest tests of the measurement code and models |
| `doc/` | datasheet, design review, design failures, sizing notes and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
