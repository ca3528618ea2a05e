import numpy
import pytest

from koltap import handoff

NS = 1e-9
PS = 1e-12
VDD = 1.8
STEP = 1 * PS
STOP = 31 * NS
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


def synthetic(capture_rise=1.1 * NS, order=(0, 1, 2, 3)):
    """Bench columns of an ideal back end: CK rises at 0.25 ns + k, CKB half a cycle later, the bit
    clocks 40 ps after CKB, the word clock 80 ps after CK on one cycle in four."""
    time = numpy.arange(0.0, STOP, STEP)
    rng = numpy.random.default_rng(7)
    bits = rng.integers(0, 2, 2 * int(STOP / NS))
    bits[:6] = [1, 0, 0, 1, 1, 0]
    level = numpy.where(bits == 1, 0.03, -0.03)
    boundaries = 0.5 * NS * numpy.arange(1, bits.size)
    half_signal = waveform(time, list(zip(boundaries, level[1:])), level[0])

    even, odd = bits[0::2], bits[1::2]
    cycles = numpy.arange(even.size)
    shift_edges = 0.79 * NS + NS * cycles
    streams = {"ev": even, "er": even, "od": numpy.concatenate([[0], odd])}
    waves = {"time": time, "v(vdd)": numpy.full(time.size, VDD),
             "v(inp)": VDD - 0.4 + half_signal, "v(inn)": VDD - 0.4 - half_signal,
             "v(ck)": clock(time, 0.25 * NS), "v(ckb)": clock(time, 0.75 * NS),
             "v(xload.lclk)": clock(time, 0.79 * NS), "v(xload.lclkb)": clock(time, 0.29 * NS),
             "v(ck250)": clock(time, capture_rise, 4 * NS)}

    # strobe: ck250 sampled by lclk, then one and two cycles later, and the load one cycle after
    sampled = (((shift_edges - capture_rise) % (4 * NS)) < 2 * NS).astype(int)
    waves["v(xload.s1)"] = waveform(time, [(edge + 100 * PS, VDD * bit) for edge, bit in zip(shift_edges, sampled)], 0.0)
    first = numpy.flatnonzero(sampled[1:] > sampled[:-1]) + 1
    enable = [(shift_edges[index + 1] + 150 * PS, 0.0) for index in first if index + 2 < shift_edges.size]
    enable += [(shift_edges[index + 2] + 150 * PS, VDD) for index in first if index + 2 < shift_edges.size]
    waves["v(xload.enb)"] = waveform(time, sorted(enable), VDD)
    word_edges = numpy.array([shift_edges[index + 1] + 0.54 * NS for index in first if index + 2 < shift_edges.size])
    waves["v(wclk)"] = waveform(time, sorted([(edge, VDD) for edge in word_edges] +
                                             [(edge + 0.5 * NS, 0.0) for edge in word_edges]), 0.0)

    sources = {"ev": ("qe", 0.45 * NS, even), "er": ("qx", 0.45 * NS, even), "od": ("qor", 0.35 * NS, odd)}
    for instance, outputs in [("xdeven", "ev"), ("xdodd", "od"), ("xderror", "er")]:
        stream = streams[outputs][:shift_edges.size]
        source, delay, sampled_bits = sources[outputs]
        waves[f"v({source})"] = waveform(time, [(delay + NS * k, VDD * bit) for k, bit in enumerate(sampled_bits)], 0.0)
        waves[f"v({instance}.bitclk)"] = clock(time, 0.79 * NS)
        shifted = register(time, stream, shift_edges, 60 * PS)
        for place in range(4):
            waves[f"v({instance}.sh{place})"] = shifted[place]
        for place in range(4):
            changes = []
            for edge in word_edges:
                j = numpy.flatnonzero(shift_edges < edge)[-1]
                changes.append((edge + 200 * PS, VDD * stream[j - 3 + order[place]]))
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
    figures = handoff.analyse(synthetic(), upper=False)
    assert figures["word_errors"] == 0
    assert figures["bits_compared"] == 3 * 4 * 4
    # ck250 rises at 1.1 ns + 4k, the words change at 3.53 ns + 4k
    assert figures["setup_ps"] == pytest.approx(1570, abs=2)
    assert figures["hold_ps"] == pytest.approx(2430, abs=2)
    # ck250 changes at 1.1 ns + 2k against lclk rising at 0.79 ns + k
    assert figures["strobe_setup_ps"] == pytest.approx(690, abs=2)
    assert figures["strobe_hold_ps"] == pytest.approx(310, abs=2)
    assert figures["select_setup_ps"] == pytest.approx(900, abs=2)
    assert figures["select_hold_ps"] == pytest.approx(100, abs=2)
    # enb changes 150 ps after lclk rises, and lclk falls 500 ps after it rises
    assert figures["gate_setup_ps"] == pytest.approx(350, abs=2)
    assert figures["gate_hold_ps"] == pytest.approx(150, abs=2)
    # registers change 60 ps after the bit clock, the word clock rises at 3.33 ns + 4k
    assert figures["load_setup_ps"] == pytest.approx(480, abs=2)
    assert figures["load_hold_ps"] == pytest.approx(520, abs=2)
    # the odd stream changes 100 ps before the even one, 440 and 340 ps before the bit clock
    assert figures["shift_setup_ps"] == pytest.approx(340, abs=2)
    assert figures["shift_hold_ps"] == pytest.approx(560, abs=2)


