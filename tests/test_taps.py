import numpy
import pytest

from koltap import taps

TIME = numpy.linspace(0, 10e-9, 2001)


def pulses(delay):
    return numpy.exp(-((TIME - 5e-9 - delay) / 200e-12) ** 2)


def test_combine_weights_and_signs():
    waves = [numpy.ones(3), 2 * numpy.ones(3), 4 * numpy.ones(3)]
    out = taps.combine(waves, 63, 63, 0, main_gain=2.0, side_gain=1.0)
    assert out == pytest.approx([3.0, 3.0, 3.0])
    out = taps.combine(waves, 0, 63, 63, main_gain=2.0, side_gain=1.0)
    assert out == pytest.approx([0.0, 0.0, 0.0])
    assert taps.combine(waves, 0, 0, 63, main_gain=2.0, side_gain=1.0)[0] < 0
    with pytest.raises(ValueError):
        taps.combine(waves, 64, 0, 0)


def test_combiner_delay_is_found():
    waves = [pulses(-500e-12), pulses(0.0), pulses(500e-12)]
    actual = numpy.interp(TIME - 40e-12, TIME, taps.combine(waves, 10, 63, 20))
    assert taps.combiner_delay(TIME, waves, actual, (10, 63, 20)) == pytest.approx(40e-12, abs=2.5e-12)
    with pytest.raises(ValueError):
        taps.combiner_delay(TIME, waves, numpy.zeros_like(TIME), (10, 63, 20))


def test_best_codes_cancel_a_post_cursor():
    # Main tap sees each bit plus 0.3 of the previous one; the post tap carries the previous bit.
    ui = 500e-12
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 0]
    time = numpy.arange(0, (len(bits) + 2) * ui, 10e-12)
    level = numpy.array([2.0 * bit - 1 for bit in bits] + [0, 0])
    index = numpy.minimum((time // ui).astype(int), len(level) - 1)
    previous = numpy.where(index > 0, level[index - 1], 0.0)
    waves = [numpy.zeros_like(time), level[index] + 0.3 * previous, previous]
    instants = ui * numpy.arange(1, len(bits)) + ui / 2
    height, pre, post = taps.best_codes(time, waves, instants, bits[1:], step=1, half_window=0.1 * ui)
    assert post == pytest.approx(0.3 * 63 * taps.MAIN_GAIN / taps.SIDE_GAIN, abs=1.5)
    assert height == pytest.approx(2 * taps.MAIN_GAIN, rel=0.05)
