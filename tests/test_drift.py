from pathlib import Path

import numpy
import pytest

from koltap import drift, ngspice

VDD = 1.8
UI = 500e-12
CASES = Path(__file__).parent / "cases"
STEP = 1e-12
PAD_PHASE = 0.3e-9
STOP = 20e-9


def ramp(time, edges, rising, width=30e-12):
    """Sum of unit steps, up at 'edges' where 'rising' holds and down where it does not."""
    wave = numpy.zeros_like(time)
    for edge, up in zip(edges, rising):
        step = numpy.clip((time - edge) / width + 0.5, 0, 1)
        wave += step if up else -step
    return wave


def clock_path(delay, converter=150e-12):
    """WCK at the pad, the trim output and CK, whose rising edge follows each WCK rising crossing by 'delay'."""
    time = numpy.arange(0, STOP, STEP)
    phase = 2 * numpy.pi * (time - PAD_PHASE) / drift.PERIOD
    columns = {"time": time, "v(wckp)": 0.9 + 0.3 * numpy.sin(phase), "v(wckn)": 0.9 - 0.3 * numpy.sin(phase)}
    rises = PAD_PHASE + drift.PERIOD * numpy.arange(-1, int(STOP / drift.PERIOD) + 1) + delay
    edges = numpy.sort(numpy.concatenate([rises, rises + UI]))
    directions = numpy.isin(edges, rises)
    ck = VDD * (ramp(time, edges, directions) + (0 if directions[0] else 1))
    entry = ramp(time, edges - converter, directions) + (0 if directions[0] else 1) - 0.5
    columns.update({"v(ck)": ck, "v(ckb)": VDD - ck, "v(csecp)": 1.4 + 0.1 * entry, "v(csecn)": 1.4 - 0.1 * entry})
    return columns


def data(columns, phase, skew=0.0, bits=None):
    """Combiner output whose changes fall 'phase' after the WCK crossings (modulo a UI), rising ones 'skew' later."""
    time = columns["time"]
    bits = bits or [1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1] * 2
    starts = PAD_PHASE + phase + UI * numpy.arange(len(bits))
    changes = [(start, bit) for start, bit, last in zip(starts[1:], bits[1:], bits) if bit != last]
    edges = numpy.array([start + (skew if bit else 0.0) for start, bit in changes])
    level = ramp(time, edges, [bool(bit) for _, bit in changes]) + bits[0] - 0.5
    columns["v(combp)"] = 1.4 + 0.1 * level
    columns["v(combn)"] = 1.4 - 0.1 * level
    return columns


# CLOCK INSTANTS
def test_known_path_and_converter_delays():
    _, delays, converter = drift.clock_instants(clock_path(620e-12, 180e-12), VDD, after=2e-9)
    assert delays == pytest.approx(numpy.full(delays.size, 620e-12), abs=0.5e-12)
    assert converter == pytest.approx(numpy.full(converter.size, 180e-12), abs=0.5e-12)
    assert delays.size >= drift.LEAST_CYCLES


def test_inverted_ck_reads_half_a_period_late():
    columns = clock_path(300e-12)
    columns["v(ck)"] = VDD - columns["v(ck)"]
    _, delays, _ = drift.clock_instants(columns, VDD, after=2e-9)
    assert delays.mean() == pytest.approx(800e-12, abs=0.5e-12)


def test_swapped_wck_pair_reads_half_a_period_off():
    columns = clock_path(300e-12)
    columns["v(wckp)"], columns["v(wckn)"] = columns["v(wckn)"], columns["v(wckp)"]
    _, delays, _ = drift.clock_instants(columns, VDD, after=2e-9)
    assert delays.mean() == pytest.approx(800e-12, abs=0.5e-12)


def test_missing_ck_fails():
    columns = clock_path(300e-12)
    del columns["v(ck)"]
    with pytest.raises(RuntimeError):
        drift.clock_instants(columns, VDD, after=2e-9)


def test_stopped_ck_fails():
    columns = clock_path(300e-12)
    columns["v(ck)"] = numpy.where(columns["time"] > 10e-9, 0.0, columns["v(ck)"])
    with pytest.raises(ValueError):
        drift.clock_instants(columns, VDD, after=2e-9)


