import numpy
import pytest

from koltap import handoff, prbs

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


def synthetic(capture_rise=1.1 * NS, order=(0, 1, 2, 3), data_shift=0.0, capture_period=4 * NS):
    """Bench columns of an ideal back end: CK rises at 0.25 ns + k, CKB half a cycle later, the bit
    clocks 40 ps after CKB, the word clock 80 ps after CK on one cycle in four. The data's bit
    boundaries lie at 0.5 ns * k + data_shift."""
    time = numpy.arange(0.0, STOP, STEP)
    rng = numpy.random.default_rng(7)
    bits = rng.integers(0, 2, 2 * int(STOP / NS))
    bits[:6] = [1, 0, 0, 1, 1, 0]
    level = numpy.where(bits == 1, 0.03, -0.03)
    boundaries = 0.5 * NS * numpy.arange(1, bits.size) + data_shift
    half_signal = waveform(time, list(zip(boundaries, level[1:])), level[0])

    even, odd = bits[0::2], bits[1::2]
    cycles = numpy.arange(even.size)
    shift_edges = 0.79 * NS + NS * cycles
    streams = {"ev": even, "er": even, "od": numpy.concatenate([[0], odd])}
    waves = {"time": time, "v(vdd)": numpy.full(time.size, VDD),
             "v(inp)": VDD - 0.4 + half_signal, "v(inn)": VDD - 0.4 - half_signal,
             "v(ck)": clock(time, 0.25 * NS), "v(ckb)": clock(time, 0.75 * NS),
             "v(xload.lclk)": clock(time, 0.79 * NS), "v(xload.lclkb)": clock(time, 0.29 * NS),
             "v(ck250)": clock(time, capture_rise, capture_period)}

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


def test_word_check_leaves_out_bits_sampled_on_their_edges():
    figures = handoff.analyse(synthetic(data_shift=0.25 * NS), upper=False)
    assert figures["word_errors"] == 0
    assert 0 < figures["bits_unclear"] < 3 * 4 * 4
    assert figures["bits_compared"] + figures["bits_unclear"] == 3 * 4 * 4
    assert handoff.analyse(synthetic(), upper=False)["bits_unclear"] == 0


def test_word_check_with_no_clear_bit_fails():
    waves = synthetic()
    ripple = 0.06 * numpy.sin(2 * numpy.pi * waves["time"] / (40 * PS))
    waves["v(inp)"], waves["v(inn)"] = VDD - 0.4 + ripple / 2, VDD - 0.4 - ripple / 2
    with pytest.raises(ValueError, match="clear of their threshold"):
        handoff.analyse(waves, upper=False)


def test_span_limits_the_words_and_edges():
    # loads at 11.33, 15.33 and 19.33 ns before 20 ns, captures at 13.1 and 17.1 ns between them
    figures = handoff.analyse(synthetic(), upper=False, settle=8 * NS, stop=20 * NS)
    assert figures["bits_compared"] == 2 * 3 * 4
    assert figures["setup_ps"] == pytest.approx(1570, abs=2)
    assert figures["hold_ps"] == pytest.approx(2430, abs=2)
    with pytest.raises(ValueError, match="word loads"):
        handoff.analyse(synthetic(), upper=False, settle=8 * NS, stop=12 * NS)


def test_swapped_capture_edge_is_seen():
    waves = synthetic()
    waves["v(ck250)"] = VDD - waves["v(ck250)"]
    figures = handoff.analyse(waves, upper=False)
    # ck250 now rises at 3.1 ns + 4k, 430 ps before the words change at 3.53 ns + 4k
    assert figures["setup_ps"] == pytest.approx(3570, abs=2)
    assert figures["hold_ps"] == pytest.approx(430, abs=2)


def test_capture_at_half_the_word_rate_compares_half_the_words():
    figures = handoff.analyse(synthetic(capture_period=8 * NS), upper=False)
    assert figures["bits_compared"] == 2 * 3 * 4
    assert figures["word_errors"] == 0
    assert figures["setup_ps"] == pytest.approx(1570, abs=2)


