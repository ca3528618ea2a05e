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
                                                        -> odd stream retimed onto CK -> 3 x deser4
        WCK pair -> channel -> clock_rx -> clock section (Vctrl) -> clock_buffer -> CK, CKB
        500 MHz bench clock -> preamp copy -> replica section -> phase_detector -> Vctrl to every section
```

## Results

Every figure is from the schematic (nothing is drawn yet), at the four corners of the specification
unless a corner is named. The lane figures at tt come from `signoff sim signoff/koltap.toml lane
--corner tt` on this commit. The others come from the whole `signoff run signoff/koltap.toml` of the
commit before the clock section was cut from seven cells to four, a change that none of those benches
drives. The datasheet (`doc/datasheet.rst`) has the block figures and names the bench of each.

| row | limit | result | run |
|---|---|---|---|
| PRBS7 errors at tt, write plus read | 0 | 1 (0 write, 1 read), missed | `lane`, tt |
| bits compared at tt | 254 | 254 | `lane`, tt |
| write and read PRBS7 errors, every corner | 0 | 0 write errors at tt and ss_hot; read missed away from tt, no value at ff_cold (open) | `lane`, preset tt codes |
| combiner eye over 0.5 UI, slow corners | 120 mVppd | -278.4 mVppd at tt; missed at the slow corners (open) | `lane` |
| write eye at the DRAM pad, slow corners | 100 mV | 63.6 mV at tt, 60.5 mV at ss_hot (missed, three attempts) | `lane` |
| tap spacing, pre to main and main to post | 475 to 525 ps | 493.5 to 521.9 ps at tt, ss_hot, ss_cold; no value at ff_cold (open) | `delay_loop` |
| tap spacing with mismatch, six samples at tt | 475 to 525 ps | 430 to 602 ps (missed) | `delay_loop` |
| FIR boost at 1 GHz, every code 63, slow corners | 12 dB | 13.58 dB (ss_hot), 13.14 dB (ss_cold) | `fir` |
| driver pull-down after calibration | 36 to 44 ohm | 37.4 to 40.2 ohm | `impedance` |
| termination after calibration | 54 to 66 ohm | 56.8 to 61.3 ohm | `impedance` |
| raw slicer offset, 3 sigma of 20 samples | 20 mV | +15.0 and -15.9 mV about the mean | `slicer` |
| channel loss at 1 GHz | 10 to 10.5 dB | 10.25 dB | `channel` |
| read energy per bit, loop and clock counted whole (stretch) | 10 pJ/bit | 39.2 pJ/bit (missed) | `lane`, tt |
| read eye width, sampling margin, adaptation time | model rows | not built yet | model |

The impedance rows use a Python stand-in for the logic's ZQ search, and the lane uses preset codes,
so those rows also stand as open items until the logic and the model are built.

## Status

This is the first closed lane. The logic (training sequencer, ZQ search, adaptation) and the NumPy
model are not built yet, so the lane runs with preset codes found by our own block runs at tt, not with
codes that the logic adapted. Those codes are listed in the datasheet. Nothing is drawn yet, so every
figure comes from the schematic with junction areas and estimated wire loads. Every row that is not met,
and every part of the specification not built yet, is listed with its reason in `signoff/pending`,
which CI prints.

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
| `make check` | the test command: the Python tests, then `signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending` |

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
