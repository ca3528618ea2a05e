import collections
import math
import time

import numpy
import scipy.interpolate
import scipy.special

from koltap import prbs
from koltap.eye import (CODE_MAX, PERIOD_BITS, UI, best_eye, code_faces, cursors, offsets_for, prbs_levels,
                        source_pulse_centre)

TAPS = ("pre", "main", "post")
SOURCES = ("victim", "aggressor_a", "aggressor_b")
STAGES = ("preamp", "section1", "section2")
CODES = CODE_MAX + 1
LANE_BITS = 8
WORD_BITS = 16
TABLE_KIND = "koltap model table"

# CONDITIONS
TARGET_BER = 1e-12
NOISE_RMS = 2e-3  # DQ against VREF
NOISE_BANDWIDTH = 1e9
JITTER_RMS = 4e-12
SLICER_OFFSET = 20e-3  # raw, at 3 sigma
OFFSET_SEED = 2026
OFFSET_CODE_LOW, OFFSET_CODE_HIGH = -32, 31  # signed offset DAC
AGGRESSOR_SHIFTS = (42, 85)  # the read deck's neighbours carry the same PRBS7 on other phases

# GRIDS
FINE_STEP = 5e-6  # interference sums
NOISE_BINS = 16  # coarse bins per noise rms
MAX_BINS = 1 << 21
TIME_STEP = 1e-12
EYE_SPAN = 0.75  # UI either side of the frame centre
HEIGHT_SPAN = 0.25  # UI either side of the instants
NOISE_REACH = 10.0  # sigmas
JITTER_REACH = 8.0
PLOT_LEVELS = 161

# LANE STREAM
STREAM_REACH = 32e-12
STREAM_STEP = 4e-12
STREAM_SEED = 0
STREAM_BLOCK = 256  # words of noise, jitter and line bits drawn at once
STREAM_CHUNK = 16  # words computed at once
KERNEL_CACHE = 16  # trim codes
STATE_CACHE = 4096  # code settings of the lane
KERNEL_UNIT = 2.0 ** -36  # V
PATTERNS = ("prbs7", "random")
STREAM_CPU_WORDS = 2000
STREAM_CPU_HOLD = 4  # words between code steps


# BLOCK RESULTS
def _get(mapping, key, where):
    if not isinstance(mapping, dict):
        raise ValueError(f"{where} is not a dict")
    if key not in mapping:
        raise KeyError(f"{where} has no '{key}'")
    return mapping[key]


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, numpy.integer, numpy.floating)):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return float(value)


def _code(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)):
        raise ValueError(f"{name} is not an integer code: {value!r}")
    return int(value)


def _array(value, name, length=None):
    if not isinstance(value, (list, tuple, numpy.ndarray)):
        raise ValueError(f"{name} is not a list")
    array = numpy.asarray(value)
    if array.dtype.kind not in "iuf" or array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} is not a non-empty list of numbers")
    array = array.astype(float)
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    if length is not None and array.size != length:
        raise ValueError(f"{name} holds {array.size} values where {length} are expected")
    return array


def _weights(combiner, where):
    """Each tap's gain per code relative to its gain at the fit's code."""
    fit_codes = _get(combiner, "fit_codes", where)
    gains = _get(combiner, "gain", where)
    weights = {}
    for tap in TAPS:
        fit = _code(_get(fit_codes, tap, f"{where} fit_codes"), f"{where} fit code {tap}")
        if not 0 <= fit <= CODE_MAX:
            raise ValueError(f"{where} fit code {tap} = {fit} is outside 0 to {CODE_MAX}")
        gain = _array(_get(gains, tap, f"{where} gain"), f"{where} gain {tap}", CODES)
        if gain[fit] == 0:
            raise ValueError(f"{where} gain {tap} is zero at its fit code {fit}")
        weights[tap] = gain / gain[fit]
    return weights


def _trim(trim, names):
    codes = _get(trim, "codes", "trim")
    if not isinstance(codes, (list, tuple)) or not codes:
        raise ValueError("trim codes is not a non-empty list")
    codes = [_code(code, "trim code") for code in codes]
    if len(set(codes)) != len(codes):
        raise ValueError("the trim codes repeat")
    checked = {"codes": codes}
    for name in names:
        checked[name] = _array(_get(trim, name, "trim"), f"trim {name}", len(codes))
    return checked


def _levels(levels):
    return {name: _number(_get(levels, name, "levels"), f"levels {name}") for name in ("pad_low", "pad_high", "vref")}


def _record_bits(points, step):
    bits = points * step / UI
    if abs(bits - round(bits)) > 1e-6 or round(bits) % PERIOD_BITS or round(bits) == 0:
        raise ValueError(f"the channel record holds {bits:.3f} UI, not a whole number of {PERIOD_BITS}-bit periods")
    return int(round(bits))


def check_blocks(blocks):
    """Every entry of one corner's block results that the model reads, as floats and arrays.

    A missing key raises KeyError and a value of the wrong kind, shape or range raises ValueError."""
    checked = {name: _number(_get(blocks, name, "the block results"), name)
               for name in ("vdd", "vctrl", "step", "aperture", "wck_flight")}
    step = checked["step"]
    if step <= 0:
        raise ValueError("step must be positive")

    # channel
    channel = _get(blocks, "channel", "the block results")
    checked["start"] = _number(_get(channel, "start", "channel"), "channel start")
    pulses = {source: _array(_get(channel, source, "channel"), f"channel {source}") for source in SOURCES}
    points = pulses["victim"].size
    for source, pulse in pulses.items():
        if pulse.size != points:
            raise ValueError(f"channel {source} holds {pulse.size} points against the victim's {points}")
    _record_bits(points, step)
    checked["points"] = points
    checked["pulses"] = pulses
    checked["levels"] = _levels(_get(blocks, "levels", "the block results"))

    # receive chain
    intercepts = {}
    for stage in STAGES:
        entry = _get(blocks, stage, "the block results")
        checked[stage] = _array(_get(entry, "fir", stage), f"{stage} fir")
        intercepts[stage] = _number(_get(entry, "intercept", stage), f"{stage} intercept")
        _number(_get(entry, "rms_error", stage), f"{stage} rms_error")
    combiner = _get(blocks, "combiner", "the block results")
    intercepts["combiner"] = _number(_get(combiner, "intercept", "combiner"), "combiner intercept")
    _number(_get(combiner, "rms_error", "combiner"), "combiner rms_error")
    firs = _get(combiner, "fir", "combiner")
    checked["combiner"] = {tap: _array(_get(firs, tap, "combiner fir"), f"combiner fir {tap}") for tap in TAPS}
    checked["weights"] = _weights(combiner, "combiner")
    checked["offset_lsb"] = _number(_get(combiner, "offset_lsb", "combiner"), "combiner offset_lsb")
    if checked["offset_lsb"] <= 0:
        raise ValueError("combiner offset_lsb must be positive")
    checked["swing"] = _array(_get(blocks, "swing", "the block results"), "swing", CODES)
    checked["chain"] = {"intercept": intercepts,
                        "dc_gain": {stage: float(checked[stage].sum()) for stage in STAGES[1:]},
                        "combiner_sum": {tap: float(checked["combiner"][tap].sum()) for tap in TAPS}}

    # clock path
    checked["trim"] = _trim(_get(blocks, "trim", "the block results"), ("delay", "spacing", "high", "converter"))
    return checked


