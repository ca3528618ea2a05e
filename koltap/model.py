import math

import numpy
import scipy.signal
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

# CONDITIONS
TARGET_BER = 1e-12
NOISE_RMS = 2e-3  # DQ against VREF
NOISE_BANDWIDTH = 1e9
JITTER_RMS = 4e-12
SLICER_OFFSET = 20e-3  # raw, at 3 sigma
OFFSET_SEED = 2026
OFFSET_CODE_LIMIT = 31  # signed offset DAC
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
STREAM_REACH = 32e-12
STREAM_STEP = 4e-12
STREAM_CHUNK = 1024  # words
STREAM_SETUPS = 64
PLOT_LEVELS = 161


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
    bits = points * step / UI
    if abs(bits - round(bits)) > 1e-6 or round(bits) % PERIOD_BITS or round(bits) == 0:
        raise ValueError(f"the channel record holds {bits:.3f} UI, not a whole number of {PERIOD_BITS}-bit periods")
    checked["pulses"] = pulses
    checked["levels"] = {name: _number(_get(_get(blocks, "levels", "the block results"), name, "levels"),
                                       f"levels {name}") for name in ("pad_low", "pad_high", "vref")}

    # receive chain
    for stage in STAGES:
        entry = _get(blocks, stage, "the block results")
        checked[stage] = _array(_get(entry, "fir", stage), f"{stage} fir")
        for name in ("intercept", "rms_error"):
            _number(_get(entry, name, stage), f"{stage} {name}")
    combiner = _get(blocks, "combiner", "the block results")
    for name in ("intercept", "rms_error"):
        _number(_get(combiner, name, "combiner"), f"combiner {name}")
    firs = _get(combiner, "fir", "combiner")
    fit_codes = _get(combiner, "fit_codes", "combiner")
    gains = _get(combiner, "gain", "combiner")
    checked["combiner"] = {tap: _array(_get(firs, tap, "combiner fir"), f"combiner fir {tap}") for tap in TAPS}
    checked["weights"] = {}
    for tap in TAPS:
        fit = _code(_get(fit_codes, tap, "combiner fit_codes"), f"combiner fit code {tap}")
        if not 0 <= fit <= CODE_MAX:
            raise ValueError(f"combiner fit code {tap} = {fit} is outside 0 to {CODE_MAX}")
        gain = _array(_get(gains, tap, "combiner gain"), f"combiner gain {tap}", CODES)
        if gain[fit] == 0:
            raise ValueError(f"combiner gain {tap} is zero at its fit code {fit}")
        checked["weights"][tap] = gain / gain[fit]
    checked["offset_lsb"] = _number(_get(combiner, "offset_lsb", "combiner"), "combiner offset_lsb")
    if checked["offset_lsb"] <= 0:
        raise ValueError("combiner offset_lsb must be positive")
    checked["swing"] = _array(_get(blocks, "swing", "the block results"), "swing", CODES)

    # clock path
    trim = _get(blocks, "trim", "the block results")
    codes = _get(trim, "codes", "trim")
    if not isinstance(codes, (list, tuple)) or not codes:
        raise ValueError("trim codes is not a non-empty list")
    codes = [_code(code, "trim code") for code in codes]
    if len(set(codes)) != len(codes):
        raise ValueError("the trim codes repeat")
    checked["trim"] = {"codes": codes}
    for name in ("delay", "spacing", "high", "converter"):
        checked["trim"][name] = _array(_get(trim, name, "trim"), f"trim {name}", len(codes))
    return checked


# CHAIN
def circular(pulse, response):
    """A periodic record through a finite impulse response, the response folded onto the record."""
    points = pulse.size
    folded = numpy.zeros(points)
    numpy.add.at(folded, numpy.arange(response.size) % points, response)
    return numpy.fft.irfft(numpy.fft.rfft(pulse) * numpy.fft.rfft(folded), points)


def noise_rms(response, step, noise=NOISE_RMS, bandwidth=NOISE_BANDWIDTH):
    """RMS at the chain's output of noise that is white from DC to 'bandwidth' at its input.

    The output variance is noise^2 times the sum over lags k of the response's autocorrelation times
    sinc(2 bandwidth k step), the input's own autocorrelation."""
    response = numpy.asarray(response, float)
    lags = numpy.arange(1 - response.size, response.size)
    correlation = numpy.correlate(response, response, mode="full")
    return float(noise * math.sqrt(max(correlation @ numpy.sinc(2 * bandwidth * lags * step), 0.0)))


