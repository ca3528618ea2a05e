import numpy
import pytest

from koltap import handoff

NS = 1e-9
PS = 1e-12
VDD = 1.8
STEP = 1 * PS
STOP = 17 * NS
EDGE = 20 * PS


def waveform(time, changes, first):
    """Rail-to-rail levels with straight edges of EDGE centred on each (instant, level) change."""
    points_t, points_v, level = [0.0], [first], first
    for instant, new in changes:
        if new == level:
            continue
        points_t += [instant - EDGE / 2, instant + EDGE / 2]
        points_v += [level, new]
        level = new
    points_t.append(time[-1])
    points_v.append(level)
    return numpy.interp(time, points_t, points_v)


def clock(time, first_rise, period=1 * NS):
    rises = numpy.arange(first_rise, time[-1], period)
    changes = sorted([(t, VDD) for t in rises] + [(t + period / 2, 0.0) for t in rises])
    return waveform(time, changes, 0.0)


def register(time, bits, shift_edges, delay):
    """sh0..sh3 of a shift register loaded with bits[j] at shift edge j, sh3 the newest."""
    columns = []
    for place in range(4):
        age = 3 - place
        changes = [(edge + delay, VDD * bits[j - age]) for j, edge in enumerate(shift_edges) if j >= age]
        columns.append(waveform(time, changes, 0.0))
    return columns


def synthetic(word_phase=2.35 * NS, order=(0, 1, 2, 3)):
    """Bench columns of an ideal back end: CK rises at 0.25 ns + k, CKB half a cycle later."""
    time = numpy.arange(0.0, STOP, STEP)
    rng = numpy.random.default_rng(7)
    bits = rng.integers(0, 2, 40)
    bits[:6] = [1, 0, 0, 1, 1, 0]
    level = numpy.where(bits == 1, 0.03, -0.03)
    boundaries = 0.5 * NS * numpy.arange(1, bits.size)
    half_signal = waveform(time, list(zip(boundaries, level[1:])), level[0])

    even, odd = bits[0::2], bits[1::2]
    shift_edges = 0.79 * NS + NS * numpy.arange(even.size)
    streams = {"ev": even, "er": even, "od": numpy.concatenate([[0], odd])}
    waves = {"time": time, "v(vdd)": numpy.full(time.size, VDD),
             "v(inp)": VDD - 0.4 + half_signal, "v(inn)": VDD - 0.4 - half_signal,
             "v(ck)": clock(time, 0.25 * NS), "v(ckb)": clock(time, 0.75 * NS)}
    word_edges = numpy.arange(word_phase, STOP, 4 * NS)
    for instance, outputs in [("xdeven", "ev"), ("xdodd", "od"), ("xderror", "er")]:
        stream = streams[outputs][:shift_edges.size]
        waves[f"v({instance}.bitclk)"] = clock(time, 0.79 * NS)
        waves[f"v({instance}.wordclk)"] = clock(time, word_phase, 4 * NS)
        shifted = register(time, stream, shift_edges, 60 * PS)
        for place in range(4):
            waves[f"v({instance}.sh{place})"] = shifted[place]
        for place in range(4):
            source = order[place]
            changes = []
            for edge in word_edges:
                j = numpy.flatnonzero(shift_edges < edge)[-1]
                changes.append((edge + 50 * PS, VDD * stream[j - 3 + source]))
            waves[f"v({outputs}{place})"] = waveform(time, changes, 0.0)
    return waves


# CROSSINGS
def test_crossings_of_a_ramp():
    time = numpy.linspace(0, 1e-9, 101)
    volts = numpy.concatenate([numpy.linspace(0, 1.8, 51), numpy.linspace(1.8, 0, 51)[1:]])
    assert handoff.crossings(time, volts, 0.9, True) == pytest.approx([0.25e-9])
    assert handoff.crossings(time, volts, 0.9, False) == pytest.approx([0.75e-9])


def test_crossings_refuse_garbled_input():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        handoff.crossings(time, numpy.zeros(10), 0.9, True)
    with pytest.raises(ValueError):
        handoff.crossings(time[::-1], numpy.zeros(11), 0.9, True)
    volts = numpy.zeros(11)
    volts[3] = numpy.nan
    with pytest.raises(ValueError):
        handoff.crossings(time, volts, 0.9, True)


# MARGINS
def test_margins_take_the_least_of_each_side():
    edges = [1.0, 2.0]
    assert handoff.margins(edges, [0.6, 1.3, 1.9, 2.7]) == pytest.approx((0.1, 0.3))
    assert handoff.margins(edges, [0.9, 1.1, 1.6, 2.5]) == pytest.approx((0.1, 0.1))
    assert handoff.margins(edges, [0.7, 1.4, 1.8, 2.1]) == pytest.approx((0.2, 0.1))
    assert handoff.margins(edges[::-1], [2.1, 1.8, 1.4, 0.7]) == pytest.approx((0.2, 0.1))


def test_margins_need_a_change_on_each_side():
    with pytest.raises(ValueError):
        handoff.margins([1.0], [1.5])
    with pytest.raises(ValueError):
        handoff.margins([1.0], [0.5])
    with pytest.raises(ValueError):
        handoff.margins([], [0.5, 1.5])


# SAMPLING HELPERS
def test_last_before_and_shifts():
    assert handoff.last_before([1.0, 2.0, 3.0], [2.5, 3.5]) == pytest.approx([2.0, 3.0])
    with pytest.raises(ValueError):
        handoff.last_before([1.0, 2.0], [0.5])
    rows = handoff.shifts([5.5], [1, 2, 3, 4, 5, 6])
    assert rows.tolist() == [[2, 3, 4, 5]]
    with pytest.raises(ValueError):
        handoff.shifts([3.5], [1, 2, 3])


def test_decisions_and_guard():
    time = numpy.array([0.0, 1.0, 2.0])
    signal = numpy.array([0.05, -0.05, 0.05])
    assert handoff.decisions(time, signal, [0.0, 1.0], 0.0).tolist() == [1, 0]
    assert handoff.decisions(time, signal, [0.0, 1.0], 0.08).tolist() == [0, 0]
    with pytest.raises(ValueError):
        handoff.decisions(time, signal, [0.5], 0.0)


# WHOLE BENCH
def test_ideal_back_end_has_no_errors_and_known_margins():
    figures = handoff.analyse(synthetic())
    assert figures["word_errors"] == 0
    assert figures["bits_compared"] == 3 * 3 * 4
    # register changes 60 ps after the bit clock at 0.79 ns + k, word clock at 2.35 ns + 4k
    assert figures["setup_ps"] == pytest.approx(500, abs=2)
    assert figures["hold_ps"] == pytest.approx(500, abs=2)


def test_late_word_phase_moves_margin_from_hold_to_setup():
    figures = handoff.analyse(synthetic(word_phase=2.55 * NS))
    assert figures["setup_ps"] == pytest.approx(700, abs=2)
    assert figures["hold_ps"] == pytest.approx(300, abs=2)


def test_reversed_word_order_is_caught():
    assert handoff.analyse(synthetic(order=(3, 2, 1, 0)))["word_errors"] > 0


def test_inverted_input_is_caught():
    waves = synthetic()
    waves["v(inp)"], waves["v(inn)"] = waves["v(inn)"], waves["v(inp)"]
    assert handoff.analyse(waves)["word_errors"] == 3 * 3 * 4


def test_missing_column_raises():
    waves = synthetic()
    del waves["v(xdodd.sh2)"]
    with pytest.raises(KeyError):
        handoff.analyse(waves)


def test_main_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError):
        handoff.main()