def table_knots(points, coarse, fine, spans):
    """Sample indices of a model table's pulses: every 'coarse' sample, and every 'fine' one inside the spans."""
    index = numpy.arange(points)
    chosen = index % coarse == 0
    for first, stop in spans:
        chosen[first:stop] |= index[first:stop] % fine == 0
    return index[chosen]


def periodic_spline(knots, values, points):
    """A periodic cubic spline through values at the knots (sample indices), on every sample of the record."""
    knots = numpy.append(knots, points).astype(float)
    values = numpy.append(values, values[0])
    return scipy.interpolate.CubicSpline(knots, values, bc_type="periodic")(numpy.arange(points))


def check_table(table):
    """A model table's entries as check_blocks gives them, with the tap pulses rebuilt on the whole record.

    A missing key raises KeyError and a value of the wrong kind, shape or range raises ValueError."""
    if _get(table, "kind", "the model table") != TABLE_KIND:
        raise ValueError(f"the table is not a {TABLE_KIND}")
    checked = {name: _number(_get(table, name, "the model table"), name)
               for name in ("vdd", "vctrl", "step", "aperture", "wck_flight", "start", "noise_bandwidth", "unit")}
    if checked["step"] <= 0 or checked["unit"] <= 0:
        raise ValueError("step and unit must be positive")
    points = _code(_get(table, "points", "the model table"), "points")
    _record_bits(points, checked["step"])
    checked["points"] = points
    checked["levels"] = _levels(_get(table, "levels", "the model table"))
    combiner = _get(table, "combiner", "the model table")
    checked["weights"] = _weights(combiner, "combiner")
    checked["offset_lsb"] = _number(_get(combiner, "offset_lsb", "combiner"), "combiner offset_lsb")
    if checked["offset_lsb"] <= 0:
        raise ValueError("combiner offset_lsb must be positive")
    checked["swing"] = _array(_get(table, "swing", "the model table"), "swing", CODES)
    checked["trim"] = _trim(_get(table, "trim", "the model table"), ("delay", "spacing"))

    # chain sums
    chain = _get(table, "chain", "the model table")
    checked["chain"] = {
        "intercept": {name: _number(_get(_get(chain, "intercept", "chain"), name, "chain intercept"),
                                    f"{name} intercept") for name in (*STAGES, "combiner")},
        "dc_gain": {name: _number(_get(_get(chain, "dc_gain", "chain"), name, "chain dc_gain"), f"{name} dc gain")
                    for name in STAGES[1:]},
        "combiner_sum": {tap: _number(_get(_get(chain, "combiner_sum", "chain"), tap, "chain combiner_sum"),
                                      f"combiner sum {tap}") for tap in TAPS}}
    sums = _get(table, "response_sum", "the model table")
    checked["response_sum"] = {tap: _number(_get(sums, tap, "response_sum"), f"response sum {tap}") for tap in TAPS}
    matrix = _get(table, "noise_matrix", "the model table")
    if not isinstance(matrix, list) or len(matrix) != len(TAPS):
        raise ValueError("noise_matrix must hold three rows")
    matrix = numpy.array([_array(row, "noise_matrix row", len(TAPS)) for row in matrix])
    if not numpy.allclose(matrix, matrix.T, rtol=1e-9, atol=0):
        raise ValueError("noise_matrix is not symmetric")
    checked["noise_matrix"] = matrix

    # searched codes
    search = _get(table, "search", "the model table")
    checked["search"] = {**check_codes(search),
                         **{name: _number(_get(search, name, "search"), f"search {name}")
                            for name in ("eye_v", "centre_s")}}

    # pulses
    knots = _get(table, "knots", "the model table")
    coarse = _code(_get(knots, "coarse", "knots"), "coarse knot step")
    fine = _code(_get(knots, "fine", "knots"), "fine knot step")
    if not 0 < fine <= coarse:
        raise ValueError(f"knot steps {fine} and {coarse} must be positive and the fine one at most the coarse one")
    spans = _get(knots, "fine_spans", "knots")
    if not isinstance(spans, list) or any(not isinstance(span, list) or len(span) != 2 for span in spans):
        raise ValueError("fine_spans must be a list of [first, stop] pairs")
    spans = [(_code(first, "span start"), _code(stop, "span stop")) for first, stop in spans]
    if any(not 0 <= first < stop <= points for first, stop in spans):
        raise ValueError(f"a fine span lies outside the record of {points} samples")
    index = table_knots(points, coarse, fine, spans)
    pulses = _get(table, "pulses", "the model table")
    checked["tap_pulses"] = {}
    for source in SOURCES:
        entry = _get(pulses, source, "pulses")
        checked["tap_pulses"][source] = {}
        for tap in TAPS:
            counts = numpy.asarray(_get(entry, tap, f"pulses {source}"))
            if counts.dtype.kind not in "iu" or counts.shape != index.shape:
                raise ValueError(f"pulses {source} {tap} must be {index.size} whole counts")
            checked["tap_pulses"][source][tap] = periodic_spline(index, counts * checked["unit"], points)
    return checked


# CHAIN
def circular(pulse, response):
    """A periodic record through a finite impulse response, the response folded onto the record."""
    points = pulse.size
    folded = numpy.zeros(points)
    numpy.add.at(folded, numpy.arange(response.size) % points, response)
    return numpy.fft.irfft(numpy.fft.rfft(pulse) * numpy.fft.rfft(folded), points)


def noise_matrix(responses, step, bandwidth=NOISE_BANDWIDTH):
    """Matrix M such that noise that is white from DC to 'bandwidth' at the input of responses summed with
    weights w has an rms of noise * sqrt(w M w) at their output.

    Entry (a, b) sums over lags k the cross-correlation of responses a and b times sinc(2 bandwidth k step),
    the input's own autocorrelation."""
    length = max(len(response) for response in responses)
    padded = [numpy.pad(numpy.asarray(response, float), (0, length - len(response))) for response in responses]
    lags = numpy.arange(1 - length, length)
    window = numpy.sinc(2 * bandwidth * lags * step)
    matrix = numpy.empty((len(padded), len(padded)))
    for first, left in enumerate(padded):
        for second, right in enumerate(padded):
            matrix[first, second] = numpy.correlate(left, right, mode="full") @ window
    return (matrix + matrix.T) / 2


def check_codes(codes):
    result = {tap: _code(_get(codes, tap, "the tap codes"), f"{tap} code") for tap in TAPS}
    if any(not 0 <= code <= CODE_MAX for code in result.values()):
        raise ValueError(f"a tap code lies outside 0 to {CODE_MAX}: {result}")
    return result


def _lane_array(values, name, low, high, bits):
    array = numpy.asarray(values)
    if array.shape != (bits,) or array.dtype.kind not in "iu":
        raise ValueError(f"{name} codes must be {bits} integers, got {values!r}")
    if array.min() < low or array.max() > high:
        raise ValueError(f"a {name} code lies outside {low} to {high}: {array.tolist()}")
    return array.astype(numpy.int64)


def bit_codes(codes, bits):
    """Tap codes of each bit, from one integer per tap for every bit or one list of 'bits' codes per tap."""
    if all(isinstance(_get(codes, tap, "the tap codes"), (int, numpy.integer)) for tap in TAPS):
        return [check_codes(codes)] * bits
    arrays = {tap: _lane_array(codes[tap], tap, 0, CODE_MAX, bits) for tap in TAPS}
    return [{tap: int(arrays[tap][bit]) for tap in TAPS} for bit in range(bits)]