def check_codes(codes):
    result = {tap: _code(_get(codes, tap, "the tap codes"), f"{tap} code") for tap in TAPS}
    if any(not 0 <= code <= CODE_MAX for code in result.values()):
        raise ValueError(f"a tap code lies outside 0 to {CODE_MAX}: {result}")
    return result


class Corner:
    """One corner's receive chain, channel and clock path, built from its block results."""

    def __init__(self, blocks):
        self.blocks = check_blocks(blocks)
        self.step = self.blocks["step"]
        points = self.blocks["pulses"]["victim"].size
        self.time = numpy.arange(points) * self.step
        self.record_bits = int(round(points * self.step / UI))
        self.source_centre = source_pulse_centre(self.blocks["start"])

        # Pad to combiner output through each tap at its fit code
        preamp, first, second = (self.blocks[stage] for stage in STAGES)
        paths = {"pre": preamp, "main": numpy.convolve(preamp, first)}
        paths["post"] = numpy.convolve(paths["main"], second)
        self.responses = {tap: numpy.convolve(self.blocks["combiner"][tap], paths[tap]) for tap in TAPS}
        self.tap_pulses = {source: {tap: circular(pulse, self.responses[tap]) for tap in TAPS}
                           for source, pulse in self.blocks["pulses"].items()}
        self._searched = None
        self._streams = {}

    # LINEAR CHAIN
    def weights(self, codes):
        codes = check_codes(codes)
        return {tap: float(self.blocks["weights"][tap][codes[tap]]) for tap in TAPS}

    def response(self, codes):
        weights = self.weights(codes)
        length = max(response.size for response in self.responses.values())
        total = numpy.zeros(length)
        for tap in TAPS:
            total[:self.responses[tap].size] += weights[tap] * self.responses[tap]
        return total

    def pulse(self, codes, source="victim"):
        weights = self.weights(codes)
        return sum(weights[tap] * self.tap_pulses[source][tap] for tap in TAPS)

    def dc(self, codes):
        """Combiner output with every source at 0, the chain's own offset trimmed away."""
        levels = self.blocks["levels"]
        return float(self.response(codes).sum() * (levels["pad_low"] - levels["vref"]))

    def noise(self, codes, noise=NOISE_RMS):
        # The input noise is taken as white from DC to 1 GHz at the pad and referred to the combiner
        # output through the chain at these codes, so the boost of the side taps raises it
        return noise_rms(self.response(codes), self.step, noise)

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
                        slicer=SLICER_OFFSET, target=TARGET_BER, time_step=TIME_STEP):
        """BER over time and threshold with independent data on the victim and its aggressors, the input
        noise and the clock jitter, and the eye of every sampler of the lane at each trim code.

        'raw' holds each bit's raw even and odd sampler offsets (bits by 2, volts at the combiner output),
        drawn with OFFSET_SEED when not given. Widths and margins are in UI."""
        codes = check_codes(codes)
        centre = self.search()["centre_s"] if centre is None else float(centre)
        raw = raw_offsets()[:, :2] if raw is None else numpy.asarray(raw, float)
        if raw.ndim != 2 or raw.shape[1] != 2 or not raw.size or not numpy.all(numpy.isfinite(raw)):
            raise ValueError("the raw offsets must be finite, one row of even and odd per bit")
        trim_codes = self.blocks["trim"]["codes"] if trim_codes is None else list(trim_codes)
        offsets = numpy.arange(-round(EYE_SPAN * UI / time_step), round(EYE_SPAN * UI / time_step) + 1) * time_step
        # Every bit has the same channel and its own independent aggressors, so one distribution serves
        # all eight and the bits differ only in their samplers' offsets
        victim, aggressors = self.cursor_tables(codes, centre, offsets)
        dc, sigma = self.dc(codes), self.noise(codes, noise)

        # thresholds: nominal, each sampler both ways, then the plot's levels
        worst_case = self.blocks["offset_lsb"] / 2 + slicer
        half_difference = (raw[:, 0] - raw[:, 1]) / 2
        samplers = numpy.stack([half_difference, -half_difference], axis=1)
        samplers = samplers[:, :, None] + numpy.array([-worst_case, worst_case])
        swing = float(victim[:, 0].max())
        voltages = dc + swing * numpy.linspace(-0.25, 1.25, PLOT_LEVELS)
        thresholds = numpy.concatenate([[0.0], samplers.ravel(), voltages])
        ber = jittered(ber_table(victim, aggressors, dc, sigma, thresholds), time_step, jitter)

        nominal = ber[:, 0]
        stretch = open_stretch(offsets, nominal, target)
        if stretch is None:
            nominal_centre = float(offsets[numpy.argmin(nominal)])
        else:
            nominal_centre = (stretch[0] + stretch[1]) / 2
        sampler_ber = ber[:, 1:1 + samplers.size].reshape(offsets.size, *samplers.shape)

        by_code = {}
        for trim_code in trim_codes:
            # Each instant is taken within half a UI of the nominal eye's centre
            instants = [nominal_centre + instant for instant in self.instants(trim_code, centre + nominal_centre)]
            table = []
            for bit in range(raw.shape[0]):
                for index, name in enumerate(("even", "odd")):
                    eyes = [eye_figures(offsets, sampler_ber[:, bit, index, sign], instants[index], target,
                                        nominal_centre) for sign in range(2)]
                    table.append({"bit": bit, "sampler": name, "instant_s": instants[index],
                                  "threshold_v": [float(value) for value in samplers[bit, index]],
                                  "width_ui": min(eye["width_ui"] for eye in eyes),
                                  "margin_ui": min(eye["margin_ui"] for eye in eyes)})
            by_code[trim_code] = lane_figures(table)
        return {"codes": codes, "frame_centre_s": centre, "offsets_s": offsets, "dc_v": dc, "noise_v": sigma,
                "nominal_centre_s": centre + nominal_centre, "instant_s": centre + nominal_centre - self.source_centre,
                "nominal_stretch_s": stretch, "bathtub": nominal, "voltages": voltages,
                "ber_map": ber[:, 1 + samplers.size:], "raw_offsets_v": raw, "thresholds_v": samplers,
                "sampler_ber": sampler_ber, "by_trim_code": by_code}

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

    # SAMPLE STREAMS
    def stream_setup(self, codes, trim_code, grid, noise):
        """Cursors of every source at both instants over the jitter grid, reversed to run along a window of
        line bits (bits after the decided one first), with the DC level and the noise, kept per setting."""
        key = (tuple(codes[tap] for tap in TAPS), trim_code, grid.size, float(grid[0]), noise)
        if key not in self._streams:
            centre = self.search()["centre_s"]
            future = self.pre_cursors(centre)
            order = numpy.arange(-future, self.record_bits - future) % self.record_bits
            pulses = [self.pulse(codes, source) for source in SOURCES]
            kernels = [numpy.concatenate([cursors(self.time, pulse, centre + instant, grid, UI, self.record_bits)
                                          [order].T for instant in self.instants(trim_code, centre)])
                       for pulse in pulses]
            if len(self._streams) >= STREAM_SETUPS:
                self._streams.pop(next(iter(self._streams)))
            self._streams[key] = (kernels, self.dc(codes), self.noise(codes, noise))
        return self._streams[key]

    # CORNER
    def evaluate(self, trim_codes=None, noise=NOISE_RMS, jitter=JITTER_RMS):
        """Codes, the statistical eye and the noise-free comparison at the trained trim code and at
        'trim_codes'."""
        searched = self.search()
        codes = {tap: searched[tap] for tap in TAPS}
        eye = self.statistical_eye(codes, noise=noise, jitter=jitter)
        trained = self.trained_code(eye["nominal_centre_s"])
        compared = sorted(set(trim_codes or []) | {trained})
        return {"search": searched, "codes": codes, "trained_code": trained, "eye": eye,
                "figures": eye["by_trim_code"][trained],
                "noise_free": {code: self.noise_free(codes, code) for code in compared},
                "statistical": {code: eye["by_trim_code"][code] for code in compared}}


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


