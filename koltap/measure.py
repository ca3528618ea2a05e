"""Bit comparison and eye opening of sampled NRZ waveforms."""

import numpy


def compare_bits(sent, got):
    """Errors and bits compared between two equal-length bit lists."""
    sent, got = list(sent), list(got)
    if not sent or len(sent) != len(got):
        raise ValueError(f"cannot compare {len(sent)} bits sent with {len(got)} received")
    if {*sent, *got} - {0, 1}:
        raise ValueError("bits must be 0 or 1")
    return sum(a != b for a, b in zip(sent, got)), len(sent)


def _levels(time, volts, instants):
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise ValueError("time and voltage must be equal one-dimensional arrays")
    if not numpy.all(numpy.diff(time) >= 0) or not numpy.all(numpy.isfinite(volts)):
        raise ValueError("time must rise and every voltage must be finite")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("a sampling instant lies outside the waveform")
    return numpy.interp(instants, time, volts)


def eye_profile(time, volts, bits, first, ui, offsets, threshold=0.0):
    """Opening (least one less greatest zero) at each offset into the bit, for bits starting at 'first'."""
    bits = numpy.asarray(bits)
    if bits.size == 0 or set(numpy.unique(bits)) - {0, 1} or not (bits == 1).any() or not (bits == 0).any():
        raise ValueError("the bits need both ones and zeros")
    starts = first + ui * numpy.arange(bits.size)
    opening = []
    for offset in numpy.atleast_1d(offsets):
        sampled = _levels(time, volts, starts + offset) - threshold
        opening.append(sampled[bits == 1].min() - sampled[bits == 0].max())
    return numpy.array(opening)


def eye_height(time, volts, bits, first, ui, centre, window=0.5, points=21):
    """Least opening over a window of 'window' UI centred 'centre' seconds into each bit."""
    if not 0 < window <= 1 or points < 2:
        raise ValueError("the window is a fraction of a UI, sampled at two points or more")
    offsets = centre + ui * window * numpy.linspace(-0.5, 0.5, points)
    return float(eye_profile(time, volts, bits, first, ui, offsets).min())


def best_centre(time, volts, bits, first, ui, window=0.5, steps=50):
    """The centre, in seconds into the bit, whose window has the greatest least opening."""
    centres = ui * numpy.arange(steps) / steps
    heights = [eye_height(time, volts, bits, first, ui, centre, window) for centre in centres]
    best = int(numpy.argmax(heights))
    return float(centres[best]), float(heights[best])


def decide(time, volts, bits_count, first, ui, centre, threshold=0.0):
    """Bits decided at one instant in each UI against a threshold."""
    instants = first + ui * numpy.arange(bits_count) + centre
    return [int(level > 0) for level in _levels(time, volts, instants) - threshold]