def offset_array(codes, bits):
    return _lane_array(codes, "offset", OFFSET_CODE_LOW, OFFSET_CODE_HIGH, bits)


class Corner:
    """One corner's receive chain, channel and clock path, built from its block results or its model table."""

    def __init__(self, blocks):
        if isinstance(blocks, dict) and "kind" in blocks:
            self.blocks = check_table(blocks)
            self.tap_pulses = self.blocks["tap_pulses"]
            self.response_sums = self.blocks["response_sum"]
            self.noise_form = self.blocks["noise_matrix"]
            self._searched = dict(self.blocks["search"])
        else:
            self.blocks = check_blocks(blocks)
            # Pad to combiner output through each tap at its fit code
            preamp, first, second = (self.blocks[stage] for stage in STAGES)
            paths = {"pre": preamp, "main": numpy.convolve(preamp, first)}
            paths["post"] = numpy.convolve(paths["main"], second)
            responses = {tap: numpy.convolve(self.blocks["combiner"][tap], paths[tap]) for tap in TAPS}
            self.tap_pulses = {source: {tap: circular(pulse, responses[tap]) for tap in TAPS}
                               for source, pulse in self.blocks["pulses"].items()}
            self.response_sums = {tap: float(responses[tap].sum()) for tap in TAPS}
            self.noise_form = noise_matrix([responses[tap] for tap in TAPS], self.blocks["step"])
            self._searched = None
        self.step = self.blocks["step"]
        self.time = numpy.arange(self.blocks["points"]) * self.step
        self.record_bits = _record_bits(self.blocks["points"], self.step)
        self.source_centre = source_pulse_centre(self.blocks["start"])

    # LINEAR CHAIN
    def weights(self, codes):
        codes = check_codes(codes)
        return {tap: float(self.blocks["weights"][tap][codes[tap]]) for tap in TAPS}

    def pulse(self, codes, source="victim"):
        weights = self.weights(codes)
        return sum(weights[tap] * self.tap_pulses[source][tap] for tap in TAPS)

    def dc(self, codes):
        """Combiner output with every source at 0, the chain's own offset trimmed away."""
        levels = self.blocks["levels"]
        weights = self.weights(codes)
        return float(sum(weights[tap] * self.response_sums[tap] for tap in TAPS) * (levels["pad_low"] - levels["vref"]))

    def noise(self, codes, noise=NOISE_RMS):
        # The input noise is taken as white from DC to 1 GHz at the pad and referred to the combiner
        # output through the chain at these codes, so the boost of the side taps raises it
        weights = numpy.array([self.weights(codes)[tap] for tap in TAPS])
        return float(noise * math.sqrt(max(weights @ self.noise_form @ weights, 0.0)))

    def chain_offset(self, codes):
        """Combiner output with the preamp input at zero and the offset DAC at code 0, from the fits' intercepts.

        Each fit gives its output as its FIR on its input plus its intercept, so the offset runs down the
        chain through the sections' DC gains and reaches the combiner output through each tap's FIR sum
        scaled to its code."""
        chain = self.blocks["chain"]
        intercept, gain = chain["intercept"], chain["dc_gain"]
        taps = {"pre": intercept["preamp"]}
        taps["main"] = gain["section1"] * taps["pre"] + intercept["section1"]
        taps["post"] = gain["section2"] * taps["main"] + intercept["section2"]
        weights = self.weights(codes)
        return float(sum(weights[tap] * chain["combiner_sum"][tap] * taps[tap] for tap in TAPS)
                     + intercept["combiner"])

    # TAP CODES
    def search(self):
        """Tap codes for the widest least opening of the noise-free PRBS7 eye over the window.

        Every face triple of code_faces is tried with the measured gain per code. The gains are not
        exactly proportional to code, so the best face is then refined one tap at a time over every code."""
        if self._searched is not None:
            return dict(self._searched)
        bits = numpy.asarray(prbs.prbs7(PERIOD_BITS))
        samples_per_ui = int(round(UI / self.step))
        offsets = offsets_for(samples_per_ui)
        reference = float(self.time[numpy.argmax(self.tap_pulses["victim"]["main"])])
        stacked = numpy.stack([prbs_levels(cursors(self.time, self.tap_pulses["victim"][tap], reference, offsets),
                                           bits) for tap in TAPS])
        table = numpy.stack([self.blocks["weights"][tap] for tap in TAPS])

        def evaluate(triples):
            best = (-numpy.inf, None, None)
            for first in range(0, len(triples), 256):
                part = triples[first:first + 256]
                weights = table[numpy.arange(3), part]
                profile, centres = best_eye(numpy.tensordot(weights, stacked, axes=(1, 0)), bits, offsets)
                index = numpy.unravel_index(numpy.argmax(profile), profile.shape)
                if profile[index] > best[0]:
                    best = (float(profile[index]), tuple(int(code) for code in part[index[0]]),
                            float(centres[index[1]]))
            return best

        best = evaluate(code_faces())
        for _ in range(2 * CODES):
            moved = False
            for axis in range(3):
                triples = numpy.repeat([best[1]], CODES, axis=0)
                triples[:, axis] = numpy.arange(CODES)
                allowed = (triples[:, 1] > 0) & (triples[:, 0] + triples[:, 2] <= 2 * triples[:, 1])
                candidate = evaluate(triples[allowed])
                if candidate[0] > best[0] + 1e-12:
                    best, moved = candidate, True
            if not moved:
                break
        height, (pre, main, post), centre = best
        self._searched = {"pre": pre, "main": main, "post": post, "eye_v": height, "centre_s": reference + centre}
        return dict(self._searched)

    # CLOCK
    def instants(self, trim_code, centre=None):
        """Even and odd sampling instants as offsets from the eye frame's centre, each within half a UI."""
        trim = self.blocks["trim"]
        if trim_code not in trim["codes"]:
            raise ValueError(f"trim code {trim_code} was not measured")
        index = trim["codes"].index(trim_code)
        centre = self.search()["centre_s"] if centre is None else centre
        even = self.source_centre + self.blocks["wck_flight"] + trim["delay"][index] + self.blocks["aperture"]
        odd = even + trim["spacing"][index] - UI
        return tuple(float((instant - centre + UI / 2) % UI - UI / 2) for instant in (even, odd))

    def pre_cursors(self, centre):
        """How many bits after the decided one have begun to arrive by the last instant of the eye span."""
        latency = (centre - self.blocks["start"]) % (self.record_bits * UI)
        count = math.floor((latency + EYE_SPAN * UI) / UI) + 1
        return int(min(max(count, 1), self.record_bits - 1))

    # STATISTICAL EYE
    def cursor_tables(self, codes, centre, offsets):
        """Victim cursors (decided bit first) and both aggressors' cursors, one row per offset, unfolded."""
        tables = [cursors(self.time, self.pulse(codes, source), centre, offsets, UI, self.record_bits).T
                  for source in SOURCES]
        return tables[0], numpy.concatenate(tables[1:], axis=1)

    def statistical_eye(self, codes, trim_codes=None, centre=None, raw=None, noise=NOISE_RMS, jitter=JITTER_RMS,
                        slicer=SLICER_OFFSET, target=TARGET_BER, time_step=TIME_STEP, offset_codes=None):
        """BER over time and threshold with independent data on the victim and its aggressors, the input
        noise and the clock jitter, and the eye of every sampler of the lane at each trim code.

        'codes' holds one tap code per tap for every bit, or one list of codes per tap with a code for each
        bit; bits with equal codes share one evaluation. 'raw' holds each bit's raw even and odd sampler
        offsets (bits by 2, volts at the combiner output), drawn with OFFSET_SEED when not given.
        Without 'offset_codes' each sampler sits half the difference of its bit's two raw offsets off, and
        the DAC's half LSB and the 3 sigma slicer offset both ways around that. With the logic's offset
        codes (one a bit) each sampler sits at its raw offset less the chain's own offset and the DAC's
        output, and the 3 sigma slicer offset both ways around that. Widths and margins are in UI."""
        centre = self.search()["centre_s"] if centre is None else float(centre)
        raw = raw_offsets()[:, :2] if raw is None else numpy.asarray(raw, float)
        if raw.ndim != 2 or raw.shape[1] != 2 or not raw.size or not numpy.all(numpy.isfinite(raw)):
            raise ValueError("the raw offsets must be finite, one row of even and odd per bit")
        bits = raw.shape[0]
        per_bit = bit_codes(codes, bits)
        trim_codes = self.blocks["trim"]["codes"] if trim_codes is None else list(trim_codes)
        offsets = numpy.arange(-round(EYE_SPAN * UI / time_step), round(EYE_SPAN * UI / time_step) + 1) * time_step

        # thresholds of each sampler both ways
        if offset_codes is None:
            worst_case = self.blocks["offset_lsb"] / 2 + slicer
            half_difference = (raw[:, 0] - raw[:, 1]) / 2
            residual = numpy.stack([half_difference, -half_difference], axis=1)
        else:
            offset_codes = offset_array(offset_codes, bits)
            worst_case = slicer
            chain = numpy.array([self.chain_offset(bit) for bit in per_bit])
            residual = raw - (chain + offset_codes * self.blocks["offset_lsb"])[:, None]
        samplers = residual[:, :, None] + numpy.array([-worst_case, worst_case])

        # Every bit has the same channel and its own independent aggressors, so bits with equal codes
        # share one distribution and differ only in their samplers' thresholds
        groups = {}
        for bit, triple in enumerate(per_bit):
            groups.setdefault(tuple(triple[tap] for tap in TAPS), []).append(bit)
        sampler_ber = numpy.empty((offsets.size, bits, 2, 2))
        instants, summaries, group_of = {}, [], {}
        for number, (triple, members) in enumerate(groups.items()):
            group_codes = dict(zip(TAPS, triple))
            victim, aggressors = self.cursor_tables(group_codes, centre, offsets)
            dc, sigma = self.dc(group_codes), self.noise(group_codes, noise)
            # nominal, each sampler both ways, then the plot's levels for the first bit's codes
            thresholds = [[0.0], samplers[members].ravel()]
            if number == 0:
                swing = float(victim[:, 0].max())
                voltages = dc + swing * numpy.linspace(-0.25, 1.25, PLOT_LEVELS)
                thresholds.append(voltages)
            ber = jittered(ber_table(victim, aggressors, dc, sigma, numpy.concatenate(thresholds)), time_step, jitter)
            count = 2 * 2 * len(members)
            sampler_ber[:, members] = ber[:, 1:1 + count].reshape(offsets.size, len(members), 2, 2)

            nominal = ber[:, 0]
            stretch = open_stretch(offsets, nominal, target)
            if stretch is None:
                nominal_centre = float(offsets[numpy.argmin(nominal)])
            else:
                nominal_centre = (stretch[0] + stretch[1]) / 2
            # Each instant is taken within half a UI of the nominal eye's centre
            for trim_code in trim_codes:
                moments = [nominal_centre + instant for instant in self.instants(trim_code, centre + nominal_centre)]
                for bit in members:
                    instants[trim_code, bit] = moments
            group_of.update({bit: nominal_centre for bit in members})
            summaries.append({"codes": group_codes, "bits": members, "dc_v": dc, "noise_v": sigma,
                              "chain_offset_v": self.chain_offset(group_codes),
                              "nominal_centre_s": centre + nominal_centre, "nominal_stretch_s": stretch,
                              "bathtub": nominal})
            if number == 0:
                ber_map = ber[:, 1 + count:]

        by_code = {}
        for trim_code in trim_codes:
            table = []
            for bit in range(bits):
                for index, name in enumerate(("even", "odd")):
                    moment = instants[trim_code, bit][index]
                    eyes = [eye_figures(offsets, sampler_ber[:, bit, index, sign], moment, target, group_of[bit])
                            for sign in range(2)]
                    table.append({"bit": bit, "sampler": name, "instant_s": moment,
                                  "threshold_v": [float(value) for value in samplers[bit, index]],
                                  "width_ui": min(eye["width_ui"] for eye in eyes),
                                  "margin_ui": min(eye["margin_ui"] for eye in eyes)})
            by_code[trim_code] = lane_figures(table)
        lead = summaries[0]
        return {"codes": per_bit[0] if len(groups) == 1 else {tap: [bit[tap] for bit in per_bit] for tap in TAPS},
                "offset_codes": offset_codes, "frame_centre_s": centre, "offsets_s": offsets,
                "dc_v": lead["dc_v"], "noise_v": lead["noise_v"], "nominal_centre_s": lead["nominal_centre_s"],
                "instant_s": lead["nominal_centre_s"] - self.source_centre,
                "nominal_stretch_s": lead["nominal_stretch_s"], "bathtub": lead["bathtub"],
                "voltages": voltages, "ber_map": ber_map, "raw_offsets_v": raw,
                "thresholds_v": samplers, "sampler_ber": sampler_ber, "groups": summaries, "by_trim_code": by_code}

    def trained_code(self, nominal_centre):
        """Trim code whose farther instant, even or odd, lies nearest the nominal eye centre."""
        trim = self.blocks["trim"]
        lead = self.source_centre + self.blocks["wck_flight"] + self.blocks["aperture"] - nominal_centre
        return pick_trim_code(trim["codes"], trim["delay"], trim["spacing"], lead)

    # NOISE-FREE EYE
    def noise_free(self, codes, trim_code, centre=None, aggressor_shifts=AGGRESSOR_SHIFTS, time_step=TIME_STEP):
        """Eye height (V) and sampling margin (UI) of the 127-bit PRBS7 at offsets from both instants pooled.

        The aggressors carry the same pattern 'aggressor_shifts' bits ahead, or stay quiet with None."""
        codes = check_codes(codes)
        centre = self.search()["centre_s"] if centre is None else centre
        bits = numpy.asarray(prbs.prbs7(PERIOD_BITS))
        scan = numpy.arange(-round(EYE_SPAN * UI / time_step), round(EYE_SPAN * UI / time_step) + 1) * time_step
        sources = [("victim", 0)]
        if aggressor_shifts is not None:
            sources += list(zip(SOURCES[1:], aggressor_shifts))
        pulses = {source: self.pulse(codes, source) for source, _ in sources}
        lowest_one, highest_zero = numpy.inf, -numpy.inf
        for instant in self.instants(trim_code, centre):
            levels = sum(prbs_levels(cursors(self.time, pulses[source], centre + instant, scan),
                                     numpy.roll(bits, -shift)) for source, shift in sources)
            lowest_one = numpy.minimum(lowest_one, levels[bits == 1].min(axis=0))
            highest_zero = numpy.maximum(highest_zero, levels[bits == 0].max(axis=0))
        opening = lowest_one - highest_zero
        height = float(opening[numpy.abs(scan) <= HEIGHT_SPAN * UI + 1e-15].min())
        return {"eye_v": height, "margin_ui": zero_margin(scan, opening) / UI, "offsets_s": scan, "opening_v": opening}

    # CORNER
    def evaluate(self, trim_codes=None, noise=NOISE_RMS, jitter=JITTER_RMS, lane_codes=None, raw=None):
        """Codes, the statistical eye and the noise-free comparison at the trained trim code and at
        'trim_codes'.

        Without 'lane_codes' the tap codes are the searched ones and the trim code the one nearest the
        nominal eye centre. With the logic's codes (check_lane_codes) those are used, and the noise-free
        entry at each trim code is that of the bits' code set with the least eye."""
        searched = self.search()
        if lane_codes is None:
            codes = {tap: searched[tap] for tap in TAPS}
            eye = self.statistical_eye(codes, raw=raw, noise=noise, jitter=jitter)
            trained = self.trained_code(eye["nominal_centre_s"])
            compared = sorted(set(trim_codes or []) | {trained})
            noise_free = {code: self.noise_free(codes, code) for code in compared}
        else:
            lane = check_lane_codes(lane_codes)
            codes = {tap: lane[tap].tolist() for tap in TAPS}
            trained = lane["trim"]
            compared = sorted(set(trim_codes or []) | {trained})
            eye = self.statistical_eye(codes, compared, raw=raw, noise=noise, jitter=jitter,
                                       offset_codes=lane["offset"])
            noise_free = {}
            for code in compared:
                results = [dict(self.noise_free(group["codes"], code), codes=group["codes"], bits=group["bits"])
                           for group in eye["groups"]]
                noise_free[code] = min(results, key=lambda result: result["eye_v"])
        return {"search": searched, "codes": eye["codes"], "trained_code": trained, "eye": eye,
                "figures": eye["by_trim_code"][trained], "noise_free": noise_free,
                "statistical": {code: eye["by_trim_code"][code] for code in compared}}


