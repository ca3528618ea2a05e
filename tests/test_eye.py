from pathlib import Path

import numpy
import pytest

from koltap import channel, eye

UI = 500e-12
CASES = Path(__file__).parent / "cases"


def rectangles(time, reference, cursors):
    """Flat cursors one UI wide, cursor k centred k UI after the reference."""
    volts = numpy.zeros_like(time)
    for k, value in cursors.items():
        centre = reference + k * UI
        volts[(time >= centre - UI / 2) & (time < centre + UI / 2)] += value
    return volts


def two_cursor_taps(main_gain=2.0, side_gain=0.8):
    # Channel pulse of 1 then 0.5; the pre tap sees it one UI early and the post tap one UI late
    step, points, _ = eye.grid(samples_per_ui=20)
    time = numpy.arange(points) * step
    reference = 20e-9
    pulse = {0: 1.0, 1: 0.5}
    return time, reference, {
        "pre": rectangles(time, reference - UI, {k: -side_gain * v for k, v in pulse.items()}),
        "main": rectangles(time, reference, {k: main_gain * v for k, v in pulse.items()}),
        "post": rectangles(time, reference + UI, {k: -side_gain * v for k, v in pulse.items()}),
    }


# EYE OF A KNOWN PULSE
def test_two_cursor_eye_by_hand():
    # Main 2, first post-cursor 1 - 0.8 = 0.2, second -0.8 * 0.5 = -0.4: 2 - 0.2 - 0.4
    time, reference, taps = two_cursor_taps()
    result = eye.search(time, taps, reference)
    assert (result["pre"], result["main"], result["post"]) == (0, 63, 63)
    assert result["eye_v"] == pytest.approx(1.4, abs=1e-9)
    assert -UI / 4 <= result["centre_s"] < UI / 4


def test_triangle_eye_centres_on_its_peak():
    # A lone one gives 2 (1 - |t| / UI) and a zero next to a one 2 |t| / UI, so the opening
    # 2 - 4 |t| / UI is least at the window's ends 0.25 UI out
    step, points, _ = eye.grid(samples_per_ui=20)
    time = numpy.arange(points) * step
    reference = 20e-9
    triangle = 2.0 * numpy.clip(1 - numpy.abs(time - reference) / UI, 0, None)
    taps = {"pre": numpy.zeros_like(time), "main": triangle, "post": numpy.zeros_like(time)}
    result = eye.search(time, taps, reference)
    assert result["eye_v"] == pytest.approx(1.0, abs=1e-9)
    assert result["centre_s"] == pytest.approx(0.0, abs=1e-15)


def test_a_side_tap_of_the_wrong_sign_closes_the_eye_by_hand():
    time, reference, taps = two_cursor_taps(side_gain=-0.8)
    result = eye.search(time, taps, reference)
    # Any side code now adds ISI, so the search keeps them at zero: 2 - 1
    assert (result["pre"], result["post"]) == (0, 0)
    assert result["eye_v"] == pytest.approx(1.0, abs=1e-9)


def test_doubled_gain_doubles_the_eye():
    time, reference, taps = two_cursor_taps(main_gain=4.0, side_gain=1.6)
    assert eye.search(time, taps, reference)["eye_v"] == pytest.approx(2.8, abs=1e-9)


def test_prbs_levels_of_one_post_cursor():
    bits = numpy.array([1, 0, 1, 1, 0, 0, 0])
    folded = numpy.zeros((7, 1))
    folded[0], folded[1] = 1.0, 0.25
    levels = eye.prbs_levels(folded, bits)[:, 0]
    assert levels == pytest.approx(bits + 0.25 * numpy.roll(bits, 1))
    assert eye.openings(levels[:, None], bits)[0] == pytest.approx(0.75)


def test_pulse_through_a_flat_path_keeps_its_area_and_height():
    step, points, frequency = eye.grid(samples_per_ui=50)
    time, found = eye.pulses(frequency, {"flat": numpy.ones(frequency.shape)}, 1.8, step, points, 1e-9)
    assert found["flat"].sum() * step == pytest.approx(1.8 * UI, rel=1e-6)
    assert numpy.interp(eye.source_pulse_centre(1e-9), time, found["flat"]) == pytest.approx(1.8, rel=1e-3)


# WORST AND BEST PICKS
@pytest.mark.parametrize("order", [1, -1])
def test_window_keeps_the_lower_dip_in_either_order(order):
    profile = numpy.array([0.3, 1.0, 1.0, 1.0, 1.0, 0.5])[::order]
    assert eye.window_minimum(profile, 6) == pytest.approx([0.3])
    assert eye.window_minimum(profile, 5) == pytest.approx(sorted([0.3, 0.5]) if order == 1 else [0.5, 0.3])


@pytest.mark.parametrize("order", [1, -1])
def test_opening_takes_the_worst_one_and_zero_in_either_order(order):
    bits = numpy.array([1, 1, 0, 0])[::order]
    levels = numpy.array([[0.9], [0.7], [0.2], [-0.1]])[::order]
    assert eye.openings(levels, bits)[0] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_search_takes_the_better_codes_in_either_order(order):
    time, reference, taps = two_cursor_taps()
    codes = numpy.array([(0, 63, 30), (0, 63, 63)])[::order]
    result = eye.search(time, taps, reference, codes=codes)
    assert result["post"] == 63