def test_upper_codes_take_the_strobe_on_ck():
    figures = handoff.analyse(synthetic(), upper=True)
    # lclkb rises at 0.29 ns + k
    assert figures["strobe_setup_ps"] == pytest.approx(190, abs=2)
    assert figures["strobe_hold_ps"] == pytest.approx(810, abs=2)


def test_later_capture_moves_margin_from_hold_to_setup():
    figures = handoff.analyse(synthetic(capture_rise=1.3 * NS), upper=False)
    assert figures["word_errors"] == 0
    assert figures["setup_ps"] == pytest.approx(1770, abs=2)
    assert figures["hold_ps"] == pytest.approx(2230, abs=2)


def test_reversed_word_order_is_caught():
    assert handoff.analyse(synthetic(order=(3, 2, 1, 0)), upper=False)["word_errors"] > 0


def test_inverted_input_is_caught():
    waves = synthetic()
    waves["v(inp)"], waves["v(inn)"] = waves["v(inn)"], waves["v(inp)"]
    assert handoff.analyse(waves, upper=False)["word_errors"] == 3 * 4 * 4


def test_missing_or_garbled_column_raises():
    waves = synthetic()
    del waves["v(xdodd.sh2)"]
    with pytest.raises(KeyError):
        handoff.analyse(waves, upper=False)
    waves = synthetic()
    waves["v(xload.lclk)"][100] = numpy.nan
    with pytest.raises(ValueError):
        handoff.analyse(waves, upper=False)


def test_inner_margins_skip_the_edges_outside_the_changes():
    assert handoff.inner_margins([0.5, 1.0, 2.0, 3.5], [0.6, 1.3, 1.9, 2.7]) == pytest.approx((0.1, 0.3))
    with pytest.raises(ValueError):
        handoff.inner_margins([1.0, 3.0], [0.5, 1.5])


def test_clock_phase_of_known_edges():
    time = numpy.arange(0.0, 8 * NS, STEP)
    wave = clock(time, 0.4 * NS)
    waves = {"time": time, "v(wckp)": wave, "v(wckn)": VDD - wave, "v(ck)": clock(time, 0.95 * NS)}
    pad, delay = handoff.clock_phase(waves, VDD)
    assert pad == pytest.approx(0.4 * NS, abs=2 * PS)
    assert delay == pytest.approx(0.55 * NS, abs=2 * PS)
    waves["v(ck)"] = clock(time, 0.3 * NS)
    assert handoff.clock_phase(waves, VDD)[1] == pytest.approx(0.9 * NS, abs=2 * PS)


def test_main_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError):
        handoff.main()


def test_strobe_margins_against_the_source_phase():
    time = numpy.arange(0.0, 8 * NS, STEP)
    wave = clock(time, 0.4 * NS)
    waves = {"time": time, "v(wckp)": wave, "v(wckn)": VDD - wave, "v(ck)": clock(time, 0.95 * NS),
             "v(xload.lclk)": clock(time, 0.2 * NS), "v(xload.lclkb)": clock(time, 0.7 * NS)}
    # ck250's edges at 0.4 + 0.7 ns + k: lclk samples 0.9 ns after them, lclkb 0.4 ns before
    assert handoff.strobe_margins(waves, VDD, False, phase=0.7 * NS) == pytest.approx((0.1 * NS, 0.9 * NS), abs=2 * PS)
    assert handoff.strobe_margins(waves, VDD, True, phase=0.7 * NS) == pytest.approx((0.6 * NS, 0.4 * NS), abs=2 * PS)
    del waves["v(xload.lclkb)"]
    with pytest.raises(KeyError):
        handoff.strobe_margins(waves, VDD, True)