def check_lane_codes(codes, bits=LANE_BITS):
    """The logic's tap and offset codes, one list of 'bits' codes each, and its shared trim code."""
    checked = {tap: _lane_array(_get(codes, tap, "the lane codes"), tap, 0, CODE_MAX, bits) for tap in TAPS}
    checked["offset"] = offset_array(_get(codes, "offset", "the lane codes"), bits)
    checked["trim"] = _code(_get(codes, "trim", "the lane codes"), "trim code")
    if not 0 <= checked["trim"] <= CODE_MAX:
        raise ValueError(f"trim code {checked['trim']} lies outside 0 to {CODE_MAX}")
    return checked


# TRIM CODE
def pick_trim_code(codes, delays, spacings, lead):
    """Trim code whose farther instant, even or odd, lies nearest the eye centre, from a sweep whose
    delay rises with every code. 'lead' is the even instant less the eye centre at zero trim delay.
    Each instant is taken within half a UI of the centre, as every bit's eye is the same."""
    codes = [_code(code, "trim code") for code in codes]
    delays, spacings = _array(delays, "trim delay", len(codes)), _array(spacings, "trim spacing", len(codes))
    lead = _number(lead, "instant lead")
    if len(set(codes)) != len(codes):
        raise ValueError("the trim codes repeat")
    order = numpy.argsort(codes)
    codes, delays, spacings = [codes[index] for index in order], delays[order], spacings[order]

    # A step back would give two codes for one instant, and training could settle on either
    if numpy.any(numpy.diff(delays) <= 0):
        steps = numpy.flatnonzero(numpy.diff(delays) <= 0)
        raise ValueError(f"the trim sweep is not monotonic from code {codes[steps[0]]} to {codes[steps[0] + 1]}")

    even = lead + delays
    odd = even + spacings - UI
    folded = [numpy.abs((instant + UI / 2) % UI - UI / 2) for instant in (even, odd)]
    return codes[int(numpy.argmin(numpy.maximum(*folded)))]


