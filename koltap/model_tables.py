import argparse
import json
import shlex
import sys
from pathlib import Path

import numpy

from koltap import model
from koltap.eye import UI, cursors

# SPLINE
FINE = 4  # samples of the block results' step
COARSE = 50
TOLERANCE = 0.1e-6  # V between a tap pulse and its spline
LIMIT = 1e-6  # V, the most a written table may miss by
UNIT = 1e-8  # V a count
REFINE_PASSES = 12
SIZE_LIMIT = 300_000  # characters

# AGREEMENT
AGREEMENT_WORDS = 2000
AGREEMENT_SEED = 5
SPREAD_SEED = 11


# KNOTS
def fine_spans(refined, coarse, points):
    """[first, stop) sample ranges of the runs of refined coarse intervals."""
    edges = numpy.diff(numpy.concatenate([[0], refined.astype(int), [0]]))
    starts, stops = numpy.flatnonzero(edges == 1), numpy.flatnonzero(edges == -1)
    return [[int(first * coarse), int(min(stop * coarse, points))] for first, stop in zip(starts, stops)]


def choose_knots(pulses, points, coarse=COARSE, fine=FINE, tolerance=TOLERANCE, passes=REFINE_PASSES):
    """Fine spans where a spline on the coarse knots misses any pulse by more than 'tolerance', each coarse
    interval that misses taken with its neighbours, and the knots with the largest miss.

    Refining stops when no interval is added or after 'passes' rounds; an interval that misses even on the
    fine knots stays, and the caller checks the largest miss."""
    intervals = -(-points // coarse)
    refined = numpy.zeros(intervals, bool)
    for round_number in range(passes + 1):
        spans = fine_spans(refined, coarse, points)
        knots = model.table_knots(points, coarse, fine, spans)
        miss = numpy.max([numpy.abs(model.periodic_spline(knots, pulse[knots], points) - pulse) for pulse in pulses],
                         axis=0)
        worst = numpy.pad(miss, (0, intervals * coarse - points)).reshape(intervals, coarse).max(axis=1)
        added = (worst > tolerance) & ~refined
        if not added.any() or round_number == passes:
            return spans, knots, float(miss.max())
        refined |= added | numpy.roll(added, 1) | numpy.roll(added, -1)


# TABLE
def table(blocks, generated, run):
    """The compact table of one corner that LaneStream and Corner build from, from its block results.

    It keeps every tap's pulse from each source on the whole periodic record as counts of UNIT at the
    knots of a periodic cubic spline, fine where the pulse bends and coarse along the tail, and the
    scalars of the chain: gains per code, offset LSB, swing per code, levels, intercepts, the chain
    response's sums and noise form, the trim sweep's delays and spacings, the WCK flight, the aperture
    and the searched codes."""
    corner = model.Corner(blocks)
    checked = corner.blocks
    points = checked["points"]
    pulses = {source: {tap: corner.tap_pulses[source][tap] for tap in model.TAPS} for source in model.SOURCES}
    spans, knots, _ = choose_knots([pulse for entry in pulses.values() for pulse in entry.values()], points)
    counts = {source: {tap: numpy.rint(pulse[knots] / UNIT).astype(numpy.int64) for tap, pulse in entry.items()}
              for source, entry in pulses.items()}
    miss = max(float(numpy.abs(model.periodic_spline(knots, counts[source][tap] * UNIT, points)
                               - pulses[source][tap]).max())
               for source in model.SOURCES for tap in model.TAPS)
    if miss > LIMIT:
        raise ValueError(f"the table's pulses miss the block results by {miss * 1e6:.3f} uV, over {LIMIT * 1e6:g} uV")

    combiner = blocks["combiner"]
    trim = checked["trim"]
    return {
        "generated": generated,
        "run": run,
        "kind": model.TABLE_KIND,
        **{name: checked[name] for name in ("vdd", "vctrl", "step", "points", "start", "aperture", "wck_flight")},
        "levels": checked["levels"],
        "combiner": {"fit_codes": combiner["fit_codes"], "gain": combiner["gain"], "offset_lsb": combiner["offset_lsb"]},
        "swing": [float(value) for value in checked["swing"]],
        "chain": checked["chain"],
        "response_sum": corner.response_sums,
        "noise_bandwidth": model.NOISE_BANDWIDTH,
        "noise_matrix": corner.noise_form.tolist(),
        "trim": {"codes": trim["codes"], "delay": trim["delay"].tolist(), "spacing": trim["spacing"].tolist()},
        "search": corner.search(),
        "unit": UNIT,
        "spline_miss_v": miss,
        "knots": {"coarse": COARSE, "fine": FINE, "fine_spans": spans},
        "pulses": {source: {tap: values.tolist() for tap, values in entry.items()} for source, entry in counts.items()},
    }


def text(written):
    """JSON with a line for each top-level entry and for each tap pulse."""
    lines = []
    for name, value in written.items():
        if name == "pulses":
            rows = [f'  "{source}": {{\n' + ",\n".join(f'   "{tap}": {json.dumps(values)}' for tap, values in entry.items())
                    + "}" for source, entry in value.items()]
            lines.append(f'"{name}": {{\n' + ",\n".join(rows) + "}")
        else:
            lines.append(f"{json.dumps(name)}: {json.dumps(value)}")
    return "{\n" + ",\n".join(lines) + "\n}\n"


# AGREEMENT
def code_sets(corner, spread_seed=SPREAD_SEED):
    """Three settings of the lane's codes: the searched codes with the error sampler at the mean one level,
    where it decides either way most often; every bit's codes spread about them at a later trim code; and
    half the bits in calibration mode on random data at an earlier trim code."""
    searched = corner.search()
    codes = {tap: searched[tap] for tap in model.TAPS}
    trim_codes = sorted(corner.blocks["trim"]["codes"])
    trained = corner.trained_code(searched["centre_s"])
    trained_index = trim_codes.index(trained)
    instant = corner.instants(trained, searched["centre_s"])[0]
    victim = cursors(corner.time, corner.pulse(codes), searched["centre_s"] + instant, [0.0], UI, corner.record_bits)[:, 0]
    one = corner.dc(codes) + victim[0] + (victim.sum() - victim[0]) / 2
    swing = int(numpy.argmin(numpy.abs(corner.blocks["swing"] - one)))
    raw = model.raw_offsets()
    offset = model.calibrated_codes(raw, corner.chain_offset(codes), corner.blocks["offset_lsb"])

    spread = numpy.random.default_rng(spread_seed)
    bits = model.LANE_BITS

    def around(value, reach, low=0, high=model.CODE_MAX):
        return numpy.clip(value + spread.integers(-reach, reach + 1, bits), low, high)

    first = {"pre": numpy.full(bits, codes["pre"]), "main": numpy.full(bits, codes["main"]),
             "post": numpy.full(bits, codes["post"]), "swing": numpy.full(bits, swing), "offset": offset,
             "trim": trained}
    second = {"pre": around(codes["pre"], 5), "main": around(codes["main"], 8), "post": around(codes["post"], 5),
              "swing": around(swing, 3), "offset": around(offset, 6, model.OFFSET_CODE_LOW, model.OFFSET_CODE_HIGH),
              "trim": trim_codes[min(trained_index + 4, len(trim_codes) - 1)]}
    third = dict(first, trim=trim_codes[max(trained_index - 6, 0)], calibration=numpy.arange(bits) % 2,
                 pattern="random")
    return [first, second, third]


def agreement(blocks, written, words=AGREEMENT_WORDS, seed=AGREEMENT_SEED):
    """Shares of decisions and of whole words (every data and error decision of the lane alike) that
    LaneStreams built from the block results and from the table decide alike, 'words' words at each
    code set of code_sets, from the same seed."""
    full, compact = model.Corner(blocks), model.Corner(written)
    decisions = alike = 0
    words_alike = total_words = 0
    for codes in code_sets(full):
        settings = dict(codes)
        results = [model.LaneStream(corner, seed=seed).words(words, **settings) for corner in (full, compact)]
        same = numpy.concatenate([(results[0][name] == results[1][name]).reshape(words, -1)
                                  for name in ("data", "error")], axis=1)
        decisions += same.size
        alike += int(same.sum())
        words_alike += int(same.all(axis=1).sum())
        total_words += words
    return {"words": total_words, "code_sets": total_words // words, "decisions": decisions,
            "identical_decisions": alike / decisions, "identical_words": words_alike / total_words}


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m koltap.model_tables",
                                     description="Compact model table of one corner from bench model's block results")
    parser.add_argument("blocks", type=Path, help="blocks.json that bench model wrote into its run folder")
    parser.add_argument("table", type=Path, help="table to write")
    parser.add_argument("--run", required=True, help="the run that made the block results")
    options = parser.parse_args(arguments)
    blocks = json.loads(options.blocks.read_text())
    generated = "generated by " + shlex.join(["python", "-m", "koltap.model_tables", *arguments])
    written = table(blocks, generated, options.run)
    written["agreement"] = agreement(blocks, written)
    result = text(written)
    if len(result) > SIZE_LIMIT:
        raise SystemExit(f"the table holds {len(result)} characters, over {SIZE_LIMIT}")
    options.table.write_text(result)
    shares = written["agreement"]
    print(f"{options.table}: {len(result)} characters, {len(written['pulses']['victim']['main'])} knots a pulse, "
          f"spline miss {written['spline_miss_v'] * 1e6:.3f} uV")
    print(f"decisions alike {shares['identical_decisions']:.6f} and words alike {shares['identical_words']:.6f} "
          f"over {shares['words']} words at {shares['code_sets']} code sets")


if __name__ == "__main__":
    main(sys.argv[1:])