def test_code_faces_hold_the_limits():
    faces = eye.code_faces()
    assert faces.min() == 0 and faces.max() == 63
    assert numpy.all(faces[:, 1] > 0)
    assert numpy.all(faces[:, 0] + faces[:, 2] <= 2 * faces[:, 1])
    assert numpy.all((faces == 63).any(axis=1))
    assert not numpy.any(numpy.all(faces == (63, 20, 63), axis=1))


# CONTROL VOLTAGE AND PHASE
def test_phase_delay_of_a_pure_and_an_inverting_delay():
    frequency = numpy.linspace(25e6, 500e6, 20)
    delayed = numpy.exp(-2j * numpy.pi * frequency * 480e-12)
    assert eye.phase_delay(frequency, delayed, 500e6) == pytest.approx(480e-12, rel=1e-6)
    assert eye.phase_delay(frequency, -delayed, 500e6) == pytest.approx(480e-12, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_vctrl_interpolates_a_scan_in_either_order(order):
    vctrls = numpy.array([0.8, 0.9, 1.0, 1.1])[::order]
    delays = numpy.array([600e-12, 540e-12, 480e-12, 420e-12])[::order]
    assert eye.lock_vctrl(vctrls, delays) == pytest.approx(0.9 + 0.1 * 40 / 60, abs=1e-4)


def test_lock_vctrl_fails_without_a_crossing():
    with pytest.raises(ValueError):
        eye.lock_vctrl([0.8, 0.9], [600e-12, 560e-12])


def test_resample_keeps_a_delay_and_zeroes_above_the_sweep():
    frequency = numpy.linspace(31.25e6, 12.5e9, 400)
    response = -0.5 * numpy.exp(-2j * numpy.pi * frequency * 1e-9)
    fine = numpy.array([0.0, 100e6, 1e9, 13e9])
    found = eye.resample(frequency, response, fine)
    assert found[:3] == pytest.approx(-0.5 * numpy.exp(-2j * numpy.pi * fine[:3] * 1e-9), abs=2e-3)
    assert found[3] == 0


# CHANNEL
def test_channel_divides_by_its_terminations_near_dc():
    # 40 ohm driver, line resistance and the 60 ohm load in series
    board = channel.board_for_loss()
    line = board.rdc * board.length + 2 * channel.PACKAGE.rdc * channel.PACKAGE.length
    found = eye.channel_transfer(numpy.array([1e3]), numpy.array([1 / 60 + 0j]), board)
    assert found[0] == pytest.approx(60 / (100 + line), rel=1e-3)
    assert found[0].real > 0


def test_channel_loses_near_ten_db_at_one_ghz():
    frequency = numpy.array([1e3, 1e9])
    found = numpy.abs(eye.channel_transfer(frequency, numpy.array([1 / 60, 1 / 60 + 2j * numpy.pi * 1e9 * 200e-15])))
    assert 20 * numpy.log10(found[0] / found[1]) == pytest.approx(10.25, abs=1.5)


def test_both_aggressors_couple_alike_and_far_below_the_victim():
    # The victim is the middle conductor, so its neighbours are mirror images
    frequency = numpy.array([1e3, 5e8, 1e9, 2e9])
    load = 1 / 60 + 2j * numpy.pi * frequency * 200e-15
    victim = eye.channel_transfer(frequency, load)
    first = eye.channel_transfer(frequency, load, source="aggressor_a")
    second = eye.channel_transfer(frequency, load, source="aggressor_b")
    numpy.testing.assert_allclose(first, second, rtol=1e-6, atol=1e-12)
    assert numpy.all(numpy.abs(first[1:]) > 1e-4)
    assert numpy.all(numpy.abs(first) < 0.1 * numpy.abs(victim))


def test_an_unknown_source_fails():
    with pytest.raises(ValueError):
        eye.channel_transfer(numpy.array([1e9]), numpy.array([1 / 60 + 0j]), source="aggressor_c")


# MISSING OR GARBLED INPUT
def test_a_missing_table_fails(tmp_path):
    with pytest.raises(RuntimeError):
        eye.read_complex(tmp_path / "none.txt", ["out"])


def test_a_garbled_table_fails():
    with pytest.raises((RuntimeError, ValueError)):
        eye.read_complex(CASES / "eye_garbled.txt", ["out"])


def test_a_table_with_a_missing_column_fails():
    with pytest.raises(RuntimeError):
        eye.read_complex(CASES / "eye_short.txt", ["out"])


def test_a_table_that_is_not_finite_fails():
    with pytest.raises(RuntimeError):
        eye.read_complex(CASES / "eye_nan.txt", ["out"])


def test_a_record_of_no_whole_period_fails():
    time = numpy.arange(1000) * 5e-12
    with pytest.raises(ValueError):
        eye.cursors(time, numpy.ones_like(time), 0.0, [0.0])


def test_a_pulse_that_is_not_finite_fails():
    time, reference, taps = two_cursor_taps()
    taps["post"][10] = numpy.nan
    with pytest.raises(ValueError):
        eye.search(time, taps, reference)


def test_a_missing_tap_fails():
    time, reference, taps = two_cursor_taps()
    del taps["pre"]
    with pytest.raises(KeyError):
        eye.search(time, taps, reference)