# DISTRIBUTIONS
def interference_histogram(values, volt_step):
    """Probabilities of the sum of independent equiprobable 0 or value terms, each value rounded to a grid
    of 'volt_step', with the index of the first bin (bin i lies at (first + i) volt_step) and the mean that
    the rounding took away, which the caller adds back."""
    values = numpy.asarray(values, float)
    shifts = numpy.rint(values / volt_step).astype(numpy.int64)
    residual = float((values - shifts * volt_step).sum() / 2)
    shifts = shifts[shifts != 0]
    shifts = shifts[numpy.argsort(numpy.abs(shifts), kind="stable")]
    first_bin = int(shifts[shifts < 0].sum())
    probability = numpy.zeros(int(numpy.abs(shifts).sum()) + 1)
    low = high = -first_bin
    probability[low] = 1.0
    for shift in shifts:
        part = 0.5 * probability[low:high + 1]
        probability[low:high + 1] = part
        probability[low + shift:high + 1 + shift] += part
        low, high = min(low, low + shift), max(high, high + shift)
    return probability, first_bin, residual


def coarsen(probability, first_bin, factor):
    """A histogram on a grid 'factor' times coarser, each bin split between the two coarse bins around it
    so that the mean stays exact, with the new first bin."""
    position = (first_bin + numpy.arange(probability.size)) / factor
    lower = numpy.floor(position).astype(numpy.int64)
    fraction = position - lower
    first = int(lower[0])
    size = int(lower[-1]) - first + 2
    result = numpy.bincount(lower - first, probability * (1 - fraction), size)
    result += numpy.bincount(lower - first + 1, probability * fraction, size)
    return result, first


def noisy_tails(probability, noise_bins, reach):
    """Below(m) = P(x + n < m) and above(m) = P(x + n > m) on the histogram's grid widened by 'reach' bins,
    for Gaussian noise n of 'noise_bins' rms. Only positive terms are summed, so the far tails keep their
    precision, and the noise is cut at 'reach' bins."""
    rising = scipy.special.ndtr(numpy.arange(-reach, reach + 1) / noise_bins)
    size = probability.size
    cumulative = numpy.concatenate([[0.0], numpy.cumsum(probability)])
    remaining = numpy.concatenate([numpy.cumsum(probability[::-1])[::-1], [0.0]])
    m = numpy.arange(-reach, size + reach)
    below = numpy.convolve(probability, rising) + cumulative[numpy.clip(m - reach, 0, size)]
    above = numpy.convolve(probability, rising[::-1]) + remaining[numpy.clip(m + reach + 1, 0, size)]
    return below, above


def _tail_at(tail, positions, left, right):
    floor = numpy.log(1e-300)
    logs = numpy.log(numpy.maximum(tail, 1e-300))
    return numpy.exp(numpy.interp(positions, numpy.arange(tail.size), logs,
                                  left=numpy.log(max(left, 1e-300)), right=numpy.log(max(right, 1e-300)))
                     .clip(floor, 0.0))