# WORD CLOCK PHASE
def pad_and_word(word_rises):
    time = numpy.arange(0.0, 12 * NS, STEP)
    wave = clock(time, 0.4 * NS)
    word = numpy.zeros_like(time)
    for rise in word_rises:
        word = numpy.maximum(word, waveform(time, [(rise, VDD), (rise + 2 * NS, 0.0)], 0.0))
    return {"time": time, "v(vdd)": numpy.full(time.size, VDD), "v(wckp)": wave, "v(wckn)": VDD - wave, "v(ck250)": word}


def test_word_phase_of_known_edges():
    waves = pad_and_word([0.87 * NS, 4.87 * NS, 8.87 * NS])
    assert handoff.word_phase(waves, 0.0, 12 * NS) == pytest.approx(0.47 * NS, abs=1 * PS)
    waves = pad_and_word([1.27 * NS, 5.27 * NS, 9.27 * NS])
    assert handoff.word_phase(waves, 0.0, 12 * NS) == pytest.approx(0.87 * NS, abs=1 * PS)


def test_word_phase_that_wanders_or_is_missing_fails():
    with pytest.raises(ValueError, match="one phase"):
        handoff.word_phase(pad_and_word([0.87 * NS, 4.90 * NS]), 0.0, 12 * NS)
    with pytest.raises(ValueError, match="no ck250"):
        handoff.word_phase(pad_and_word([0.87 * NS]), 2 * NS, 12 * NS)
    waves = pad_and_word([0.87 * NS])
    del waves["v(ck250)"]
    with pytest.raises(KeyError):
        handoff.word_phase(waves, 0.0, 12 * NS)


# DATA
def test_data_toggles_only_in_its_windows_on_the_bit_grid():
    windows = [(10 * NS, 20 * NS, 0.3 * NS), (40 * NS, 45 * NS, 0.1 * NS)]
    points = handoff.data_wave(windows, 50 * NS)
    assert points[0] == (0.0, 1.0) and points[-1] == (50 * NS, 1.0)
    changes = [(time + handoff.DATA_EDGE / 2, level) for (time, _), (_, level) in zip(points[1:-1:2], points[2::2])]
    first = [time for time, _ in changes if time < 30 * NS]
    second = [time for time, _ in changes if time > 30 * NS]
    assert 10 * NS <= min(first) and max(first) <= 20 * NS
    assert 40 * NS <= min(second) and max(second) <= 45 * NS
    # boundaries half a UI from the centres
    for boundaries, centre in ((first, 0.3 * NS), (second, 0.1 * NS)):
        places = (numpy.array(boundaries) - centre - 0.25 * NS) / (0.5 * NS)
        assert places == pytest.approx(numpy.round(places), abs=1e-6)
    assert {level for _, level in changes} == {1.0, -1.0}


def test_data_bits_are_the_seeded_prbs7():
    points = handoff.data_wave([(10 * NS, 30 * NS, 0.0)], 40 * NS)
    time = numpy.array([point[0] for point in points])
    level = numpy.array([point[1] for point in points])
    # the first boundary after 10 ns lies at 10.25 ns
    centres = 10.5 * NS + 0.5 * NS * numpy.arange(39)
    bits = (numpy.interp(centres, time, level) > 0).astype(int).tolist()
    assert bits == prbs.prbs7(39, handoff.DATA_SEED)


def test_data_windows_that_overlap_or_overrun_fail():
    with pytest.raises(ValueError):
        handoff.data_wave([(10 * NS, 20 * NS, 0.0), (19 * NS, 25 * NS, 0.0)], 50 * NS)
    with pytest.raises(ValueError):
        handoff.data_wave([(10 * NS, 60 * NS, 0.0)], 50 * NS)
    with pytest.raises(ValueError):
        handoff.data_wave([(10 * NS, 10.2 * NS, 0.0)], 50 * NS)


def test_data_and_thresholds_sit_at_the_common_mode():
    lines = handoff.data_lines(1.8, [(10 * NS, 20 * NS, 0.0)], 30 * NS)
    assert handoff.common_mode(1.8) == pytest.approx(1.325)
    positive = lines[0].split("PWL(")[1].rstrip(")").split()[1::2]
    negative = lines[1].split("PWL(")[1].rstrip(")").split()[1::2]
    assert sorted({float(value) for value in positive}) == pytest.approx([1.30, 1.35])
    assert float(positive[0]) == pytest.approx(1.35) and float(negative[0]) == pytest.approx(1.30)
    assert "vrefp swp 0 1.3350" in lines and "vrefn swn 0 1.3150" in lines
