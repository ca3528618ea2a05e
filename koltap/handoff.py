"""Hand-off margins and word check of the receive deserialisers."""

import os
import sys
from pathlib import Path

import numpy

from koltap import ngspice

STREAMS = {"even": ("xdeven", "ev"), "odd": ("xdodd", "od"), "error": ("xderror", "er")}
WAVES = "handoff.txt"
SETTLE = 6e-9  # word edges before this carry start-up words
VSW = 0.02  # error sampler threshold in the bench
GUARD = 0.005  # least distance of a sampled input from its threshold


def crossings(time, volts, level, rising):
    """Times at which the waveform crosses 'level' in one direction, linearly interpolated."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise ValueError("time and voltage must be equal one-dimensional arrays")
    if not numpy.all(numpy.diff(time) > 0) or not numpy.all(numpy.isfinite(volts)):
        raise ValueError("time must rise strictly and every voltage must be finite")
    above = volts >= level
    found = numpy.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    fraction = (level - volts[found]) / (volts[found + 1] - volts[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def margins(edges, changes):
    """Least setup and hold of data changes about the given clock edges.

    Every edge needs a change on each side, otherwise the margin is not measured and this raises.
    """
    edges = numpy.sort(numpy.asarray(edges, float))
    changes = numpy.sort(numpy.asarray(changes, float))
    if edges.size == 0 or changes.size == 0:
        raise ValueError("need clock edges and data changes")
    before = numpy.searchsorted(changes, edges, side="right") - 1
    after = numpy.searchsorted(changes, edges, side="left")
    if before.min() < 0 or after.max() >= changes.size:
        raise ValueError("a clock edge has no data change before or after it")
    return float((edges - changes[before]).min()), float((changes[after] - edges).min())


def last_before(times, instants):
    """For each instant, the latest of 'times' strictly before it (raises if there is none)."""
    times = numpy.sort(numpy.asarray(times, float))
    index = numpy.searchsorted(times, instants, side="left") - 1
    if numpy.size(index) == 0 or numpy.min(index) < 0:
        raise ValueError("an instant has no earlier edge")
    return times[index]


def decisions(time, signal, instants, threshold):
    """Bits of the input at the sampling instants, refusing any instant too near the threshold."""
    level = numpy.interp(instants, time, signal) - threshold
    if numpy.abs(level).min() < GUARD:
        raise ValueError("an input sample lies within the guard of its threshold: the data phase is wrong")
    return (level > 0).astype(int)


def shifts(word_edges, bit_edges):
    """The four bit-clock edges before each word edge, oldest first, one row a word."""
    bit_edges = numpy.sort(numpy.asarray(bit_edges, float))
    rows = []
    for edge in word_edges:
        before = bit_edges[bit_edges < edge][-4:]
        if before.size < 4:
            raise ValueError("fewer than four bit-clock edges before a word edge")
        rows.append(before)
    return numpy.array(rows)


def analyse(waves, settle=SETTLE):
    """Setup, hold, errors and bits compared from the bench's waveform columns.

    The even and error bits shifted in at a bit-clock edge were sampled at the CK edge before it.
    The odd bit was sampled at the CKB edge before that CK edge, because the retime latch holds it
    for half a cycle, so each word pairs even bit k with odd bit k-1.
    """
    time = waves["time"]
    half = 0.5 * float(numpy.median(waves["v(vdd)"]))
    signal = waves["v(inp)"] - waves["v(inn)"]
    ck = crossings(time, waves["v(ck)"], half, True)
    ckb = crossings(time, waves["v(ckb)"], half, True)
    sampled = {"even": (lambda edges: last_before(ck, edges), 0.0),
               "error": (lambda edges: last_before(ck, edges), VSW),
               "odd": (lambda edges: last_before(ckb, last_before(ck, edges)), 0.0)}

    setups, holds, errors, compared = [], [], 0, 0
    for stream, (instance, outputs) in STREAMS.items():
        word_clock = crossings(time, waves[f"v({instance}.wordclk)"], half, True)
        word_clock = word_clock[word_clock > settle]
        bit_clock = crossings(time, waves[f"v({instance}.bitclk)"], half, True)

        # margins at the word register
        register = [waves[f"v({instance}.sh{k})"] for k in range(4)]
        changes = numpy.concatenate([crossings(time, volts, half, rising)
                                     for volts in register for rising in (True, False)])
        setup, hold = margins(word_clock, changes)
        setups.append(setup)
        holds.append(hold)

        # words against the input
        instants, threshold = sampled[stream]
        expected = numpy.array([decisions(time, signal, instants(row), threshold)
                                for row in shifts(word_clock, bit_clock)])
        read_at = word_clock + 2e-9
        if read_at.max() > time[-1]:
            raise ValueError("the run ends before the last word can be read")
        got = numpy.array([[int(numpy.interp(read_at, time, waves[f"v({outputs}{k})"])[row] > half)
                            for k in range(4)] for row in range(read_at.size)])
        errors += int((got != expected).sum())
        compared += got.size
    return {"setup_ps": 1e12 * min(setups), "hold_ps": 1e12 * min(holds),
            "word_errors": errors, "bits_compared": compared}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("$SIGNOFF_DIR is not set: run this as the bench's post step")
    figures = analyse(ngspice.read_wrdata(Path(folder) / WAVES))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
