from pathlib import Path

import numpy
import pytest

from koltap import ngspice, trim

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
    text = trim._code_source(2, [15, 16, 20], VDD)
    ends = trim.code_ends([15, 16, 20])
    assert ends == pytest.approx([trim.START + trim.HOLDS[0], trim.START + trim.HOLDS[0] + trim.HOLDS[5],
                                  trim.START + trim.HOLDS[0] + trim.HOLDS[5] + trim.HOLDS[1]])
    assert f"{ends[0]:.4e} {VDD:.4f} {ends[0] + trim.CODE_EDGE:.4e} 0.0000" in text
    assert f"{ends[1]:.4e} 0.0000 {ends[1] + trim.CODE_EDGE:.4e} {VDD:.4f}" in text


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
        trim.deck(VDD, 1.1, [0, 64], ".")
    with pytest.raises(ValueError):
        trim.deck(VDD, 1.1, [-1, 0], ".")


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
def test_split_runs_share_their_end_codes():
    # code 31 follows a change of one bit, code 32 a change of all six
    parts = trim.split(range(64), parts=2)
    assert parts == [list(range(32)), list(range(31, 64))]
    parts = trim.split([0, 2, 4, 6, 8, 9, 10, 12, 14, 16], parts=3)
    assert [part[0] for part in parts[1:]] == [part[-1] for part in parts[:-1]]
    assert sorted({code for part in parts for code in part}) == [0, 2, 4, 6, 8, 9, 10, 12, 14, 16]


def test_split_refuses_too_few_codes():
    with pytest.raises(ValueError):
        trim.split([3, 4, 5, 6, 7], parts=2)


def run_of(codes, delays):
    count = len(codes)
    return ({code: delay for code, delay in zip(codes, delays)},
            {"delay": numpy.array(delays), "converter": numpy.full(count, 280e-12) + numpy.arange(count) * 1e-12,
             "high": numpy.full(count, UI_HIGH), "spacing": numpy.full(count, UI_HIGH)})


UI_HIGH = 500e-12


def test_join_moves_a_later_run_by_whole_periods():
    first = run_of([0, 1, 2], [900e-12, 950e-12, 990e-12])
    second = run_of([2, 3, 4], [-10e-12 + 0.4e-12, 30e-12, 45e-12])
    delays, result = trim.join([first, second])
    assert list(delays) == [0, 1, 2, 3, 4]
    assert [delays[code] for code in range(5)] == pytest.approx([900e-12, 950e-12, 990e-12, 1030e-12, 1045e-12])
    assert result["delay"] == pytest.approx([900e-12, 950e-12, 990e-12, 1030e-12, 1045e-12])
    assert result["converter"] == pytest.approx([280e-12, 281e-12, 282e-12, 281e-12, 282e-12])


@pytest.mark.parametrize("shared", [985e-12, 995e-12])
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
