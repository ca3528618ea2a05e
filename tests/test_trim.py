from pathlib import Path

import numpy
import pytest

from koltap import deck, handoff, ngspice, trim

VDD = 1.8
CASES = Path(__file__).parent / "cases"
STEP = 1e-12
START = 1e-9
HOLD = 3e-9


def square(time, rises, high):
    """0 to VDD with 20 ps edges, rising at each of 'rises' and staying high for 'high'."""
    wave = numpy.zeros_like(time)
    for rise in rises:
        wave += numpy.clip((time - rise) / 20e-12 + 0.5, 0, 1) - numpy.clip((time - rise - high) / 20e-12 + 0.5, 0, 1)
    return VDD * wave


def clock_path(delays, converter=120e-12, high=500e-12, spacing=500e-12, pad_phase=0.3e-9):
    """Waveforms of a clock path whose CK rises 'delays[i]' after the WCK crossing in code window i."""
    stop = START + len(delays) * HOLD + 2e-9
    time = numpy.arange(0, stop, STEP)
    phase = 2 * numpy.pi * (time - pad_phase) / trim.PERIOD
    columns = {"time": time, "v(wckp)": 1.4 + 0.1 * numpy.sin(phase), "v(wckn)": 1.4 - 0.1 * numpy.sin(phase)}
    pads = pad_phase + trim.PERIOD * numpy.arange(int(stop / trim.PERIOD))
    rises = []
    for pad in pads:
        window = min(max(int((pad - START) // HOLD), 0), len(delays) - 1)
        rises.append(pad + delays[window])
    rises = numpy.array(rises)
    trim_wave = square(time, rises - converter, 500e-12) / VDD - 0.5
    columns["v(csecp)"] = 1.4 + 0.1 * trim_wave
    columns["v(csecn)"] = 1.4 - 0.1 * trim_wave
    columns["v(ck)"] = square(time, rises, high)
    columns["v(ckb)"] = square(time, rises + spacing, 500e-12)
    return columns


def analyse(columns, count, **options):
    codes = list(range(count))
    return trim.analyse(columns, codes, VDD, ends=trim.code_ends(codes, START, (HOLD,) * 7), **options)


# DELAYS
def test_known_delays_per_code():
    delays = [400e-12, 412e-12, 423e-12, 441e-12]
    result = analyse(clock_path(delays), len(delays))
    assert result["delay"] == pytest.approx(delays, abs=0.5e-12)
    assert result["converter"] == pytest.approx([120e-12] * 4, abs=0.5e-12)
    assert result["high"] == pytest.approx([500e-12] * 4, abs=0.5e-12)
    assert result["spacing"] == pytest.approx([500e-12] * 4, abs=0.5e-12)


def test_duty_and_spacing_errors_are_seen():
    result = analyse(clock_path([400e-12] * 3, high=488e-12, spacing=507e-12), 3)
    assert result["high"] == pytest.approx([488e-12] * 3, abs=0.5e-12)
    assert result["spacing"] == pytest.approx([507e-12] * 3, abs=0.5e-12)


def test_inverted_ck_reads_half_a_period_off():
    columns = clock_path([400e-12] * 3)
    columns["v(ck)"] = VDD - columns["v(ck)"]
    result = analyse(columns, 3)
    assert result["delay"] == pytest.approx([900e-12] * 3, abs=0.5e-12)


def test_delay_is_taken_from_the_rising_wck_crossing():
    columns = clock_path([400e-12] * 3)
    columns["v(wckp)"], columns["v(wckn)"] = columns["v(wckn)"], columns["v(wckp)"]
    assert analyse(columns, 3)["delay"] == pytest.approx([900e-12] * 3, abs=0.5e-12)


def test_delays_past_a_period_are_unwrapped():
    delays = [970e-12, 985e-12, 1002e-12, 1020e-12]
    result = analyse(clock_path(delays, converter=300e-12), len(delays))
    assert result["delay"] == pytest.approx(delays, abs=0.5e-12)


def test_unwrap_moves_whole_periods_only():
    assert trim.unwrap([980e-12, 995e-12, 10e-12, 30e-12]) == pytest.approx([980e-12, 995e-12, 1010e-12, 1030e-12])
    assert trim.unwrap([30e-12, 10e-12, 995e-12]) == pytest.approx([30e-12, 10e-12, -5e-12])


# SCHEDULE
def test_hold_follows_the_bits_changed():
    holds = (1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9)
    # changes of one to six bits in turn
    ends = trim.code_ends([0, 1, 2, 5, 10, 21, 42], start=13e-9, holds=holds)
    assert ends == pytest.approx([14e-9, 16e-9, 19e-9, 23e-9, 28e-9, 34e-9, 41e-9])


def test_deck_steps_the_codes_at_their_ends():
    ends = trim.code_ends([15, 16, 20])
    assert ends == pytest.approx([trim.START + trim.HOLDS[0], trim.START + trim.HOLDS[0] + trim.HOLDS[5],
                                  trim.START + trim.HOLDS[0] + trim.HOLDS[5] + trim.HOLDS[1]])
    text = trim._code_source(2, [15, 16, 20], ends, VDD)
    assert f"{ends[0]:.4e} {VDD:.4f} {ends[0] + trim.CODE_EDGE:.4e} 0.0000" in text
    assert f"{ends[1]:.4e} 0.0000 {ends[1] + trim.CODE_EDGE:.4e} {VDD:.4f}" in text


def test_last_code_is_held_for_its_tail():
    ends = trim.code_ends([0, 1, 3], start=10e-9, holds=(1e-9, 2e-9, 3e-9) + (4e-9,) * 4, tail=5e-9)
    assert ends == pytest.approx([11e-9, 13e-9, 20e-9])


def test_handoff_spans_lengthen_the_end_codes():
    found = trim.parts(range(trim.CODES), parts=4)
    first, last = found[0], found[-1]
    pad = trim.WCK_RISE + trim.WCK_FLIGHT
    ends = trim.schedule(first)
    assert ends[0] == pytest.approx(pad + trim.FIRST_SETTLE + trim.HANDOFF_SPAN)
    assert ends[1] - ends[0] == pytest.approx(trim.HOLDS[1])
    assert trim.spans(first) == [("first", pytest.approx(pad + trim.FIRST_SETTLE), pytest.approx(ends[0]))]
    ends = trim.schedule(last)
    plain = trim.code_ends(list(last.codes))
    assert ends[:-1] == pytest.approx(plain[:-1])
    assert ends[-1] == pytest.approx(plain[-1] + trim.HANDOFF_SPAN)
    assert trim.spans(last) == [("last", pytest.approx(plain[-1]), pytest.approx(ends[-1]))]


def test_word_clock_follows_the_wck_pad_by_the_word_phase():
    rise = trim._word_clock_delay() + deck.BENCH_CLOCK_EDGE / 2
    pad = trim.WCK_RISE + trim.WCK_FLIGHT
    assert (rise - pad - deck.WORD_PHASE) / trim.PERIOD == pytest.approx(round((rise - pad - deck.WORD_PHASE) / trim.PERIOD))
    assert 0 < trim._word_clock_delay() < 4e-9


def test_data_centres_sit_in_the_middle_of_ck_at_the_corners():
    found = trim.parts(range(trim.CODES), parts=4)
    first, last = found[0], found[-1]
    pad = trim.WCK_RISE + trim.WCK_FLIGHT
    for part, name in ((first, "first"), (last, "last")):
        (start, end, centre), = trim._data_windows(part)
        for delay in trim.CK_DELAY_SPAN[name]:
            offset = (pad + delay - handoff.DATA_LEAD - centre) % trim.UI
            assert min(offset, trim.UI - offset) < 0.21 * trim.UI
    assert trim._data_windows(first)[0][0] == pytest.approx(pad)
    assert trim._data_windows(last)[0][0] == pytest.approx(trim.schedule(last)[-2])


def wck_waves(stop=6e-9):
    true, complement = trim._wck(VDD, stop)
    time = numpy.arange(0.0, stop, STEP)
    waves = []
    for text in (true, complement):
        values = numpy.array(text.split(), float)
        waves.append(numpy.interp(time, values[0::2], values[1::2]))
    return time, waves[0] - waves[1]


def test_wck_rises_on_its_grid():
    time, difference = wck_waves()
    rises = trim._rising(time, difference, 0.0)
    assert rises == pytest.approx(trim.WCK_RISE + trim.PERIOD * numpy.arange(rises.size), abs=0.5e-12)
    assert rises.size == 6


def test_wck_starts_without_net_charge():
    # the running integral of the pair swings evenly about zero from the first edge on
    time, difference = wck_waves()
    charge = numpy.cumsum(difference) * STEP
    settled = charge[time > trim.WCK_RISE - trim.PERIOD / 2]
    assert abs(settled.mean()) < 0.01 * VDD * trim.PERIOD
    assert settled.max() == pytest.approx(-settled.min(), rel=0.05)


# SWEEP FIGURES
def test_sweep_figures_of_a_monotonic_sweep():
    figures = trim.trim_figures([0.0, 10e-12, 25e-12, 31e-12])
    assert figures["range"] == pytest.approx(31e-12)
    assert figures["step_max"] == pytest.approx(15e-12)
    assert figures["step_min"] == pytest.approx(6e-12)
    assert figures["monotonic"]


def test_sweep_in_reverse_code_order_is_neither_a_range_nor_monotonic():
    figures = trim.trim_figures([31e-12, 25e-12, 10e-12, 0.0])
    assert figures["range"] == pytest.approx(-31e-12)
    assert not figures["monotonic"]


def test_whole_six_bit_sweep_figures():
    # four segments of 160 ps, each in sixteen steps of 9, 10 or 11 ps
    steps = numpy.tile([9e-12, 11e-12, 10e-12, 10e-12], 16)[:trim.CODES - 1]
    delays = numpy.concatenate([[300e-12], 300e-12 + numpy.cumsum(steps)])
    figures = trim.trim_figures(delays)
    assert figures["range"] == pytest.approx(steps.sum())
    assert figures["range"] == pytest.approx(630e-12, abs=2e-12)
    assert figures["step_max"] == pytest.approx(11e-12)
    assert figures["step_min"] == pytest.approx(9e-12)
    assert figures["monotonic"]


@pytest.mark.parametrize("delays", [[0.0, 16e-12, 20e-12, 24e-12], [0.0, 4e-12, 8e-12, 24e-12]])
def test_largest_step_wherever_it_lies(delays):
    assert trim.trim_figures(delays)["step_max"] == pytest.approx(16e-12)


@pytest.mark.parametrize("delays", [[0.0, 12e-12, 9e-12, 30e-12], [0.0, 12e-12, 12e-12, 30e-12]])
def test_a_step_back_or_a_flat_step_is_not_monotonic(delays):
    figures = trim.trim_figures(delays)
    assert not figures["monotonic"]
    assert figures["step_min"] <= 0


# BAD INPUT
def test_missing_waveform_fails():
    columns = clock_path([400e-12] * 2)
    del columns["v(ckb)"]
    with pytest.raises(ValueError, match="v\\(ckb\\)"):
        analyse(columns, 2)


def test_stopped_clock_fails():
    columns = clock_path([400e-12] * 3)
    columns["v(ck)"] = numpy.zeros_like(columns["time"])
    with pytest.raises(ValueError):
        analyse(columns, 3)


def test_run_shorter_than_the_codes_fails():
    columns = clock_path([400e-12] * 2)
    kept = columns["time"] < START + 2 * HOLD
    with pytest.raises(ValueError, match="ends before"):
        analyse({name: wave[kept] for name, wave in columns.items()}, 3)


def test_value_that_is_not_finite_fails():
    columns = clock_path([400e-12] * 2)
    columns["v(ck)"][500] = numpy.nan
    with pytest.raises(ValueError):
        analyse(columns, 2)


def test_garbled_waveform_file_fails():
    with pytest.raises(Exception):
        ngspice.read_wrdata(CASES / "trim_garbled.txt")


def test_sweep_with_one_code_or_nan_fails():
    with pytest.raises(ValueError):
        trim.trim_figures([400e-12])
    with pytest.raises(ValueError):
        trim.trim_figures([400e-12, float("nan")])


def test_codes_out_of_range_are_refused():
    with pytest.raises(ValueError):
        trim.deck(VDD, 1.1, trim.Part((0, 64)), ".")
    with pytest.raises(ValueError):
        trim.deck(VDD, 1.1, trim.Part((-1, 0)), ".")
    with pytest.raises(ValueError):
        trim.deck(VDD, 1.1, trim.Part((3, 4, 3)), ".")


def test_cycle_running_into_the_next_code_fails():
    # With a 0.3 ns guard the trim output crosses 0.35 ns before each code change, and falls after it
    columns = clock_path([470e-12] * 3)
    with pytest.raises(ValueError, match="next code"):
        analyse(columns, 3, guard=0.3e-9)
    assert analyse(columns, 3)["delay"] == pytest.approx([470e-12] * 3, abs=0.5e-12)


def test_hold_without_a_whole_period_is_refused():
    columns = clock_path([400e-12] * 3)
    with pytest.raises(ValueError, match="whole period"):
        trim.analyse(columns, [0, 1, 2], VDD, ends=trim.code_ends([0, 1, 2], START, (1.1e-9,) * 7))


def whole_sweep(step=10e-12, high=500e-12, spacing=500e-12):
    delays = {code: 1.0e-9 + step * code for code in range(trim.CODES)}
    result = {"delay": numpy.array(list(delays.values())),
              "converter": numpy.linspace(270e-12, 290e-12, trim.CODES),
              "high": numpy.full(trim.CODES, high), "spacing": numpy.full(trim.CODES, spacing)}
    return delays, result


def test_figures_of_a_whole_sweep():
    delays, result = whole_sweep()
    result["high"][7], result["spacing"][20] = 488e-12, 513e-12
    figures = trim.sweep_figures(delays, result)
    assert figures["trim_range_ps"] == pytest.approx(630.0)
    assert figures["trim_step_max_ps"] == pytest.approx(10.0)
    assert figures["converter_delay_min_ps"] == pytest.approx(270.0)
    assert figures["converter_delay_max_ps"] == pytest.approx(290.0)
    assert figures["ck_high_error_ps"] == pytest.approx(12.0)
    assert figures["ckb_spacing_error_ps"] == pytest.approx(13.0)
    assert figures["duty_error_ps"] == pytest.approx(13.0)
    assert figures["delay_code63_ps"] == pytest.approx(1630.0)


def test_duty_error_is_the_worse_of_high_time_and_spacing():
    delays, result = whole_sweep(high=521e-12, spacing=495e-12)
    assert trim.sweep_figures(delays, result)["duty_error_ps"] == pytest.approx(21.0)
    delays, result = whole_sweep(high=495e-12, spacing=521e-12)
    assert trim.sweep_figures(delays, result)["duty_error_ps"] == pytest.approx(21.0)


def test_figures_need_every_code():
    delays, result = whole_sweep()
    del delays[5]
    with pytest.raises(ValueError):
        trim.sweep_figures(delays, result)


# SPLIT SWEEP
def test_split_runs_share_segment_starts():
    parts = trim.split(range(64), parts=4)
    assert parts == [list(range(17)), list(range(16, 33)), list(range(32, 49)), list(range(48, 64))]
    # the equal cut at 31 or 32 moves to the segment start 32, and that at 21 and 42 to 16 and 48
    assert trim.split(range(64), parts=2) == [list(range(33)), list(range(32, 64))]
    assert [part[0] for part in trim.split(range(64), parts=3)[1:]] == [16, 48]


def test_split_without_a_segment_start_in_reach_cuts_evenly():
    parts = trim.split([0, 2, 4, 6, 8, 9, 10, 12, 14, 17], parts=3)
    assert parts == [[0, 2, 4, 6], [6, 8, 9, 10], [10, 12, 14, 17]]
    parts = trim.split(range(20, 40), parts=2)
    assert parts == [list(range(20, 33)), list(range(32, 40))]


def test_split_refuses_too_few_codes():
    with pytest.raises(ValueError):
        trim.split([3, 4, 5, 6, 7], parts=2)


def test_parts_replay_the_sweep_start_and_the_segment_change_before_the_shared_code():
    found = trim.parts(range(64), parts=4)
    assert found[0] == trim.Part(tuple(range(17)), 0, ("first",))
    assert found[1] == trim.Part((0, 15, *range(16, 33)), 2, ())
    assert found[2] == trim.Part((0, 15, 16, 31, *range(32, 49)), 4, ())
    assert found[3] == trim.Part((0, 31, 32, 47, *range(48, 64)), 4, ("last",))
    assert found[3].measured == tuple(range(48, 64))


def test_parts_of_another_code_list():
    # segments change between 14 and 16 and between 30 and 33
    codes = [0, 2, 4, 6, 8, 10, 12, 14, 16, 18, 20, 22, 24, 26, 28, 30, 33, 35, 37, 39, 41]
    found = trim.parts(codes, parts=3)
    assert [part.measured[0] for part in found[1:]] == [part.codes[-1] for part in found[:-1]] == [16, 33]
    assert found[1].codes[:found[1].replayed] == (0, 14)
    assert found[2].codes[:found[2].replayed] == (0, 14, 16, 30)
    assert [part.handoff for part in found] == [("first",), (), ()]
    assert sorted({code for part in found for code in part.measured}) == codes


def test_a_replayed_code_is_not_repeated():
    found = trim.parts(range(24), parts=2)
    assert found[1] == trim.Part((0, 15, *range(16, 24)), 2, ())
    # the segment change is from 0 to 16, and 16 is also the code before the shared 17
    found = trim.parts([0, 16, 17, 18, 19, 20], parts=2)
    assert found[1] == trim.Part((0, 16, 17, 18, 19, 20), 2, ())


def test_one_part_carries_both_handoff_spans():
    part, = trim.parts(range(64), parts=1)
    assert part == trim.Part(tuple(range(64)), 0, ("first", "last"))
    assert [part.handoff for part in trim.parts(range(1, 63), parts=2)] == [(), ()]


def test_parts_refuse_repeated_codes():
    with pytest.raises(ValueError):
        trim.parts([0, 1, 2, 3, 4, 5, 1], parts=2)


def run_of(codes, delays, replayed=(), spans=None, strobe=None):
    count = len(codes)
    part = trim.Part((*replayed, *codes), len(replayed), tuple(spans or ()))
    return {"part": part, "delays": {code: delay for code, delay in zip(codes, delays)},
            "sweep": {"delay": list(delays), "converter": list(numpy.full(count, 280e-12) + numpy.arange(count) * 1e-12),
                      "high": [UI_HIGH] * count, "spacing": [UI_HIGH] * count},
            "replayed": {code: 0.0 for code in replayed}, "handoff": spans or {}, "strobe": strobe or {}}


UI_HIGH = 500e-12


def test_join_moves_a_later_run_by_whole_periods():
    first = run_of([0, 1, 2], [900e-12, 950e-12, 990e-12])
    second = run_of([2, 3, 4], [-10e-12 + 0.4e-12, 30e-12, 45e-12], replayed=(1,))
    delays, result = trim.join([first, second])
    assert list(delays) == [0, 1, 2, 3, 4]
    assert [delays[code] for code in range(5)] == pytest.approx([900e-12, 950e-12, 990e-12, 1030e-12, 1045e-12])
    assert result["delay"] == pytest.approx([900e-12, 950e-12, 990e-12, 1030e-12, 1045e-12])
    assert result["converter"] == pytest.approx([280e-12, 281e-12, 282e-12, 281e-12, 282e-12])


def test_join_moves_an_earlier_reading_up_by_two_periods():
    first = run_of([0, 1, 2], [400e-12, 450e-12, 2490e-12])
    second = run_of([2, 3], [491e-12, 530e-12])
    delays, _ = trim.join([first, second])
    assert delays[3] == pytest.approx(2530e-12)


@pytest.mark.parametrize("shared", [985e-12, 995e-12, 1990e-12 - 2.2e-12, -10e-12 + 2.2e-12])
def test_join_refuses_runs_that_disagree_on_their_shared_code(shared):
    first = run_of([0, 1, 2], [900e-12, 950e-12, 990e-12])
    second = run_of([2, 3, 4], [shared, 1030e-12, 1045e-12])
    with pytest.raises(ValueError, match="two runs"):
        trim.join([first, second])


def test_join_refuses_runs_that_do_not_overlap():
    with pytest.raises(ValueError):
        trim.join([run_of([0, 1, 2], [0.0, 1e-11, 2e-11]), run_of([3, 4], [3e-11, 4e-11])])
    with pytest.raises(ValueError):
        trim.join([])


# HAND-OFF FIGURES
def span_figures(setup, errors=0, compared=36):
    figures = {f"{name}_ps": 100.0 + index for index, name in enumerate(handoff.MARGINS)}
    return dict(figures, setup_ps=setup, word_phase_ps=470.0, word_errors=errors, bits_compared=compared, bits_unclear=0)


def test_handoff_figures_name_each_span():
    runs = [run_of([0, 1, 2], [0.0] * 3, spans={"first": span_figures(1500.0, errors=1)}),
            run_of([2, 3], [0.0] * 2, strobe={"below": (300e-12, 700e-12), "above": (210e-12, 790e-12)}),
            run_of([3, 4], [0.0] * 2, strobe={"above": (600e-12, 400e-12)}),
            run_of([4, 5], [0.0] * 2, spans={"last": span_figures(1700.0, compared=24)})]
    figures = trim.handoff_figures(runs)
    assert (figures["strobe_setup_below_ps"], figures["strobe_hold_below_ps"]) == pytest.approx((300, 700))
    assert (figures["strobe_setup_above_ps"], figures["strobe_hold_above_ps"]) == pytest.approx((210, 790))
    assert figures["setup_first_ps"] == 1500.0
    assert figures["setup_last_ps"] == 1700.0
    assert figures["hold_first_ps"] == figures["hold_last_ps"] == 101.0
    assert figures["shift_hold_last_ps"] == 111.0
    assert figures["word_phase_last_ps"] == 470.0
    assert figures["word_errors"] == 1
    assert figures["bits_compared"] == 60
    assert {f"{name}_{span}_ps" for name in handoff.MARGINS for span in ("first", "last")} <= set(figures)


def test_handoff_figures_need_both_spans_once():
    first = run_of([0, 1, 2], [0.0] * 3, spans={"first": span_figures(1500.0)},
                   strobe={"below": (3e-10, 7e-10), "above": (3e-10, 7e-10)})
    with pytest.raises(ValueError, match="last"):
        trim.handoff_figures([first, run_of([2, 3], [0.0] * 2)])
    last = run_of([2, 3], [0.0] * 2, spans={"last": span_figures(1700.0)})
    with pytest.raises(ValueError, match="strobe at code 32"):
        trim.handoff_figures([run_of([0, 1, 2], [0.0] * 3, spans={"first": span_figures(1500.0)},
                                     strobe={"below": (3e-10, 7e-10)}), last])
    with pytest.raises(ValueError, match="two parts"):
        trim.handoff_figures([first, first])


# STROBE AT THE TOP BIT
def strobe_waves(lclk_rises, lclkb_rises, ck250_rise, stop=12e-9, step=1e-12):
    time = numpy.arange(0, stop, step)

    def pulses(rises, width=0.5e-9):
        wave = numpy.zeros_like(time)
        for rise in rises:
            wave[(time >= rise) & (time < rise + width)] = 1.8
        return wave

    ck250 = pulses([ck250_rise + 4e-9 * index for index in range(-1, 4)], width=2e-9)
    return {"time": time, "v(ck250)": ck250, "v(xload.lclk)": pulses(lclk_rises), "v(xload.lclkb)": pulses(lclkb_rises)}


def test_strobe_margins_of_the_selected_flop():
    waves = strobe_waves(lclk_rises=[5.3e-9, 6.3e-9], lclkb_rises=[5.8e-9, 6.8e-9], ck250_rise=5.0e-9)
    # ck250 changes every 2 ns from 1 ns, and the margins are modulo the 1 ns period
    setup, hold = trim.strobe_margins(waves, 1.8, False, 5.0e-9, 6.5e-9)
    assert setup == pytest.approx(0.3e-9, abs=2e-12) and hold == pytest.approx(0.7e-9, abs=2e-12)
    setup, hold = trim.strobe_margins(waves, 1.8, True, 5.0e-9, 7.0e-9)
    assert setup == pytest.approx(0.8e-9, abs=2e-12) and hold == pytest.approx(0.2e-9, abs=2e-12)
    # one edge 1.2 ns after a change still reads 0.2 ns of setup
    setup, hold = trim.strobe_margins(strobe_waves([6.2e-9], [6.7e-9], 5.0e-9), 1.8, False, 6.0e-9, 6.5e-9)
    assert setup == pytest.approx(0.2e-9, abs=2e-12) and hold == pytest.approx(0.8e-9, abs=2e-12)


def test_strobe_margins_need_edges_and_columns():
    waves = strobe_waves(lclk_rises=[5.3e-9], lclkb_rises=[5.8e-9], ck250_rise=5.0e-9)
    with pytest.raises(ValueError, match="no strobe clock edge"):
        trim.strobe_margins(waves, 1.8, False, 8e-9, 9e-9)
    with pytest.raises(ValueError, match="no ck250 change before"):
        trim.strobe_margins(strobe_waves([0.5e-9], [0.9e-9], 5.0e-9), 1.8, False, 0.2e-9, 0.8e-9)
    del waves["v(ck250)"]
    with pytest.raises(ValueError, match="ck250"):
        trim.strobe_margins(waves, 1.8, False, 5e-9, 6e-9)
