import numpy
import pytest

from koltap import measure, prbs

UI = 500e-12


def waveform(bits, swing, rise=50e-12, delay=0.0, step=5e-12):
    time = numpy.arange(0, (len(bits) + 1) * UI, step)
    level = numpy.array([swing if bit else -swing for bit in bits] + [swing if bits[-1] else -swing])
    ideal = level[numpy.minimum(((time - delay) // UI).astype(int).clip(0), len(bits))]
    kernel = numpy.ones(int(rise / step)) / int(rise / step)
    return time, numpy.convolve(ideal, kernel, mode="same")


def test_compare_counts_errors():
    assert measure.compare_bits([1, 0, 1, 1], [1, 1, 1, 0]) == (2, 4)
    assert measure.compare_bits([0, 1], [0, 1]) == (0, 2)


@pytest.mark.parametrize("sent, got", [([], []), ([1, 0], [1]), ([1, 2], [1, 0]), ([1, 0], [1, None])])
def test_compare_refuses_bad_input(sent, got):
    with pytest.raises(ValueError):
        measure.compare_bits(sent, got)


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:7] == [1] * 7


def test_eye_height_of_clean_nrz_is_twice_the_swing():
    bits = prbs.prbs7(127)
    time, volts = waveform(bits, 0.2)
    height = measure.eye_height(time, volts, bits, 0.0, UI, UI / 2, window=0.5)
    assert height == pytest.approx(0.4, rel=0.02)


def test_eye_height_falls_inside_the_edges():
    bits = prbs.prbs7(127)
    time, volts = waveform(bits, 0.2, rise=200e-12)
    narrow = measure.eye_height(time, volts, bits, 0.0, UI, UI / 2, window=0.2)
    wide = measure.eye_height(time, volts, bits, 0.0, UI, UI / 2, window=0.9)
    assert wide < narrow < 0.41
    assert wide < 0.3


def test_best_centre_follows_a_delay():
    bits = prbs.prbs7(127)
    time, volts = waveform(bits, 0.2, delay=150e-12)
    centre, height = measure.best_centre(time, volts, bits[1:-1], UI, UI, window=0.8)
    assert centre == pytest.approx(400e-12, abs=30e-12)
    assert height > 0.3


def test_inverted_signal_gives_a_closed_eye():
    bits = prbs.prbs7(127)
    time, volts = waveform(bits, 0.2)
    assert measure.eye_height(time, -volts, bits, 0.0, UI, UI / 2) == pytest.approx(-0.4, rel=0.02)


def test_decide_recovers_bits_and_sign():
    bits = prbs.prbs7(127)
    time, volts = waveform(bits, 0.2)
    assert measure.decide(time, volts, 127, 0.0, UI, UI / 2) == bits
    flipped = measure.decide(time, -volts, 127, 0.0, UI, UI / 2)
    assert measure.compare_bits(bits, flipped) == (127, 127)


@pytest.mark.parametrize("time, volts", [([0.0], [0.0]), ([0, 1e-9, 2e-9], [0, numpy.nan, 0]), ([1e-9, 0, 2e-9], [0, 0, 0])])
def test_eye_refuses_garbled_waveform(time, volts):
    with pytest.raises(ValueError):
        measure.eye_height(numpy.array(time), numpy.array(volts), [1, 0], 0.0, UI, UI / 2)


def test_eye_refuses_a_window_past_the_waveform():
    bits = prbs.prbs7(20)
    time, volts = waveform(bits, 0.2)
    with pytest.raises(ValueError):
        measure.eye_height(time, volts, bits + [1, 0, 1], 0.0, UI, UI / 2)


def test_pwl_edges_sit_on_the_boundaries():
    text = prbs.pwl([0, 1, 1, 0], UI, 50e-12, 0.72, 1.8, delay=1e-9)
    points = [float(word) for word in text[4:-1].split()]
    times, levels = points[0::2], points[1::2]
    assert times[1] == pytest.approx(1e-9 + UI - 25e-12)
    assert levels[1:3] == [0.72, 1.8]
    assert times[4] == pytest.approx(1e-9 + 3 * UI + 25e-12)
    with pytest.raises(ValueError):
        prbs.pwl([], UI, 50e-12, 0, 1)


def test_crossings_find_both_directions():
    time = numpy.linspace(0, 3.9e-9, 391)
    volts = numpy.sin(2 * numpy.pi * 0.5e9 * time)
    assert measure.crossings(time, volts, 0.0, rising=False) == pytest.approx([1e-9, 3e-9], abs=1e-12)
    assert measure.crossings(time, volts, 0.0)[-1] == pytest.approx(2e-9, abs=1e-12)
    with pytest.raises(ValueError):
        measure.crossings(time, volts[:-1], 0.0)


def test_align_finds_the_latency_and_counts_errors():
    sent = prbs.prbs7(60)
    decided = sent[7:47]
    assert measure.align(decided, sent) == (7, 0)
    decided[3] ^= 1
    decided[30] ^= 1
    assert measure.align(decided, sent) == (7, 2)
    with pytest.raises(ValueError):
        measure.align(sent + [1], sent)


def test_eye_at_instants_sees_a_late_sample():
    bits = prbs.prbs7(127)
    time, volts = waveform(bits, 0.2, rise=100e-12)
    centred = UI * numpy.arange(1, 126) + UI / 2
    assert measure.eye_at_instants(time, volts, centred, bits[1:126], 0.05 * UI) == pytest.approx(0.4, rel=0.02)
    late = measure.eye_at_instants(time, volts, centred + 0.45 * UI, bits[1:126], 0.05 * UI)
    early = measure.eye_at_instants(time, volts, centred - 0.45 * UI, bits[1:126], 0.05 * UI)
    assert late < 0.2 and early < 0.2
    with pytest.raises(ValueError):
        measure.eye_at_instants(time, volts, centred, bits[1:125], 0.05 * UI)


def test_handoff_margins_take_the_worse_side():
    time = numpy.linspace(0, 20e-9, 20001)
    clock = numpy.where((time % 4e-9) < 2e-9, 0.0, 1.8)            # rises at 2, 6, 10 ns ...
    early = numpy.where(((time - 1.7e-9) % 1e-9) < 0.5e-9, 1.8, 0.0)  # changes 300 ps before each edge
    late = numpy.where(((time - 1.6e-9) % 1e-9) < 0.5e-9, 1.8, 0.0)   # 400 ps before, 600 ps after
    setup, hold = measure.handoff_margins(time, [late], clock, 0.9)
    assert setup == pytest.approx(400e-12, abs=2e-12) and hold == pytest.approx(100e-12, abs=2e-12)
    setup, hold = measure.handoff_margins(time, [late, early], clock, 0.9)
    assert setup == pytest.approx(300e-12, abs=2e-12) and hold == pytest.approx(100e-12, abs=2e-12)
    assert measure.handoff_margins(time, [early, late], clock, 0.9) == (setup, hold)
    with pytest.raises(ValueError):
        measure.handoff_margins(time, [numpy.zeros_like(time)], clock, 0.9)