def test_drifting_ck_fails():
    columns = clock_path(300e-12)
    late = clock_path(330e-12)
    columns["v(ck)"] = numpy.where(columns["time"] > 10e-9, late["v(ck)"], columns["v(ck)"])
    with pytest.raises(ValueError):
        drift.clock_instants(columns, VDD, after=2e-9)


# EYE CENTRE
@pytest.mark.parametrize("phase, centre", [(130e-12, 380e-12), (320e-12, 70e-12), (480e-12, 230e-12)])
def test_eye_centre_of_known_crossings(phase, centre):
    columns = data(clock_path(300e-12), phase)
    difference = columns["v(combp)"] - columns["v(combn)"]
    reference = PAD_PHASE + drift.PERIOD * numpy.arange(20)
    found, spread = drift.eye_centre(columns["time"], difference, reference, 2e-9, STOP)
    assert found == pytest.approx(centre, abs=0.5e-12)
    assert spread < 1e-12


def test_eye_centre_sits_between_skewed_edges():
    columns = data(clock_path(300e-12), 100e-12, skew=40e-12)
    difference = columns["v(combp)"] - columns["v(combn)"]
    reference = PAD_PHASE + drift.PERIOD * numpy.arange(20)
    found, spread = drift.eye_centre(columns["time"], difference, reference, 2e-9, STOP)
    assert 365e-12 < found < 375e-12
    assert spread == pytest.approx(20e-12, abs=2e-12)


def test_eye_centre_of_inverted_data_is_the_same():
    columns = data(clock_path(300e-12), 130e-12)
    difference = columns["v(combn)"] - columns["v(combp)"]
    reference = PAD_PHASE + drift.PERIOD * numpy.arange(20)
    assert drift.eye_centre(columns["time"], difference, reference, 2e-9, STOP)[0] == pytest.approx(380e-12, abs=0.5e-12)


def test_closed_eye_fails():
    time = numpy.arange(0, STOP, STEP)
    rng = numpy.random.default_rng(3)
    edges = numpy.sort(rng.uniform(2e-9, STOP, 60))
    difference = ramp(time, edges, [index % 2 == 0 for index in range(edges.size)]) - 0.5
    reference = PAD_PHASE + drift.PERIOD * numpy.arange(20)
    with pytest.raises(ValueError):
        drift.eye_centre(time, difference, reference, 2e-9, STOP)


def test_too_few_crossings_fail():
    columns = data(clock_path(300e-12), 130e-12, bits=[1] * 20 + [0] * 20)
    difference = columns["v(combp)"] - columns["v(combn)"]
    with pytest.raises(ValueError):
        drift.eye_centre(columns["time"], difference, PAD_PHASE + drift.PERIOD * numpy.arange(20), 2e-9, STOP)


def test_no_reference_fails():
    columns = data(clock_path(300e-12), 130e-12)
    with pytest.raises(ValueError):
        drift.eye_centre(columns["time"], columns["v(combp)"] - columns["v(combn)"], [], 2e-9, STOP)


# ONE TEMPERATURE
def test_instant_less_centre_at_one_temperature():
    figures = drift.temperature_figures(data(clock_path(620e-12), 130e-12), VDD, aperture=0.0, after=2e-9)
    assert figures["delay"] == pytest.approx(620e-12, abs=0.5e-12)
    assert figures["centre"] == pytest.approx(380e-12, abs=0.5e-12)
    assert figures["offset"] == pytest.approx(-260e-12 + UI, abs=0.5e-12)


def test_aperture_makes_the_instant_later():
    columns = data(clock_path(560e-12), 130e-12)
    figures = drift.temperature_figures(columns, VDD, aperture=12e-12, after=2e-9)
    assert figures["delay"] == pytest.approx(560e-12, abs=0.5e-12)
    assert figures["instant"] == pytest.approx(572e-12, abs=0.5e-12)
    assert figures["offset"] == pytest.approx(192e-12, abs=0.5e-12)
    early = drift.temperature_figures(columns, VDD, aperture=-12e-12, after=2e-9)
    assert early["offset"] == pytest.approx(168e-12, abs=0.5e-12)


def test_missing_aperture_fails():
    with pytest.raises(ValueError):
        drift.temperature_figures(data(clock_path(620e-12), 130e-12), VDD, aperture=numpy.nan, after=2e-9)


