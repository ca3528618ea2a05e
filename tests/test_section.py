import numpy
import pytest

from koltap import section

FREQUENCY = numpy.logspace(6, numpy.log10(3e9), 600)


def poles(frequency, cells, tau):
    return (1 / (1 + 2j * numpy.pi * frequency * tau)) ** cells


def pole_group_delay(frequency, cells, tau):
    omega = 2 * numpy.pi * frequency
    return cells * tau / (1 + (omega * tau) ** 2)


# SINGLE-POLE SECTION
def test_loss_and_group_delay_of_eight_poles():
    tau = 62.5e-12
    h = 1.2 * poles(FREQUENCY, 8, tau)
    figures = section.response_figures(FREQUENCY, h)
    assert figures["dc_gain"] == pytest.approx(1.2, rel=1e-4)
    expected_loss = 8 * 10 * numpy.log10(1 + (2 * numpy.pi * 1e9 * tau) ** 2)
    assert figures["loss_db"] == pytest.approx(expected_loss, abs=0.01)
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-6)
    centre = pole_group_delay(500e6, 8, tau)
    assert figures["group_delay_ps"] == pytest.approx(centre * 1e12, abs=0.2)
    # Falling group delay: the worst departure is at 1 GHz and negative
    last = FREQUENCY[FREQUENCY <= 1e9][-1]
    worst = pole_group_delay(last, 8, tau) - centre
    assert figures["group_delay_dev_ps"] == pytest.approx(worst * 1e12, abs=0.3)


def test_phase_delay_of_a_pure_delay():
    h = 0.9 * numpy.exp(-2j * numpy.pi * FREQUENCY * 500e-12)
    assert section.phase_delay(FREQUENCY, h)[-1] == pytest.approx(500e-12, rel=1e-6)
    figures = section.response_figures(FREQUENCY, h)
    assert figures["group_delay_ps"] == pytest.approx(500, abs=0.01)
    assert figures["group_delay_dev_ps"] == pytest.approx(0, abs=0.01)
    assert figures["loss_db"] == pytest.approx(0, abs=1e-6)


def test_peaking_and_gain_above_dc():
    # A zero at 1 GHz with a pole at 3 GHz rises above the DC gain
    s = 2j * numpy.pi * FREQUENCY
    h = (1 + s / (2 * numpy.pi * 1e9)) / (1 + s / (2 * numpy.pi * 3e9))
    figures = section.response_figures(FREQUENCY, h)
    assert figures["loss_db"] == pytest.approx(-20 * numpy.log10(abs(h[numpy.argmin(abs(FREQUENCY - 1e9))])), abs=0.05)
    assert figures["loss_db"] < -2.5
    assert figures["peaking_db"] == pytest.approx(20 * numpy.log10(abs(h).max() / abs(h[0])), abs=1e-6)


# WORST DEPARTURE, BOTH ORDERS
def bumped(sign_low, sign_high):
    # Group delay of 500 ps with a step of sign_low ps at 300 MHz and sign_high ps at 900 MHz
    delay = 500e-12 + numpy.where(FREQUENCY < 400e6, sign_low * 1e-12, 0) + numpy.where(FREQUENCY > 800e6, sign_high * 1e-12, 0)
    phase = -2 * numpy.pi * numpy.concatenate([[0], numpy.cumsum(numpy.diff(FREQUENCY) * 0.5 * (delay[1:] + delay[:-1]))])
    phase += -2 * numpy.pi * FREQUENCY[0] * delay[0]
    return numpy.exp(1j * phase)


@pytest.mark.parametrize("low, high, worst", [(3, -8, -8), (-8, 3, -8), (8, -3, 8), (-3, 8, 8)])
def test_worst_departure_in_either_order(low, high, worst):
    figures = section.response_figures(FREQUENCY, bumped(low, high))
    assert figures["group_delay_dev_ps"] == pytest.approx(worst, abs=0.5)


# LOCK POINT
def test_lock_point_between_samples():
    vctrl = numpy.array([0.0, 0.5, 1.0, 1.5])
    delay = numpy.array([700e-12, 600e-12, 400e-12, 300e-12])
    assert section.lock_point(vctrl, delay) == pytest.approx(0.75)


def test_lock_point_allows_a_turn_away_from_the_crossing():
    vctrl = numpy.array([0.0, 0.5, 1.0, 1.5])
    delay = numpy.array([700e-12, 400e-12, 300e-12, 301e-12])
    assert section.lock_point(vctrl, delay) == pytest.approx(1 / 3)


def test_lock_point_refuses_a_rising_delay():
    with pytest.raises(ValueError):
        section.lock_point([0.0, 0.5, 1.0], [400e-12, 450e-12, 600e-12])


def test_lock_point_refuses_two_crossings():
    with pytest.raises(ValueError):
        section.lock_point([0.0, 0.5, 1.0, 1.5], [600e-12, 450e-12, 550e-12, 400e-12])


def test_lock_point_refuses_a_range_without_the_target():
    with pytest.raises(ValueError):
        section.lock_point([0.0, 0.5, 1.0], [480e-12, 420e-12, 380e-12])


# BAD INPUTS
def test_response_refuses_a_sweep_that_misses_the_band():
    short = FREQUENCY[FREQUENCY < 800e6]
    with pytest.raises(ValueError):
        section.response_figures(short, poles(short, 8, 60e-12))


def test_response_refuses_a_sweep_without_low_frequencies():
    high = FREQUENCY[FREQUENCY > 100e6]
    with pytest.raises(ValueError):
        section.response_figures(high, poles(high, 8, 60e-12))


def test_response_refuses_not_a_number():
    h = poles(FREQUENCY, 8, 60e-12)
    h[100] = numpy.nan
    with pytest.raises(ValueError):
        section.response_figures(FREQUENCY, h)


def test_read_response_of_a_written_sweep(tmp_path):
    path = tmp_path / "response_0.txt"
    path.write_text("frequency real(h) imag(h)\n1e6 1.0 -0.01\n2e6 0.99 -0.02\n3e6 0.98 -0.03\n")
    frequency, h = section.read_response(path)
    assert frequency[1] == 2e6
    assert h[2] == pytest.approx(0.98 - 0.03j)


def test_read_response_refuses_garbled_files(tmp_path):
    path = tmp_path / "response_0.txt"
    path.write_text("time v(out)\n1e-9 0.5\n")
    with pytest.raises(RuntimeError):
        section.read_response(path)
    path.write_text("frequency real(h) imag(h)\n1e6 1.0\n")
    with pytest.raises((RuntimeError, ValueError)):
        section.read_response(path)
    with pytest.raises(RuntimeError):
        section.read_response(tmp_path / "missing.txt")