def ber_table(victim, aggressors, dc, noise, thresholds, fine_step=FINE_STEP):
    """BER of a sampler at each offset (row) and threshold (V), before jitter.

    victim holds the cursors at each offset with the decided bit's first, aggressors the cursors of
    every other source. Every bit is independent and equiprobable and the noise Gaussian of rms 'noise'.
    A one is missed when dc + victim[0] + interference + noise falls below the threshold, a zero when
    dc + interference + noise rises above it, and the BER is their mean."""
    victim, aggressors = numpy.atleast_2d(victim), numpy.atleast_2d(aggressors)
    thresholds = numpy.asarray(thresholds, float)
    if victim.shape[0] != aggressors.shape[0] or not numpy.all(numpy.isfinite(victim)):
        raise ValueError("victim and aggressor cursors need one finite row per offset")
    if not noise > 0:
        raise ValueError("the noise must be above zero")
    interference = numpy.concatenate([victim[:, 1:], aggressors], axis=1)

    # The interference is summed on a fine grid, where rounding moves a pattern by about
    # sqrt(cursors) fine steps, and then moved once to a grid of noise / 16 for the noise
    span = numpy.abs(interference).sum(axis=1).max()
    fine_step = max(min(fine_step, noise / NOISE_BINS), span / MAX_BINS)
    factor = max(1, int(noise / NOISE_BINS / fine_step))
    step = factor * fine_step
    noise_bins = noise / step
    reach = int(math.ceil(NOISE_REACH * noise_bins))
    result = numpy.empty((victim.shape[0], thresholds.size))
    for row in range(victim.shape[0]):
        probability, first_bin, residual = interference_histogram(interference[row], fine_step)
        probability, first_bin = coarsen(probability, first_bin, factor)
        below, above = noisy_tails(probability, noise_bins, reach)
        origin = first_bin - reach
        ones = (thresholds - dc - residual - victim[row, 0]) / step - origin
        zeros = (thresholds - dc - residual) / step - origin
        result[row] = 0.5 * (_tail_at(below, ones, 0.0, 1.0) + _tail_at(above, zeros, 1.0, 0.0))
    return result


def jittered(ber, time_step, jitter):
    """BER averaged over Gaussian displacements of the sampling instant, along the first axis.

    Each grid point stands for the interval around it, so the weights are the Gaussian's mass there."""
    ber = numpy.asarray(ber, float)
    if jitter == 0:
        return ber.copy()
    if not jitter > 0:
        raise ValueError("the jitter must not be negative")
    reach = int(math.ceil(JITTER_REACH * jitter / time_step))
    edges = (numpy.arange(-reach, reach + 2) - 0.5) * time_step / jitter
    weights = numpy.diff(scipy.special.ndtr(edges))
    weights /= weights.sum()
    padded = numpy.pad(ber, [(reach, reach)] + [(0, 0)] * (ber.ndim - 1), mode="edge")
    return sum(weight * padded[index:index + ber.shape[0]] for index, weight in enumerate(weights))


# EYE EDGES
def open_stretch(times, ber, target=TARGET_BER, prefer=0.0):
    """Edges of the run of BER under 'target' that holds the least BER, the run nearest 'prefer' on a tie,
    interpolated on log BER; None when no point is under it."""
    times, ber = numpy.asarray(times, float), numpy.asarray(ber, float)
    if times.shape != ber.shape or times.ndim != 1 or times.size < 3 or not numpy.all(numpy.isfinite(ber)):
        raise ValueError("times and BER must be equal finite one-dimensional arrays")
    passing = ber < target
    if not passing.any():
        return None
    logs = numpy.log10(numpy.maximum(ber, 1e-300))
    best = int(numpy.lexsort((numpy.abs(times - prefer), logs))[0])
    left = right = best
    while left > 0 and passing[left - 1]:
        left -= 1
    while right < times.size - 1 and passing[right + 1]:
        right += 1
    if left == 0 or right == times.size - 1:
        raise ValueError("the open eye reaches the end of the time span")
    level = math.log10(target)

    def crossing(inside, outside):
        fraction = (level - logs[inside]) / (logs[outside] - logs[inside])
        return float(times[inside] + fraction * (times[outside] - times[inside]))

    return crossing(left, left - 1), crossing(right, right + 1), float(times[best])


def eye_figures(times, ber, instant, target=TARGET_BER, prefer=0.0):
    """Width of the open stretch and the instant's distance to its nearer edge, both in UI and the
    margin negative outside. With no open point the margin is the distance to the least BER, negative."""
    stretch = open_stretch(times, ber, target, prefer)
    if stretch is None:
        least = float(numpy.asarray(times)[numpy.argmin(ber)])
        return {"width_ui": 0.0, "margin_ui": -abs(instant - least) / UI, "edges_s": None}
    left, right, _ = stretch
    margin = min(instant - left, right - instant)
    if not left <= instant <= right:
        margin = -min(abs(instant - left), abs(instant - right))
    return {"width_ui": (right - left) / UI, "margin_ui": margin / UI, "edges_s": (left, right)}


def zero_margin(offsets, opening):
    """Distance from offset 0 to the nearer offset where the opening falls to zero, negative when it is
    shut at 0 (then the distance to the nearest open offset, or to the widest point if none is open)."""
    offsets, opening = numpy.asarray(offsets, float), numpy.asarray(opening, float)
    if (offsets.shape != opening.shape or offsets.ndim != 1 or offsets.size < 3
            or not numpy.all(numpy.isfinite(opening))):
        raise ValueError("offsets and opening must be equal finite one-dimensional arrays")
    if not offsets[0] < 0 < offsets[-1]:
        raise ValueError("the offsets must span 0")
    here = float(numpy.interp(0.0, offsets, opening))
    sign = numpy.sign(opening)
    changes = numpy.nonzero(numpy.diff(sign > 0))[0]
    crossings = [offsets[index] + (offsets[index + 1] - offsets[index]) * opening[index]
                 / (opening[index] - opening[index + 1]) for index in changes]
    if here > 0:
        if not crossings:
            raise ValueError("the eye stays open over the whole scan")
        return float(min(abs(value) for value in crossings))
    if not crossings:
        return -abs(float(offsets[numpy.argmax(opening)]))
    return -float(min(abs(value) for value in crossings))


def lane_figures(table):
    """Worst width and worst margin over every bit and sampler, with where each was found."""
    if not table:
        raise ValueError("no sampler results")
    narrowest = min(table, key=lambda entry: entry["width_ui"])
    closest = min(table, key=lambda entry: entry["margin_ui"])
    return {"read_eye_width_ui": narrowest["width_ui"], "sampling_margin_ui": closest["margin_ui"],
            "narrowest": (narrowest["bit"], narrowest["sampler"]), "closest": (closest["bit"], closest["sampler"]),
            "samplers": table}


# OFFSETS
def raw_offsets(seed=OFFSET_SEED, bits=LANE_BITS, slicer=SLICER_OFFSET):
    """Raw offsets of each bit's even, odd and error samplers (bits by 3, V at the combiner output)."""
    return numpy.random.default_rng(seed).normal(0.0, slicer / 3, (bits, 3))


def calibrated_codes(raw, chain_offset, offset_lsb):
    """Offset DAC code of each bit that cancels the mean of its even and odd samplers' raw offsets less the
    chain's own offset, as a calibration on both samplers would find it, within the DAC's range."""
    raw = numpy.asarray(raw, float)
    wanted = ((raw[:, 0] + raw[:, 1]) / 2 - numpy.asarray(chain_offset, float)) / offset_lsb
    return numpy.clip(numpy.rint(wanted), OFFSET_CODE_LOW, OFFSET_CODE_HIGH).astype(int)


# LANE STREAM
PRBS7 = numpy.asarray(prbs.prbs7(PERIOD_BITS), numpy.int8)
LaneState = collections.namedtuple("LaneState", "trim weights base sigma error_threshold calibration")


