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
