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


# SAMPLING MARGIN
def triangle(offsets, start, peak, end, height=0.1):
    """An opening that rises from zero at 'start' to 'height' at 'peak' and falls to zero at 'end'."""
    rising = height * (offsets - start) / (peak - start)
    falling = height * (end - offsets) / (end - peak)
    return numpy.minimum(rising, falling).clip(-height)


def test_sampling_margin_takes_the_nearer_edge_in_both_orders():
    offsets = numpy.linspace(-0.75, 0.75, 151) * UI
    late_edge_near = triangle(offsets, -0.3 * UI, -0.05 * UI, 0.1 * UI)
    early_edge_near = triangle(offsets, -0.1 * UI, 0.05 * UI, 0.3 * UI)
    assert measure.sampling_margin(offsets, late_edge_near) == pytest.approx(0.1 * UI, abs=1e-14)
    assert measure.sampling_margin(offsets, early_edge_near) == pytest.approx(0.1 * UI, abs=1e-14)
    wider = triangle(offsets, -0.43 * UI, 0.0, 0.37 * UI)
    assert measure.sampling_margin(offsets, wider) == pytest.approx(0.37 * UI, abs=1e-14)


def test_sampling_margin_is_negative_outside_the_eye():
    offsets = numpy.linspace(-0.75, 0.75, 151) * UI
    late = triangle(offsets, 0.2 * UI, 0.35 * UI, 0.5 * UI)
    early = triangle(offsets, -0.5 * UI, -0.35 * UI, -0.23 * UI)
    assert measure.sampling_margin(offsets, late) == pytest.approx(-0.2 * UI, abs=1e-14)
    assert measure.sampling_margin(offsets, early) == pytest.approx(-0.23 * UI, abs=1e-14)


@pytest.mark.parametrize("case", ["shut", "open at the end", "nan", "short", "falling", "no zero"])
def test_sampling_margin_refuses_a_shut_or_garbled_profile(case):
    offsets = numpy.linspace(-0.75, 0.75, 151) * UI
    opening = triangle(offsets, -0.3 * UI, 0.0, 0.2 * UI)
    if case == "shut":
        opening = opening - 0.2
    elif case == "open at the end":
        opening = triangle(offsets, -0.3 * UI, 0.6 * UI, 0.9 * UI)
    elif case == "nan":
        opening[40] = numpy.nan
    elif case == "short":
        opening = opening[:-1]
    elif case == "falling":
        offsets = offsets[::-1]
    else:
        offsets = offsets + UI
    with pytest.raises(ValueError):
        measure.sampling_margin(offsets, opening)


# CLOCK SETTLING
PERIOD = 1e-9


def clock_wave(rising, edge=40e-12, step=1e-12):
    """A clock with straight edges that crosses VDD/2 rising at the given instants and falls half a period later."""
    points = [(0.0, 0.0)]
    for instant in rising:
        points += [(instant - edge / 2, 0.0), (instant + edge / 2, 1.8),
                   (instant + PERIOD / 2 - edge / 2, 1.8), (instant + PERIOD / 2 + edge / 2, 0.0)]
    time = numpy.arange(0.0, rising[-1] + PERIOD, step)
    return time, numpy.interp(time, *zip(*points))


def settling_deck(ck_start, ckb_start, cycles=60, tau=5e-9, phase=0.995e-9):
    """CK rising at k ns + phase + ck_start exp(-k ns / tau), CKB half a period later with its own start,
    and the compared instants from cycle 10 to 40."""
    k = numpy.arange(cycles)
    settling = numpy.exp(-k * PERIOD / tau)
    ck = k * PERIOD + phase + ck_start * settling
    ckb = ck - ck_start * settling + PERIOD / 2 + ckb_start * settling
    time, ck_wave = clock_wave(ck)
    ckb_wave = numpy.interp(time, *clock_wave(ckb))
    columns = {"time": time, "v(ck)": ck_wave, "v(ckb)": ckb_wave}
    compared = numpy.sort(numpy.concatenate([measure.crossings(time, ck_wave, 0.9)[10:41],
                                             measure.crossings(time, ckb_wave, 0.9)[10:41]]))
    return columns, compared


def test_clock_settling_known_answer():
    # The settled phase is the mean of the last 16 instants, start x exp(-8.8) x (1 - exp(-3.2)) / (1 - exp(-0.2)) / 16
    # = start x 4.98e-5 past the final phase, and the worst compared instant is cycle 10, start x exp(-2) from it.
    # CK starts 50 ps late (6.764 ps at cycle 10), CKB 80 ps early (10.825 ps), and CK's phase of 0.995 ns
    # wraps past the period in the first cycles.
    columns, compared = settling_deck(50e-12, -80e-12)
    assert measure.ck_settle([(columns, compared)], ("v(ck)", "v(ckb)"), 0.9, PERIOD) == pytest.approx(10.823e-12, abs=0.01e-12)
    columns, compared = settling_deck(50e-12, -20e-12)
    assert measure.ck_settle([(columns, compared)], ("v(ck)", "v(ckb)"), 0.9, PERIOD) == pytest.approx(6.764e-12, abs=0.01e-12)


def test_clock_settling_follows_the_offset():
    columns, compared = settling_deck(50e-12, -80e-12)
    shifted = measure.ck_settle([(columns, compared + 7e-12)], ("v(ck)", "v(ckb)"), 0.9, PERIOD, offset=7e-12)
    assert shifted == pytest.approx(10.823e-12, abs=0.01e-12)


def test_clock_settling_takes_the_worse_deck_in_both_orders():
    slow = settling_deck(-90e-12, 30e-12)
    fast = settling_deck(20e-12, 10e-12, tau=2e-9)
    expected = 90e-12 * numpy.exp(-2)
    assert measure.ck_settle([slow, fast], ("v(ck)", "v(ckb)"), 0.9, PERIOD) == pytest.approx(expected, abs=0.02e-12)
    assert measure.ck_settle([fast, slow], ("v(ck)", "v(ckb)"), 0.9, PERIOD) == pytest.approx(expected, abs=0.02e-12)


def test_clock_settling_refuses_short_or_missing_clocks():
    columns, compared = settling_deck(50e-12, -80e-12, cycles=15)
    with pytest.raises(ValueError):
        measure.ck_settle([(columns, compared[:10])], ("v(ck)", "v(ckb)"), 0.9, PERIOD)
    columns, compared = settling_deck(50e-12, -80e-12)
    with pytest.raises(RuntimeError):
        measure.ck_settle([({"time": columns["time"], "v(ck)": columns["v(ck)"]}, compared)], ("v(ck)", "v(ckb)"), 0.9, PERIOD)
    with pytest.raises(ValueError):
        measure.ck_settle([(columns, compared + 100e-12)], ("v(ck)", "v(ckb)"), 0.9, PERIOD)
    with pytest.raises(ValueError):
        measure.ck_settle([], ("v(ck)", "v(ckb)"), 0.9, PERIOD)
