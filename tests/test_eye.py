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