def crossings(time, volts, threshold, rising=True):
    """Times at which the waveform crosses the threshold in one direction, interpolated."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2 or not numpy.all(numpy.isfinite(volts)):
        raise ValueError("time and voltage must be equal one-dimensional finite arrays")
    above = volts >= threshold
    index = numpy.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def align(decided, sent):
    """The shift of 'sent' that best explains the decided bits, and its error count."""
    decided, sent = list(decided), list(sent)
    if not decided or len(decided) > len(sent):
        raise ValueError(f"cannot align {len(decided)} decided bits in {len(sent)} sent")
    scores = [(sum(a != b for a, b in zip(decided, sent[shift:])), shift) for shift in range(len(sent) - len(decided) + 1)]
    errors, shift = min(scores)
    return shift, errors


def eye_at_instants(time, volts, instants, bits, half_window, points=11):
    """Least opening over +-half_window around each sampling instant, each instant deciding its own bit."""
    instants, bits = numpy.asarray(instants, float), numpy.asarray(bits)
    if instants.shape != bits.shape or instants.size == 0:
        raise ValueError("one bit for every instant")
    if set(numpy.unique(bits)) - {0, 1} or not (bits == 1).any() or not (bits == 0).any():
        raise ValueError("the bits need both ones and zeros")
    openings = []
    for offset in numpy.linspace(-half_window, half_window, points):
        sampled = _levels(time, volts, instants + offset)
        openings.append(sampled[bits == 1].min() - sampled[bits == 0].max())
    return float(min(openings))


def handoff_margins(time, data, clock, threshold, after=None):
    """Setup and hold of a register clocked by 'clock' (rising) whose inputs are the waveforms in 'data'.

    Setup is the least time from any input's last change to a clock edge, hold the least time from an
    edge to any input's next change, over the edges after 'after' that have changes on both sides.
    """
    if not data:
        raise ValueError("no input waveform")
    edges = crossings(time, clock, threshold)
    if after is not None:
        edges = edges[edges > after]
    changes = numpy.sort(numpy.concatenate([numpy.concatenate([crossings(time, wave, threshold, True),
                                                               crossings(time, wave, threshold, False)]) for wave in data]))
    if edges.size < 2 or changes.size < 2:
        raise ValueError("need at least two clock edges and two input changes")
    setup, hold = [], []
    for edge in edges:
        before, after = changes[changes < edge], changes[changes > edge]
        if before.size and after.size:
            setup.append(edge - before[-1])
            hold.append(after[0] - edge)
    if not setup:
        raise ValueError("no clock edge has input changes on both sides")
    return float(min(setup)), float(min(hold))


def opening_profile(time, volts, instants, bits, offsets):
    """Lowest one and highest zero at each offset from the instants, each instant deciding its own bit."""
    instants, bits = numpy.asarray(instants, float), numpy.asarray(bits)
    if instants.shape != bits.shape or instants.size == 0:
        raise ValueError("one bit for every instant")
    if set(numpy.unique(bits)) - {0, 1} or not (bits == 1).any() or not (bits == 0).any():
        raise ValueError("the bits need both ones and zeros")
    lowest_one, highest_zero = [], []
    for offset in numpy.atleast_1d(offsets):
        sampled = _levels(time, volts, instants + offset)
        lowest_one.append(sampled[bits == 1].min())
        highest_zero.append(sampled[bits == 0].max())
    return numpy.array(lowest_one), numpy.array(highest_zero)


def eye_centre(offsets, opening):
    """Middle of the open stretch around the widest opening, or the widest point if the eye is shut."""
    offsets, opening = numpy.asarray(offsets, float), numpy.asarray(opening, float)
    if offsets.ndim != 1 or offsets.shape != opening.shape or offsets.size < 3 or not numpy.all(numpy.isfinite(opening)):
        raise ValueError("offsets and openings must be equal finite arrays of three or more")
    if not numpy.all(numpy.diff(offsets) > 0):
        raise ValueError("offsets must rise")
    best = int(numpy.argmax(opening))
    if opening[best] <= 0:
        return float(offsets[best])
    left, right = best, best
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    while right < opening.size - 1 and opening[right + 1] > 0:
        right += 1
    if left == 0 or right == opening.size - 1:
        raise ValueError("the eye is open at the end of the scan, so its centre is not found")

    # interpolated zero crossings on both sides
    start = offsets[left - 1] + (offsets[left] - offsets[left - 1]) * -opening[left - 1] / (opening[left] - opening[left - 1])
    end = offsets[right] + (offsets[right + 1] - offsets[right]) * opening[right] / (opening[right] - opening[right + 1])
    return float((start + end) / 2)


def sampling_margin(offsets, opening):
    """Distance from offset 0 to the nearer offset where the opening falls to zero, negative if it is shut at 0."""
    offsets, opening = numpy.asarray(offsets, float), numpy.asarray(opening, float)
    if offsets.ndim != 1 or offsets.shape != opening.shape or offsets.size < 3 or not numpy.all(numpy.isfinite(opening)):
        raise ValueError("offsets and openings must be equal finite arrays of three or more")
    if not numpy.all(numpy.diff(offsets) > 0) or not offsets[0] < 0 < offsets[-1]:
        raise ValueError("offsets must rise through zero")
    is_open = opening > 0
    if not is_open.any():
        raise ValueError("the eye is never open over the scan")
    if is_open[0] or is_open[-1]:
        raise ValueError("the eye is open at the end of the scan, so its edges are not found")

    # interpolated zero crossings
    index = numpy.flatnonzero(is_open[1:] != is_open[:-1])
    share = opening[index] / (opening[index] - opening[index + 1])
    edges = offsets[index] + share * (offsets[index + 1] - offsets[index])
    nearest = float(numpy.abs(edges).min())
    return nearest if numpy.interp(0.0, offsets, opening) > 0 else -nearest


def ck_settle(decks, clocks, threshold, period, offset=0.0, last=16):
    """Largest distance of a compared instant from its deck's settled phase, in seconds, over every deck.

    Each deck is (columns, compared instants). A compared instant is a rising crossing of one of the
    'clocks' columns moved by 'offset', and that clock's settled phase is the mean phase of its last
    'last' rising crossings in the deck.
    """
    if not decks:
        raise ValueError("no deck to measure")
    worst = None
    for columns, compared in decks:
        compared = numpy.atleast_1d(numpy.asarray(compared, float))
        if compared.size == 0:
            raise ValueError("a deck has no compared instant")
        missing = [name for name in ("time", *clocks) if name not in columns]
        if missing:
            raise RuntimeError(f"the clock waveforms lack {', '.join(missing)}")
        owner = numpy.full(compared.size, -1)
        distance = numpy.zeros(compared.size)
        for number, name in enumerate(clocks):
            instants = crossings(columns["time"], columns[name], threshold) + offset
            if instants.size < last:
                raise ValueError(f"{instants.size} rising crossings of {name}, fewer than {last}")

            # Phases are taken against the last crossing, so a phase near the period's end cannot wrap
            reference = instants[-1]
            settled = reference + numpy.mean(_wrapped(instants[-last:] - reference, period))
            nearest = numpy.abs(compared[:, None] - instants[None, :]).min(axis=1)
            mine = nearest < 1e-13
            if (owner[mine] >= 0).any():
                raise ValueError("a compared instant is a crossing of two clocks")
            owner[mine] = number
            distance[mine] = numpy.abs(_wrapped(compared[mine] - settled, period))
        if (owner < 0).any():
            raise ValueError(f"{int((owner < 0).sum())} compared instants are no crossing of {', '.join(clocks)}")
        worst = distance.max() if worst is None else max(worst, distance.max())
    return float(worst)


def _wrapped(times, period):
    return times - period * numpy.round(times / period)
