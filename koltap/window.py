"""Read training's passing window at the ends of the trim, replayed on transistor samplers."""

import os

import numpy

MARGIN = 8                      # reset value of the MARGIN register, in offset LSBs
# The trim's end codes, which rows judge. Each code replayed adds four samplers and two clock sources,
# and the clock sources' breakpoints set most of the replay's time steps.
CODES = (0, 63)
SETTLED = 0.45e-9               # sampler output read this long after its clock edge
SIGNS = {"up": 1, "down": -1}   # threshold moved by plus and minus MARGIN
CLOCK_TOLERANCE = 2e-3          # under 0.2 ps on a CK edge of about 11 mV/ps


def _thinned(time, volts, tolerance):
    """Indices of the points to keep so that straight lines between them stay within 'tolerance'."""
    keep, start = [0], 0
    while start < len(time) - 1:
        end = start + 2
        while end < len(time):
            inner = slice(start + 1, end)
            line = volts[start] + (volts[end] - volts[start]) * (time[inner] - time[start]) / (time[end] - time[start])
            if numpy.abs(line - volts[inner]).max() > tolerance:
                break
            end += 1
        keep.append(end - 1)
        start = end - 1
    return numpy.array(keep)


def _pwl(time, volts, shift=0.0, tolerance=0.1e-3):
    """PWL points of a recorded waveform moved 'shift' later and cut at time zero, thinned so that
    the simulator does not stop at every recorded point."""
    time = numpy.asarray(time, float) + shift
    volts = numpy.asarray(volts, float)
    keep = time > 0
    time, volts = time[keep], volts[keep]
    kept = _thinned(time, volts, tolerance)
    points = [(0.0, float(volts[0]))] + list(zip(time[kept], volts[kept]))
    lines, row = [], []
    for moment, level in points:
        row.append(f"{moment:.6e} {level:.6f}")
        if len(row) == 8:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    return lines


def _source(name, node, time, volts, shift=0.0, tolerance=0.1e-3):
    return [f"v{name} {node} 0 PWL("] + _pwl(time, volts, shift, tolerance) + ["+ )"]


def cropped(columns, edges, moves, lead=2e-9, tail=1e-9):
    """The recording from 'lead' before the earliest moved edge to 'tail' after the latest, with time
    counted from the start of the cut, and that start."""
    edges = numpy.asarray(edges, float)
    if edges.size == 0 or not moves:
        raise ValueError("no edges or no codes to replay")
    start = max(edges.min() + min(moves.values()) - lead, columns["time"][0])
    stop = edges.max() + max(moves.values()) + SETTLED + tail
    if stop > columns["time"][-1]:
        raise ValueError("the recording ends before the last moved decision")
    kept = (columns["time"] >= start) & (columns["time"] <= stop)
    cut = {name: numpy.asarray(values)[kept] for name, values in columns.items()}
    cut["time"] = cut["time"] - start
    return cut, start


def shifts(delays, trained, codes=CODES):
    """CK delay at each checked code less the trained code's, from the trim sweep."""
    missing = [code for code in (*codes, trained) if code not in delays]
    if missing:
        raise ValueError(f"the trim sweep lacks codes {missing}")
    return {code: float(delays[code] - delays[trained]) for code in codes}


def replay_deck(columns, moves, margin, vdd, folder):
    """Samplers of the receive bit on the read's recorded combiner output and reference common mode,
    each clocked by the read's own CK or CKB moved by one code's delay, with the input moved by plus
    or minus 'margin' volts as the offset DAC moves it.

    The recorded node voltages are ideal sources, because they already carry the combiner's output
    impedance and the three samplers' load at that node."""
    names = ["time", "v(xrx.combp)", "v(xrx.combn)", "v(xrx.refcm)", "v(xrx.ck)", "v(xrx.ckb)"]
    missing = [name for name in names if name not in columns]
    if missing:
        raise RuntimeError(f"the read waveform lacks {', '.join(missing)}")
    if not numpy.isfinite(margin) or margin <= 0:
        raise ValueError(f"the threshold move must be a positive voltage, not {margin}")
    time = columns["time"]
    deck = ["koltap read window replay", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"', ".option klu", "", "* SUPPLY", f"vsup vdd 0 {vdd}", ""]

    # RECORDED INPUTS
    # The thresholds of both pairs take this one node, so its level sets their common mode only
    deck += ["* RECORDED INPUTS"] + _source("th", "th", time, columns["v(xrx.refcm)"], tolerance=2e-3)
    for sign, value in SIGNS.items():
        deck += _source(f"p{sign}", f"p{sign}", time, columns["v(xrx.combp)"] + value * margin / 2)
        deck += _source(f"n{sign}", f"n{sign}", time, columns["v(xrx.combn)"] - value * margin / 2)

    # MOVED CLOCKS AND SAMPLERS
    deck += ["", "* MOVED CLOCKS AND SAMPLERS"]
    saved = []
    for code, move in moves.items():
        deck += _source(f"ck{code}", f"ck{code}", time, columns["v(xrx.ck)"], move, CLOCK_TOLERANCE)
        deck += _source(f"ckb{code}", f"ckb{code}", time, columns["v(xrx.ckb)"], move, CLOCK_TOLERANCE)
        for sign in SIGNS:
            for phase, clock in (("e", f"ck{code}"), ("o", f"ckb{code}")):
                node = f"q{phase}_{sign}_{code}"
                deck.append(f"x{node} p{sign} n{sign} th th {clock} {node} {node}b vdd 0 sampler")
                saved.append(f"v({node})")
    deck += ["", f".save {' '.join(saved)}", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 5p {time[-1]:.4e}", f"wrdata {folder / 'replay.txt'} {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def errors(replayed, edges, phases, bits, moves, vdd):
    """Wrong decisions at each code, both threshold moves together, out of twice the bits.

    'edges' are the CK and CKB rising edges that decided the compared 'bits' in the read, 'phases'
    says for each whether it was CK ("e") or CKB ("o")."""
    edges, bits = numpy.asarray(edges, float), numpy.asarray(bits)
    if edges.shape != bits.shape or len(phases) != edges.size or edges.size == 0:
        raise ValueError("one edge, phase and bit for every compared bit")
    if set(phases) - {"e", "o"} or set(numpy.unique(bits)) - {0, 1}:
        raise ValueError("phases must be 'e' or 'o' and bits 0 or 1")
    time = replayed["time"]
    found = {}
    for code, move in moves.items():
        wrong = 0
        for sign in SIGNS:
            for phase in ("e", "o"):
                name = f"v(q{phase}_{sign}_{code})"
                if name not in replayed:
                    raise RuntimeError(f"the replay lacks {name}")
                chosen = numpy.array([item == phase for item in phases])
                if not chosen.any():
                    continue
                moments = edges[chosen] + move + SETTLED
                if moments.min() < time[0] or moments.max() > time[-1]:
                    raise ValueError(f"code {code} reads a decision outside the replay")
                decided = numpy.interp(moments, time, replayed[name]) > vdd / 2
                wrong += int(numpy.count_nonzero(decided != (bits[chosen] == 1)))
        found[code] = wrong
    return found