def trained_thresholds(raw, offset_lsb, limit=OFFSET_CODE_LIMIT):
    """Thresholds of the even, odd and error samplers after the offset DAC takes the mean code of its
    even and odd trainings, and the DAC code per bit."""
    raw = numpy.asarray(raw, float)
    code = numpy.clip(numpy.rint(-(raw[:, 0] + raw[:, 1]) / 2 / offset_lsb), -limit, limit)
    return raw + (code * offset_lsb)[:, None], code.astype(int)


# SAMPLE STREAMS
def sample_words(corner, codes, trim_code, swing_code, words, data=None, first_bit=0, seed=0,
                 offset_seed=OFFSET_SEED, noise=NOISE_RMS, jitter=JITTER_RMS):
    """Decisions of every bit's even, odd and error samplers, word by word, for the logic.

    corner    a Corner or a block-results dict (a Corner keeps its code search between calls)
    codes     dict of pre, main and post tap codes; trim_code and swing_code are ints
    words     number of 125 MHz words
    data      line bits, shape (words * 16,) for every bit or (8, words * 16), taken as periodic for
              the bits before and after it; None sends PRBS7 from bit 'first_bit' of its period, so
              successive calls with first_bit advanced by 16 * words continue the pattern
    seed      noise, jitter and aggressor data; successive calls need different seeds

    Returns a dict of int8 arrays:
    data      (words, 8, 16) decisions in hand-off order: odd q0, even q0, odd q1, even q1 and so on,
              where at each CK edge even bit k comes with odd bit k-1, so word w holds line bits
              16 w - 1 to 16 w + 14 of this call (bit -1 is the one before 'data')
    error     (words, 8, 8) error sampler on the even phase, 1 where the combiner output exceeds +Vsw
    sent      (words, 8, 16) the line bits that 'data' decided, in the same order
    The raw sampler offsets are drawn with 'offset_seed' and trimmed as the offset calibration does."""
    corner = corner if isinstance(corner, Corner) else Corner(corner)
    codes = check_codes(codes)
    swing_code = _code(swing_code, "swing code")
    if not 0 <= swing_code <= CODE_MAX:
        raise ValueError(f"swing code {swing_code} lies outside 0 to {CODE_MAX}")
    words = _code(words, "word count")
    if words < 1:
        raise ValueError("at least one word")
    random = numpy.random.default_rng(seed)
    count = WORD_BITS * words
    centre = corner.search()["centre_s"]
    record = corner.record_bits
    future = corner.pre_cursors(centre)
    line = numpy.arange(-record, count + future)

    # line bits of every source
    if data is None:
        victim = numpy.tile(numpy.asarray(prbs.prbs7(PERIOD_BITS), float)[(first_bit + line) % PERIOD_BITS],
                            (LANE_BITS, 1))
    else:
        data = numpy.asarray(data)
        if data.dtype.kind not in "iub" or data.shape not in ((count,), (LANE_BITS, count)):
            raise ValueError(f"data must be integer bits of shape ({count},) or ({LANE_BITS}, {count})")
        if set(numpy.unique(data)) - {0, 1}:
            raise ValueError("data holds a value other than 0 or 1")
        victim = numpy.broadcast_to(data, (LANE_BITS, count))[:, line % count].astype(float)
    aggressors = random.integers(0, 2, (2, LANE_BITS, line.size)).astype(float)

    grid = numpy.arange(-STREAM_REACH, STREAM_REACH + STREAM_STEP / 2, STREAM_STEP)
    kernels, dc, sigma = corner.stream_setup(codes, trim_code, grid, noise)

    # decided bits n = -1 .. count - 2; window n covers bits n - record + future + 1 .. n + future
    decided = numpy.arange(-1, count - 1)
    starts = decided + future + 1
    parity = decided % 2
    shift = numpy.clip(random.normal(0.0, jitter, decided.size), grid[0], grid[-1])
    position = (shift - grid[0]) / STREAM_STEP
    lower = numpy.minimum(position.astype(int), grid.size - 2) + parity * grid.size
    fraction = position - position.astype(int).clip(max=grid.size - 2)
    levels = numpy.full((LANE_BITS, decided.size), dc)
    for first in range(0, decided.size, STREAM_CHUNK * WORD_BITS):
        part = numpy.arange(first, min(first + STREAM_CHUNK * WORD_BITS, decided.size))
        for bits, kernel in zip([victim, aggressors[0], aggressors[1]], kernels):
            window = bits[:, starts[part[0]]:starts[part[-1]] + record]
            sampled = scipy.signal.fftconvolve(window[:, None, :], kernel[None, :, :], mode="valid", axes=-1)
            columns = numpy.arange(part.size)
            levels[:, part] += ((1 - fraction[part]) * sampled[:, lower[part], columns]
                                + fraction[part] * sampled[:, lower[part] + 1, columns])
    # Decisions a UI apart take independent noise, although the chain colours it
    levels += random.normal(0.0, sigma, levels.shape)

    # decisions
    thresholds, _ = trained_thresholds(raw_offsets(offset_seed)[:LANE_BITS], corner.blocks["offset_lsb"])
    threshold = numpy.where(parity == 0, thresholds[:, 0:1], thresholds[:, 1:2])
    decisions = (levels > threshold).astype(numpy.int8)
    even = parity == 0
    error = (levels[:, even] > corner.blocks["swing"][swing_code] + thresholds[:, 2:3]).astype(numpy.int8)
    sent = victim[:, decided + record].astype(numpy.int8)
    return {"data": decisions.reshape(LANE_BITS, words, WORD_BITS).transpose(1, 0, 2),
            "error": error.reshape(LANE_BITS, words, WORD_BITS // 2).transpose(1, 0, 2),
            "sent": sent.reshape(LANE_BITS, words, WORD_BITS).transpose(1, 0, 2)}