def stream_raw(raw, bits=LANE_BITS):
    """Raw offsets of every sampler of the lane (bits by 3: even, odd, error): 'seeded' draws them with
    OFFSET_SEED, 'zero' gives none, and an array is taken as given."""
    if isinstance(raw, str):
        if raw == "seeded":
            return raw_offsets(OFFSET_SEED, bits)
        if raw == "zero":
            return numpy.zeros((bits, 3))
        raise ValueError(f"raw offsets must be 'seeded', 'zero' or an array, not {raw!r}")
    array = numpy.asarray(raw)
    if array.shape != (bits, 3) or array.dtype.kind not in "iuf" or not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"raw offsets must be finite volts, {bits} rows of even, odd and error")
    return array.astype(float)


class LaneStream:
    """Every bit's data and error sampler decisions of the lane, a word a call, at the codes that the logic
    drives, with the line history kept between calls.

    The codes given with the call for word w decide word w + latency; the words before the first call's
    codes take effect decide at them. Word w holds line bits 16 w - 1 to 16 w + 14 in hand-off order (odd
    q0, even q0, odd q1, ...): even line bits go to the even sampler, odd ones to the odd sampler, and the
    error sampler decides each even bit against Vsw. The model applies no offset trim of its own: a data
    sampler decides 1 where dc + data cursors + chain_offset + offset code x LSB + noise exceeds its raw
    offset, and the error sampler where it exceeds Vsw plus its own raw offset. A bit in calibration
    mode has its preamp inputs on VREF and sees chain_offset + offset code x LSB + noise alone.

    The victim carries PRBS7 (every bit the same phase, from line bit 0) or seeded random data, chosen for
    the line bits that a call draws first, and each bit its own random aggressors. Noise is drawn for each
    bit and decision, jitter for each decision and shared by the lane's bits. All draws come a block at a
    time from 'seed', so one stream is the same however its words are split between calls."""

    def __init__(self, corner, raw="seeded", latency=1, seed=STREAM_SEED, noise=NOISE_RMS, jitter=JITTER_RMS):
        self.corner = corner if isinstance(corner, Corner) else Corner(corner)
        self.raw = stream_raw(raw)
        self.latency = _code(latency, "latency")
        if self.latency < 1:
            raise ValueError("codes reach the decisions at least one word later")
        self.noise, self.jitter = _number(noise, "noise"), _number(jitter, "jitter")
        if self.noise < 0 or self.jitter < 0:
            raise ValueError("noise and jitter must not be negative")
        self.centre = self.corner.search()["centre_s"]
        self.record = self.corner.record_bits
        self.future = self.corner.pre_cursors(self.centre)
        self.grid = numpy.arange(-STREAM_REACH, STREAM_REACH + STREAM_STEP / 2, STREAM_STEP)
        draws = numpy.random.SeedSequence(seed).spawn(4)
        self._random = dict(zip(("jitter", "noise", "aggressors", "data"), map(numpy.random.default_rng, draws)))
        self.word_index = 0
        self._pending = collections.deque()
        self._kernels = collections.OrderedDict()
        self._states = collections.OrderedDict()
        self._bit_sets = {}
        self._draws = {}

        # Line bits (line by bits) from the first that word 0 reads: the victim's up to where it was drawn,
        # the aggressors' and the random data's a block ahead
        self._line_start = self._line_end = self._victim_end = self.future - self.record
        self._victim = numpy.zeros((0, LANE_BITS))
        self._aggressors = numpy.zeros((2, 0, LANE_BITS))
        self._data = numpy.zeros((0, LANE_BITS), numpy.int8)

    # CALLS
    def word(self, pre, main, post, swing, offset, trim, calibration=None, pattern="prbs7"):
        """One word's decisions: data (8, 16) and error (8, 8) as int8, and the line bits sent (8, 16)."""
        result = self.words(1, pre, main, post, swing, offset, trim, calibration, pattern)
        return {name: values[0] for name, values in result.items()}

    def words(self, count, pre, main, post, swing, offset, trim, calibration=None, pattern="prbs7"):
        """'count' words from codes given once, which take effect 'latency' words in as they would over
        single calls: data (count, 8, 16), error (count, 8, 8) and sent (count, 8, 16)."""
        count = _code(count, "word count")
        if count < 1:
            raise ValueError("at least one word")
        if pattern not in PATTERNS:
            raise ValueError(f"pattern must be one of {PATTERNS}, not {pattern!r}")
        state = self._state(pre, main, post, swing, offset, trim, calibration)
        if not self._pending:
            self._pending.extend([state] * self.latency)
        schedule = []
        for _ in range(count):
            self._pending.append(state)
            schedule.append(self._pending.popleft())

        first_word = self.word_index
        self._extend(WORD_BITS * (first_word + count) - 2 + self.future, pattern)
        parts = []
        index = 0
        while index < count:
            stop = index + 1
            while stop < count and stop - index < STREAM_CHUNK and schedule[stop] is schedule[index]:
                stop += 1
            parts.append(self._decide(first_word + index, stop - index, schedule[index]))
            index = stop
        self.word_index += count
        self._forget(WORD_BITS * self.word_index - 1 - (self.record - self.future - 1))
        return {name: numpy.concatenate([part[name] for part in parts]) for name in ("data", "error", "sent")}

    # CODES
    def _state(self, pre, main, post, swing, offset, trim, calibration):
        arrays = [_lane_array(values, name, 0, CODE_MAX, LANE_BITS)
                  for values, name in ((pre, "pre"), (main, "main"), (post, "post"), (swing, "swing"))]
        arrays.append(offset_array(offset, LANE_BITS))
        trim = _code(trim, "trim code")
        if trim not in self.corner.blocks["trim"]["codes"]:
            raise ValueError(f"trim code {trim} was not measured")
        if calibration is None:
            calibration = numpy.zeros(LANE_BITS, bool)
        else:
            calibration = numpy.asarray(calibration)
            if (calibration.shape != (LANE_BITS,) or calibration.dtype.kind not in "biu"
                    or not numpy.isin(calibration, (0, 1)).all()):
                raise ValueError(f"calibration must be {LANE_BITS} values of 0 or 1, got {calibration!r}")
            calibration = calibration.astype(bool)
        key = numpy.stack(arrays).tobytes() + calibration.tobytes() + trim.to_bytes(1, "little")
        if key in self._states:
            self._states.move_to_end(key)
            return self._states[key]

        pre, main, post, swing, offset = arrays
        sets = [self._bit_set(int(pre[bit]), int(main[bit]), int(post[bit])) for bit in range(LANE_BITS)]
        weights = numpy.array([weights for weights, _, _, _ in sets])
        dc = numpy.array([dc for _, dc, _, _ in sets])
        chain = numpy.array([chain for _, _, chain, _ in sets])
        sigma = numpy.array([sigma for _, _, _, sigma in sets])
        trimmed = chain + offset * self.corner.blocks["offset_lsb"]
        state = LaneState(trim=trim, weights=weights.T.copy(),
                          base=numpy.where(calibration, trimmed, dc + trimmed), sigma=sigma,
                          error_threshold=self.corner.blocks["swing"][swing] + self.raw[:, 2],
                          calibration=calibration)
        self._states[key] = state
        if len(self._states) > STATE_CACHE:
            self._states.popitem(last=False)
        return state

    def _bit_set(self, pre, main, post):
        key = (pre, main, post)
        if key not in self._bit_sets:
            codes = {"pre": pre, "main": main, "post": post}
            weights = self.corner.weights(codes)
            self._bit_sets[key] = (numpy.array([weights[tap] for tap in TAPS]), self.corner.dc(codes),
                                   self.corner.chain_offset(codes), self.corner.noise(codes, self.noise))
        return self._bit_sets[key]

    def kernel(self, trim):
        """Cursors of every source and tap at both instants over the jitter grid, along a window of line bits
        that ends 'future' bits after the decided one: (source, even and odd, grid, tap, window).

        The cursors are rounded to KERNEL_UNIT, so their sums with bits of 0 and 1 are exact in any order
        and a word gives the same levels whether it is computed alone or with others."""
        if trim in self._kernels:
            self._kernels.move_to_end(trim)
            return self._kernels[trim]
        record = self.record
        order = (record - self.future - 1 - numpy.arange(record)) % record
        kernels = numpy.empty((len(SOURCES), 2, self.grid.size, len(TAPS), record))
        for parity, instant in enumerate(self.corner.instants(trim, self.centre)):
            for index, source in enumerate(SOURCES):
                for tap_index, tap in enumerate(TAPS):
                    table = cursors(self.corner.time, self.corner.tap_pulses[source][tap], self.centre + instant,
                                    self.grid, UI, record)
                    kernels[index, parity, :, tap_index] = table[order].T
        kernels = numpy.rint(kernels / KERNEL_UNIT) * KERNEL_UNIT
        self._kernels[trim] = kernels
        if len(self._kernels) > KERNEL_CACHE:
            self._kernels.popitem(last=False)
        return kernels

    # LINE
    def _extend(self, last, pattern):
        """Line bits up to 'last': aggressors and random data a block at a time, the victim by 'pattern'."""
        block = STREAM_BLOCK * WORD_BITS
        while self._line_end <= last:
            aggressors = self._random["aggressors"].integers(0, 2, (2, block, LANE_BITS), dtype=numpy.int8)
            data = self._random["data"].integers(0, 2, (block, LANE_BITS), dtype=numpy.int8)
            self._aggressors = numpy.concatenate([self._aggressors, aggressors], axis=1)
            self._data = numpy.concatenate([self._data, data])
            self._line_end += block
        if self._victim_end <= last:
            line = numpy.arange(self._victim_end, last + 1)
            if pattern == "prbs7":
                bits = numpy.broadcast_to(PRBS7[line % PERIOD_BITS, None], (line.size, LANE_BITS))
            else:
                bits = self._data[line - self._line_start]
            self._victim = numpy.concatenate([self._victim, bits])
            self._victim_end = last + 1

    def _forget(self, first):
        drop = first - self._line_start
        if drop > 2 * STREAM_BLOCK * WORD_BITS:
            self._victim = self._victim[drop:]
            self._aggressors = self._aggressors[:, drop:]
            self._data = self._data[drop:]
            self._line_start = first

    def _noise_and_jitter(self, first_word, count):
        """Standard normal draws of each decision's noise (decisions by bits) and jitter (decisions)."""
        noise, jitter = [], []
        for word in range(first_word, first_word + count):
            block, row = divmod(word, STREAM_BLOCK)
            if block not in self._draws:
                self._draws = {key: value for key, value in self._draws.items() if key >= block - 1}
                self._draws[block] = (
                    self._random["noise"].standard_normal((STREAM_BLOCK, WORD_BITS, LANE_BITS)),
                    self._random["jitter"].standard_normal((STREAM_BLOCK, WORD_BITS)))
            noise.append(self._draws[block][0][row])
            jitter.append(self._draws[block][1][row])
        return numpy.concatenate(noise), numpy.concatenate(jitter)

    # DECISIONS
    def _decide(self, first_word, count, state):
        decisions = WORD_BITS * count
        first = WORD_BITS * first_word - 1
        parity = numpy.arange(first, first + decisions) % 2
        noise, jitter = self._noise_and_jitter(first_word, count)

        # jitter grid points either side of each instant
        shift = numpy.clip(jitter * self.jitter, self.grid[0], self.grid[-1])
        position = (shift - self.grid[0]) / STREAM_STEP
        lower = numpy.minimum(position.astype(int), self.grid.size - 2)
        fraction = (position - lower)[:, None, None]
        rows = (parity[:, None], lower[:, None] + numpy.arange(2))

        # Each decision's window of line bits is a contiguous block of the line, so the sliding view
        # reaches the product with no copy
        start = first - (self.record - self.future - 1) - self._line_start
        sources = [self._victim, self._aggressors[0], self._aggressors[1]]
        sums = 0.0
        for kernel, line in zip(self.kernel(state.trim), sources):
            windows = numpy.lib.stride_tricks.sliding_window_view(line, self.record, axis=0)[start:start + decisions]
            sums = sums + numpy.matmul(kernel[rows].reshape(decisions, 2 * len(TAPS), self.record),
                                       windows.transpose(0, 2, 1))
        sums = sums.reshape(decisions, 2, len(TAPS), LANE_BITS)
        taps = (1 - fraction) * sums[:, 0] + fraction * sums[:, 1]
        data = state.weights[0] * taps[:, 0] + state.weights[1] * taps[:, 1] + state.weights[2] * taps[:, 2]
        level = numpy.where(state.calibration, 0.0, data) + state.base + state.sigma * noise

        threshold = numpy.where(parity[:, None] == 0, self.raw[:, 0], self.raw[:, 1])
        even = parity == 0
        decided = start + self.record - self.future - 1
        sent = self._victim[decided:decided + decisions].astype(numpy.int8)
        return {"data": (level > threshold).astype(numpy.int8).reshape(count, WORD_BITS, LANE_BITS).transpose(0, 2, 1),
                "error": (level[even] > state.error_threshold).astype(numpy.int8)
                .reshape(count, WORD_BITS // 2, LANE_BITS).transpose(0, 2, 1),
                "sent": sent.reshape(count, WORD_BITS, LANE_BITS).transpose(0, 2, 1)}


def stream_cpu_s_per_kword(corner, words=STREAM_CPU_WORDS, hold=STREAM_CPU_HOLD, seed=STREAM_SEED):
    """CPU seconds per 1,000 words of a LaneStream, a word a call, from the searched tap codes, with every
    bit's pre, post, swing and offset codes stepping by one every 'hold' words and the trim code every
    eight times that, as adaptation and training move them."""
    corner = corner if isinstance(corner, Corner) else Corner(corner)
    words, hold = _code(words, "word count"), _code(hold, "hold")
    if words < 1 or hold < 1:
        raise ValueError("at least one word and a hold of one word")
    searched = corner.search()
    walk = numpy.random.default_rng(seed)
    trims = sorted(corner.blocks["trim"]["codes"])
    codes = {tap: numpy.full(LANE_BITS, searched[tap]) for tap in TAPS}
    codes["swing"] = numpy.full(LANE_BITS, CODES // 2)
    codes["offset"] = numpy.zeros(LANE_BITS, int)
    trim = len(trims) // 2
    started = time.process_time()
    stream = LaneStream(corner, seed=seed)
    for word in range(words):
        if word and word % hold == 0:
            for name, (low, high) in (("pre", (0, CODE_MAX)), ("post", (0, CODE_MAX)), ("swing", (0, CODE_MAX)),
                                      ("offset", (OFFSET_CODE_LOW, OFFSET_CODE_HIGH))):
                codes[name] = numpy.clip(codes[name] + walk.integers(-1, 2, LANE_BITS), low, high)
            if word % (8 * hold) == 0:
                trim = int(numpy.clip(trim + walk.integers(-1, 2), 0, len(trims) - 1))
        stream.word(codes["pre"], codes["main"], codes["post"], codes["swing"], codes["offset"], trims[trim])
    return 1000 * (time.process_time() - started) / words