def test_missing_combiner_output_fails():
    columns = clock_path(620e-12)
    with pytest.raises(RuntimeError):
        drift.temperature_figures(columns, VDD, aperture=0.0, after=2e-9)


def test_nan_in_a_waveform_fails():
    columns = data(clock_path(620e-12), 130e-12)
    columns["v(combp)"][5000] = numpy.nan
    with pytest.raises(ValueError):
        drift.temperature_figures(columns, VDD, aperture=0.0, after=2e-9)


def test_garbled_waveform_file_fails():
    with pytest.raises((RuntimeError, ValueError)):
        drift.temperature_figures(ngspice.read_wrdata(CASES / "drift_garbled.txt"), VDD, aperture=0.0)


# DRIFT
def test_drift_from_known_instants():
    cold = {"instant": 420e-12, "centre": 300e-12}
    hot = {"instant": 500e-12, "centre": 310e-12}
    assert drift.drift(cold, hot) == pytest.approx(0.14, abs=1e-9)
    assert drift.drift(hot, cold) == pytest.approx(-0.14, abs=1e-9)


def test_drift_follows_the_eye_centre_with_opposite_sign():
    cold = {"instant": 420e-12, "centre": 300e-12}
    hot = {"instant": 420e-12, "centre": 330e-12}
    assert drift.drift(cold, hot) == pytest.approx(-0.06, abs=1e-9)


def test_drift_across_the_wrap():
    cold = {"instant": 225e-12, "centre": 0.0}
    hot = {"instant": 275e-12 + 2e-9, "centre": 0.0}
    assert drift.drift(cold, hot) == pytest.approx(0.1, abs=1e-9)


def test_drift_without_a_centre_fails():
    with pytest.raises(ValueError):
        drift.drift({"instant": 420e-12}, {"instant": 500e-12, "centre": 310e-12})
    with pytest.raises(ValueError):
        drift.drift({"instant": numpy.nan, "centre": 0.0}, {"instant": 500e-12, "centre": 310e-12})


# TEMPERATURE CHECK
def test_temperature_read_from_the_log():
    log = "Circuit: x\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    assert drift.check_temperature(log, 125.0) == [125.0]


def test_wrong_temperature_fails():
    log = ("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
           "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
    with pytest.raises(RuntimeError):
        drift.check_temperature(log, 125.0)


def test_log_without_temperature_fails():
    with pytest.raises(RuntimeError):
        drift.check_temperature("Circuit: x\n", -40.0)


def test_bench_temperature_follows_the_corner_temperature(tmp_path, monkeypatch):
    corner = tmp_path / "corner.spice"
    corner.write_text("* ss_cold\n.temp -40\n.param vdd=1.71\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(corner))
    lines = drift.header_at(125, tmp_path / "hot").read_text().splitlines()
    temperatures = [line for line in lines if line.startswith(".temp")]
    assert temperatures == [".temp -40", ".temp 125"]
    assert lines[-1] == ".temp 125"


# RECORD
def _log(folder, corner, text):
    path = folder / "spec" / "drift" / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def _figures(drift_ui):
    return "".join(f"{name} = {drift_ui if name == 'drift_ui' else 1.5}\n" for name in drift.RECORDED)


def test_record_keeps_each_corner_in_its_column(tmp_path):
    _log(tmp_path, "tt", "note: x\n" + _figures(0.031))
    _log(tmp_path, "ss_cold", _figures(-0.052))
    text, failed = drift.record(tmp_path, ["tt", "ss_cold"], "abc1234")
    assert not failed and "commit abc1234" in text
    rows = text.splitlines()
    at = rows.index("   * - ``drift_ui``")
    assert rows[at + 1:at + 3] == ["     - 0.031", "     - -0.052"]


@pytest.mark.parametrize("text, reason", [
    (None, "did not start"),
    ("Traceback (most recent call last):\nValueError: CK has not settled\n", "CK has not settled"),
    ("drift_ui = nan0x\n", "garbled"),
    ("drift_ui = nan\n", "garbled"),
])
def test_record_writes_failed_runs_down(tmp_path, text, reason):
    _log(tmp_path, "tt", _figures(0.02))
    if text is not None:
        _log(tmp_path, "ff_cold", text)
    written, failed = drift.record(tmp_path, ["tt", "ff_cold"], "abc1234")
    assert failed and reason in written and "     - failed" in written
