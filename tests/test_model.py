import copy
import functools
import json
from pathlib import Path

import numpy
import pytest
import scipy.special

from koltap import model, model_plots, model_tables, prbs

UI = 500e-12
STEP = 5e-12
POINTS = 2 * 127 * 100
START = 1e-9
SOURCE_CENTRE = START + 290e-12
AT = SOURCE_CENTRE + 7e-9  # decided bit's centre at the combiner output
VREF = 0.9
CODES = {"pre": 0, "main": 63, "post": 0}
ONE_BIT = numpy.zeros((1, 2))
CASES = Path(__file__).parent / "cases"
PATTERN = numpy.asarray(prbs.prbs7(127))


def replaced(data, path, value):
    """A deep copy of nested dicts with the entry at 'path' set to 'value'."""
    broken = copy.deepcopy(data)
    entry = broken
    for key in path[:-1]:
        entry = entry[key]
    entry[path[-1]] = value
    return broken


def without(data, path):
    """A deep copy of nested dicts with the entry at 'path' removed."""
    broken = copy.deepcopy(data)
    entry = broken
    for key in path[:-1]:
        entry = entry[key]
    del entry[path[-1]]
    return broken


def q(x):
    return scipy.special.ndtr(-x)


def rectangles(values, at=AT):
    """Flat cursors one UI wide, cursor k centred k UI after 'at', half height on the sample at each edge."""
    time = numpy.arange(POINTS) * STEP
    pulse = numpy.zeros(POINTS)
    for k, value in values.items():
        distance = numpy.abs(time - at - k * UI)
        pulse += value * numpy.where(numpy.isclose(distance, UI / 2, atol=STEP / 10), 0.5, distance < UI / 2)
    return pulse


def triangle(peak, at=AT):
    time = numpy.arange(POINTS) * STEP
    return peak * numpy.clip(1 - numpy.abs(time - at) / UI, 0, None)


def blocks_for(victim, aggressor_a=None, aggressor_b=None, mid_level=0.0):
    """Block results with a unity chain through the main tap, so the combiner output is the pad pulse, and a
    trim whose code k puts both instants k * 10 ps after AT. 'mid_level' is the combiner output midway
    between the pad's two levels, which sets pad_low against VREF."""
    quiet = numpy.zeros(POINTS)
    codes = numpy.arange(64)
    gains = {"pre": -0.4 * codes / 63, "main": codes / 63, "post": -0.4 * codes / 63}
    swing = numpy.abs(victim).max()
    return {
        "vdd": 1.8, "vctrl": 1.0, "step": STEP,
        "channel": {"start": START, "victim": list(victim),
                    "aggressor_a": list(quiet if aggressor_a is None else aggressor_a),
                    "aggressor_b": list(quiet if aggressor_b is None else aggressor_b)},
        "levels": {"pad_low": VREF + mid_level - swing / 2, "pad_high": VREF + mid_level + swing / 2, "vref": VREF},
        "preamp": {"fir": [1.0], "intercept": 0.0, "rms_error": 0.0},
        "section1": {"fir": [1.0], "intercept": 0.0, "rms_error": 0.0},
        "section2": {"fir": [1.0], "intercept": 0.0, "rms_error": 0.0},
        "combiner": {"fir": {"pre": [-0.4], "main": [1.0], "post": [-0.4]}, "intercept": 0.0, "rms_error": 0.0,
                     "fit_codes": {"pre": 63, "main": 63, "post": 63},
                     "gain": {tap: list(values) for tap, values in gains.items()}, "offset_lsb": 2e-3},
        "swing": list(numpy.linspace(0.0, 0.4, 64)),
        "aperture": 0.0, "wck_flight": AT - SOURCE_CENTRE,
        "trim": {"codes": list(range(8)), "delay": [10e-12 * code for code in range(8)],
                 "spacing": [UI] * 8, "high": [UI] * 8, "converter": [50e-12] * 8},
    }


# DISTRIBUTIONS
def test_lone_pulse_with_noise_against_q():
    # No ISI: levels at -10 and +10 mV, 2 mV rms, so Q(5) at the centre with no offset
    corner = model.Corner(blocks_for(rectangles({0: 20e-3})))
    eye = corner.statistical_eye(CODES, [0], centre=AT, raw=ONE_BIT, jitter=0.0)
    assert corner.noise(CODES) == pytest.approx(2e-3, rel=1e-6)
    assert corner.dc(CODES) == pytest.approx(-10e-3, rel=1e-9)
    centre = numpy.argmin(numpy.abs(eye["offsets_s"]))
    assert eye["bathtub"][centre] == pytest.approx(q(5.0), rel=0.01)

    thresholds = numpy.array([0.0, 3e-3, -6e-3])
    ber = model.ber_table([[20e-3]], [[0.0]], -10e-3, 2e-3, thresholds)[0]
    expected = 0.5 * (q((10e-3 - thresholds) / 2e-3) + q((10e-3 + thresholds) / 2e-3))
    assert ber == pytest.approx(expected, rel=0.01)


def test_interference_histogram_of_two_cursors():
    probability, first_bin, residual = model.interference_histogram([3.2e-3, -1e-3], 1e-3)
    assert first_bin == -1 and residual == pytest.approx(0.1e-3)
    assert probability == pytest.approx([0.25, 0.25, 0, 0.25, 0.25])


def test_interference_against_every_pattern():
    # Twelve cursors of a few mV enumerated over all 4096 patterns, down to the 1e-12 region
    random = numpy.random.default_rng(4)
    interference = random.uniform(-2e-3, 2e-3, 12)
    patterns = (numpy.arange(4096)[:, None] >> numpy.arange(12)) & 1
    sums = patterns @ interference
    thresholds = numpy.array([-8e-3, 0.0, 5e-3])
    ones = q((60e-3 + sums[:, None] - 30e-3 - thresholds) / 3e-3).mean(axis=0)
    zeros = q((thresholds + 30e-3 - sums[:, None]) / 3e-3).mean(axis=0)
    ber = model.ber_table([[60e-3]], [interference], -30e-3, 3e-3, thresholds)[0]
    print(ber, 0.5 * (ones + zeros))
    assert ber.min() < 1e-11
    assert ber == pytest.approx(0.5 * (ones + zeros), rel=0.02)


def test_jitter_alone_against_the_analytic_bathtub():
    # The lone pulse's eye is shut exactly half a UI either side, so each edge moves in by
    # 4 ps times the Q inverse of 2e-12 (one edge crossing in two decides wrongly)
    corner = model.Corner(blocks_for(rectangles({0: 20e-3})))
    eye = corner.statistical_eye(CODES, [0], centre=AT, raw=ONE_BIT, noise=1e-4)
    left, right, _ = eye["nominal_stretch_s"]
    inset = -4e-12 * scipy.special.ndtri(2e-12)
    assert right - left == pytest.approx(UI - 2 * inset, abs=1e-12)
    assert (left + right) / 2 == pytest.approx(0.0, abs=0.5e-12)


def test_two_cursor_eye_by_hand():
    # Main 40 mV and first post-cursor 10 mV: flat over the UI, levels 0, 10, 40 and 50 mV about
    # the middle -25 mV, so the opening is 30 mV and shuts half a UI either side
    corner = model.Corner(blocks_for(rectangles({0: 40e-3, 1: 10e-3}), mid_level=-5e-3))
    assert corner.dc(CODES) == pytest.approx(-25e-3, rel=1e-9)
    compared = corner.noise_free(CODES, 0, centre=AT, aggressor_shifts=None)
    assert compared["eye_v"] == pytest.approx(30e-3, abs=1e-9)
    # The rectangles' edges take one sample, which blurs the shutting by as much
    assert compared["margin_ui"] == pytest.approx(0.5, abs=STEP / UI)
    late = corner.noise_free(CODES, 5, centre=AT, aggressor_shifts=None)
    assert late["margin_ui"] == pytest.approx(0.4, abs=STEP / UI)

    eye = corner.statistical_eye(CODES, [0], centre=AT, raw=ONE_BIT, noise=4e-3, jitter=0.0)
    centre = numpy.argmin(numpy.abs(eye["offsets_s"]))
    levels = numpy.array([-25e-3, -15e-3, 15e-3, 25e-3])
    for threshold, ber in zip(eye["voltages"][::40], eye["ber_map"][centre, ::40]):
        misses = q((levels[2:] - threshold) / 4e-3).sum() + q((threshold - levels[:2]) / 4e-3).sum()
        assert ber == pytest.approx(misses / 4, rel=0.01)


def test_aggressor_cursors_add_to_the_interference():
    # An 8 mV aggressor cursor on a 20 mV pulse, lifting both levels half the time
    victim = rectangles({0: 20e-3})
    corner = model.Corner(blocks_for(victim, aggressor_a=rectangles({0: 8e-3})))
    eye = corner.statistical_eye(CODES, [0], centre=AT, raw=ONE_BIT, jitter=0.0)
    centre = numpy.argmin(numpy.abs(eye["offsets_s"]))
    expected = 0.5 * (0.5 * q(10 / 2) + 0.5 * q(18 / 2)) + 0.5 * (0.5 * q(10 / 2) + 0.5 * q(2 / 2))
    assert eye["bathtub"][centre] == pytest.approx(expected, rel=0.01)


# CHAIN AND CODES
def test_chain_gain_scales_dc_and_noise():
    # A preamp of 0.5 and section 1 of 0.8 ahead of the main tap: DC and noise scale by 0.4
    blocks = blocks_for(rectangles({0: 20e-3}))
    blocks["preamp"]["fir"] = [0.5]
    blocks["section1"]["fir"] = [0.8]
    corner = model.Corner(blocks)
    assert corner.dc(CODES) == pytest.approx(0.4 * -10e-3, rel=1e-9)
    assert corner.noise(CODES) == pytest.approx(0.4 * 2e-3, rel=1e-6)
    assert corner.pulse(CODES).max() == pytest.approx(0.4 * 20e-3, rel=1e-9)

    # Halves one UI apart: noise band-limited to 1 GHz is uncorrelated there, so its power halves
    blocks["preamp"]["fir"] = [0.5] + [0.0] * 99 + [0.5]
    blocks["section1"]["fir"] = [1.0]
    assert model.Corner(blocks).noise(CODES) == pytest.approx(2e-3 / numpy.sqrt(2), rel=1e-6)


def test_search_uses_the_measured_gain_per_code():
    # Post-cursor 0.5 of a unit main cursor, and a post tap one UI late whose gain goes with the
    # square of its code: 0.8 (code / 63)^2 is nearest 0.5 at code 50, where the opening is
    # 1 - (0.504 - 0.5) - 0.504 / 2
    blocks = blocks_for(rectangles({0: 1.0, 1: 0.5}))
    blocks["section2"]["fir"] = [0.0] * 100 + [1.0]
    codes = numpy.arange(64)
    blocks["combiner"]["gain"]["post"] = list(-0.8 * (codes / 63) ** 2)
    blocks["combiner"]["fir"]["post"] = [-0.8]
    searched = model.Corner(blocks).search()
    assert (searched["pre"], searched["main"], searched["post"]) == (0, 63, 50)
    post = 0.8 * (50 / 63) ** 2
    assert searched["eye_v"] == pytest.approx(1 - (post - 0.5) - post / 2, abs=1e-9)
    assert abs(searched["centre_s"] - AT) < UI / 4


# WORST SAMPLER
def test_worst_of_eight_bits_in_both_orders():
    corner = model.Corner(blocks_for(triangle(60e-3)))
    even_odd = numpy.array([[0.0, 0.0]] * 7 + [[10e-3, -10e-3]])
    widths = {}
    for name, raw in (("last", even_odd), ("first", even_odd[::-1])):
        eye = corner.statistical_eye(CODES, [0], centre=AT, raw=raw, slicer=0.0)
        widths[name] = eye["by_trim_code"][0]
    # The even and odd samplers of the bit sit 10 mV up and down on a symmetric eye, so either may be named
    assert widths["last"]["narrowest"][0] == 7
    assert widths["first"]["narrowest"][0] == 0
    assert widths["last"]["read_eye_width_ui"] == pytest.approx(widths["first"]["read_eye_width_ui"], abs=1e-12)
    table = widths["last"]["samplers"]
    assert widths["last"]["read_eye_width_ui"] < min(entry["width_ui"] for entry in table if entry["bit"] < 7) - 0.02


def test_lane_figures_pick_the_worst_in_both_orders():
    entries = [{"bit": 0, "sampler": "even", "width_ui": 0.30, "margin_ui": 0.05},
               {"bit": 1, "sampler": "odd", "width_ui": 0.40, "margin_ui": -0.02}]
    for table in (entries, entries[::-1]):
        figures = model.lane_figures(table)
        assert figures["read_eye_width_ui"] == 0.30 and figures["narrowest"] == (0, "even")
        assert figures["sampling_margin_ui"] == -0.02 and figures["closest"] == (1, "odd")


def test_margin_is_negative_outside_the_eye():
    times = numpy.linspace(-1e-9, 1e-9, 2001)
    ber = numpy.where(numpy.abs(times) < 0.2e-9, 1e-20, 0.5)
    inside = model.eye_figures(times, ber, 0.1e-9)
    outside = model.eye_figures(times, ber, 0.3e-9)
    assert inside["width_ui"] == pytest.approx(0.4e-9 / UI, abs=0.02)
    assert inside["margin_ui"] == pytest.approx(0.1e-9 / UI, abs=0.01)
    assert outside["margin_ui"] == pytest.approx(-0.1e-9 / UI, abs=0.01)


# BLOCK RESULTS
def test_missing_keys_raise():
    blocks = blocks_for(rectangles({0: 20e-3}))
    for path in (["swing"], ["trim", "spacing"], ["combiner", "gain", "post"], ["channel", "aggressor_b"],
                 ["levels", "vref"], ["section2", "fir"], ["combiner", "offset_lsb"]):
        with pytest.raises(KeyError):
            model.Corner(without(blocks, path))


@pytest.mark.parametrize("path, value", [
    (["combiner", "gain", "main"], ["0.5"] * 64),
    (["combiner", "gain", "pre"], [0.1] * 63),
    (["preamp", "fir"], [1.0, float("nan")]),
    (["combiner", "fit_codes", "main"], 63.0),
    (["combiner", "fit_codes", "pre"], 64),
    (["aperture"], "10 ps"),
    (["vdd"], True),
    (["trim", "delay"], [0.0] * 7),
    (["channel", "victim"], [0.0] * (POINTS - 100)),
    (["combiner", "offset_lsb"], -2e-3),
])
def test_garbled_values_raise(path, value):
    with pytest.raises(ValueError):
        model.Corner(replaced(blocks_for(rectangles({0: 20e-3})), path, value))


# CORNER
def test_evaluation_trains_the_phase_and_plots(tmp_path):
    # A triangle's eye is centred on its peak, which trim code 0 samples
    corner = model.Corner(blocks_for(triangle(200e-3)))
    evaluated = corner.evaluate(trim_codes=[5])
    assert evaluated["trained_code"] == 0
    assert evaluated["eye"]["nominal_centre_s"] == pytest.approx(AT, abs=1e-12)
    assert evaluated["eye"]["instant_s"] == pytest.approx(AT - SOURCE_CENTRE, abs=1e-12)
    assert sorted(evaluated["noise_free"]) == [0, 5]
    assert evaluated["statistical"][5]["sampling_margin_ui"] < evaluated["statistical"][0]["sampling_margin_ui"]
    model_plots.plot(evaluated, tmp_path)
    for name in ("eye.png", "bathtub.png"):
        assert (tmp_path / name).stat().st_size > 1000


# TRIM CODE
SWEEP = numpy.arange(64)


def test_picks_the_code_nearest_the_centre():
    delays = 10e-12 * SWEEP
    assert model.pick_trim_code(list(SWEEP), delays, [UI] * 64, -272e-12) == 27
    assert model.pick_trim_code(list(SWEEP), delays, [UI] * 64, -278e-12) == 28


def test_pick_weighs_the_farther_of_the_two_instants():
    # the odd instant sits 8 ps after the even one, so the pair centres best with the even one 4 ps early
    delays = 10e-12 * SWEEP
    spacings = [UI + 8e-12] * 64
    assert model.pick_trim_code(list(SWEEP), delays, spacings, -266e-12) == 26
    assert model.pick_trim_code(list(SWEEP), delays, spacings, -270e-12) == 27


def test_pick_sorts_the_codes():
    order = numpy.random.default_rng(4).permutation(64)
    delays = 10e-12 * order
    assert model.pick_trim_code(list(order), delays, [UI] * 64, -272e-12) == 27


@pytest.mark.parametrize("nearer", [5, 55])
def test_pick_takes_the_nearer_of_two_instants_a_ui_apart(nearer):
    # codes 5 and 55 sample one UI apart, and the nearer one lies 1 ps from the centre, the other 3 ps
    delays = 10e-12 * SWEEP
    delays[nearer] -= 2e-12
    assert model.pick_trim_code(list(SWEEP), delays, [UI] * 64, -47e-12) == nearer


@pytest.mark.parametrize("where, value", [(30, 285e-12), (30, 290e-12), (0, 10e-12)])
def test_pick_refuses_a_sweep_that_steps_back_or_stays(where, value):
    delays = 10e-12 * SWEEP
    delays[where] = value
    with pytest.raises(ValueError, match="not monotonic"):
        model.pick_trim_code(list(SWEEP), delays, [UI] * 64, -272e-12)


@pytest.mark.parametrize("codes, delays, spacings", [
    (list(SWEEP), 10e-12 * SWEEP[:63], [UI] * 64),
    (list(SWEEP), [float("nan")] * 64, [UI] * 64),
    (list(SWEEP), 10e-12 * SWEEP, "500 ps"),
    ([0, 1, 1], [0.0, 1e-11, 2e-11], [UI] * 3),
    ([0.0, 1.0, 2.0], [0.0, 1e-11, 2e-11], [UI] * 3),
])
def test_pick_refuses_a_garbled_sweep(codes, delays, spacings):
    with pytest.raises(ValueError):
        model.pick_trim_code(codes, delays, spacings, 0.0)


# CHAIN OFFSET
def offset_chain(blocks):
    """Intercepts of 1, 0.5, -0.3 and 0.2 mV down the chain, with sections of DC gain 0.8 and 0.5. The taps
    then carry 1, 1.3 and 0.35 mV, and the tap pulses are 1, 0.8 and 0.4 times the pad pulse before the
    combiner's -0.4, 1 and -0.4."""
    blocks["preamp"]["intercept"] = 1e-3
    blocks["section1"].update(fir=[0.8], intercept=0.5e-3)
    blocks["section2"].update(fir=[0.5], intercept=-0.3e-3)
    blocks["combiner"]["intercept"] = 0.2e-3
    return blocks


def chain_by_hand(pre, main, post):
    return (-0.4 * 1.0 * pre + 1.0 * 1.3 * main - 0.4 * 0.35 * post) / 63 * 1e-3 + 0.2e-3


def scale_by_hand(pre, main, post):
    return (-0.4 * pre + 0.8 * main - 0.4 * 0.4 * post) / 63


def test_chain_offset_runs_down_the_chain():
    corner = model.Corner(offset_chain(blocks_for(rectangles({0: 20e-3}))))
    for codes in ({"pre": 21, "main": 63, "post": 42}, {"pre": 0, "main": 30, "post": 0}, {"pre": 63, "main": 63, "post": 0}):
        assert corner.chain_offset(codes) == pytest.approx(chain_by_hand(**codes), rel=1e-9)
        assert corner.pulse(codes).max() == pytest.approx(20e-3 * scale_by_hand(**codes), rel=1e-9)
    assert corner.chain_offset({"pre": 21, "main": 63, "post": 42}) == pytest.approx(1.27333e-3, rel=1e-5)


# LOGIC CODES IN THE STATISTICAL EYE
def test_logic_codes_set_each_sampler_at_its_residual():
    # A lone 20 mV pulse: bit 0 at main code 63 sees -10 and +10 mV, bit 1 at 42 two thirds of that with
    # two thirds of the noise, and each sampler's threshold is raw - chain_offset - code x 2 mV
    corner = model.Corner(blocks_for(rectangles({0: 20e-3})))
    corner.blocks["chain"]["intercept"]["combiner"] = 1.5e-3
    raw = numpy.array([[4e-3, -1e-3], [0.5e-3, 2e-3]])
    for order in ([0, 1], [1, 0]):
        mains, offsets = numpy.array([63, 42])[order], numpy.array([1, -2])[order]
        codes = {"pre": [0, 0], "main": mains.tolist(), "post": [0, 0]}
        eye = corner.statistical_eye(codes, [0], centre=AT, raw=raw[order], slicer=0.0, jitter=0.0,
                                     offset_codes=offsets.tolist())
        assert len(eye["groups"]) == 2
        centre = numpy.argmin(numpy.abs(eye["offsets_s"]))
        for row, bit in enumerate(order):
            scale = [1.0, 2 / 3][bit]
            residual = raw[bit] - 1.5e-3 - [1, -2][bit] * 2e-3
            assert eye["thresholds_v"][row, :, 0] == pytest.approx(residual, abs=1e-12)
            expected = 0.5 * (q((10e-3 * scale - residual) / (2e-3 * scale)) + q((10e-3 * scale + residual) / (2e-3 * scale)))
            assert eye["sampler_ber"][centre, row, :, 0] == pytest.approx(expected, rel=0.01)


def test_bits_with_equal_codes_share_an_evaluation():
    corner = model.Corner(blocks_for(triangle(60e-3)))
    raw = numpy.array([[2e-3, -1e-3], [0.0, 0.0], [-3e-3, 1e-3]])
    codes = {"pre": [0, 0, 0], "main": [63, 42, 63], "post": [0, 5, 0]}
    eye = corner.statistical_eye(codes, [0], centre=AT, raw=raw, offset_codes=[0, 1, -1])
    assert [group["bits"] for group in eye["groups"]] == [[0, 2], [1]]
    alone = corner.statistical_eye(CODES, [0], centre=AT, raw=raw[[0, 2]], offset_codes=[0, -1])
    assert numpy.array_equal(eye["sampler_ber"][:, [0, 2]], alone["sampler_ber"])
    # the first bit's codes set the plot and the nominal figures
    assert eye["dc_v"] == pytest.approx(corner.dc(CODES))


def test_evaluation_at_the_logic_codes():
    corner = model.Corner(blocks_for(triangle(200e-3)))
    lane_codes = {"pre": [0] * 8, "main": [63] * 4 + [50] * 4, "post": [0] * 8, "offset": [-3, 0, 2, 1, 0, 0, 5, -5],
                  "trim": 2}
    evaluated = corner.evaluate(lane_codes=lane_codes)
    assert evaluated["trained_code"] == 2 and sorted(evaluated["statistical"]) == [2]
    assert evaluated["codes"]["main"] == lane_codes["main"]
    # the noise-free entry is the lower eye of the two code sets, main code 50's
    assert evaluated["noise_free"][2]["bits"] == [4, 5, 6, 7]
    raw = model.raw_offsets()[:, :2]
    residual = raw - numpy.array(lane_codes["offset"])[:, None] * 2e-3
    assert evaluated["eye"]["thresholds_v"][:, :, 1] == pytest.approx(residual + model.SLICER_OFFSET, abs=1e-12)
    with pytest.raises(ValueError):
        corner.evaluate(lane_codes=dict(lane_codes, offset=[32] + [0] * 7))


# LANE STREAM
def lane_codes(**changes):
    codes = {"pre": numpy.zeros(8, int), "main": numpy.full(8, 63), "post": numpy.zeros(8, int),
             "swing": numpy.full(8, 16), "offset": numpy.zeros(8, int), "trim": 0}
    codes.update(changes)
    return codes


def test_stream_against_a_direct_reference():
    # Cursors of -6, 40 and 12 mV for bits n + 1, n and n - 1 through a chain with offsets, no noise and no
    # jitter, every bit with its own codes and its offset code changing every word; each decision is
    # worked out here from the PRBS7 line, the raw offsets and the codes of the call one word earlier
    corner = model.Corner(offset_chain(blocks_for(rectangles({-1: -6e-3, 0: 40e-3, 1: 12e-3}))))
    raw = 1e-3 * numpy.array([[3, -3, 1], [-2, 2, -1], [4, -4, 2], [-1, 1, -2],
                              [2, -2, 0], [-3, 3, 1], [1, -1, -1], [0, 0.5, 0]])
    stream = model.LaneStream(corner, raw=raw, noise=0.0, jitter=0.0)
    words = 60
    pre = numpy.array([0, 0, 10, 0, 20, 0, 5, 0])
    main = numpy.array([63, 56, 63, 49, 63, 60, 63, 42])
    post = numpy.array([0, 10, 0, 20, 0, 0, 15, 0])
    swing = numpy.array([3, 4, 5, 3, 4, 5, 3, 4])
    offsets = (3 * numpy.arange(words)[:, None] + 5 * numpy.arange(8)) % 17 - 8
    out = [stream.word(pre, main, post, swing, offsets[word], 0) for word in range(words)]
    data = numpy.array([result["data"] for result in out])
    error = numpy.array([result["error"] for result in out])
    sent = numpy.array([result["sent"] for result in out])

    def expected(latency=1, lsb=2e-3, sign=1, swap=False, error_phase=1, gain=1.0):
        line = 16 * numpy.arange(words)[:, None] - 1 + numpy.arange(16)
        bit = lambda shift: PATTERN[(line + shift) % 127][:, None, :]
        calls = numpy.maximum(numpy.arange(words) - latency, 0)
        scale = gain * scale_by_hand(pre, main, post)[None, :, None]
        level = (scale * (-20e-3 + 40e-3 * bit(0) + 12e-3 * bit(-1) - 6e-3 * bit(1))
                 + chain_by_hand(pre, main, post)[None, :, None] + sign * lsb * offsets[calls][:, :, None])
        even = (line % 2 == 0)[:, None, :] != swap
        threshold = numpy.where(even, raw[None, :, 0, None], raw[None, :, 1, None])
        vsw = 0.4 * swing / 63 + raw[:, 2]
        return ((level > threshold).astype(int), (level[:, :, error_phase::2] > vsw[None, :, None]).astype(int),
                numpy.abs(level - threshold).min())

    right_data, right_error, closest = expected()
    assert closest > 1e-6
    assert numpy.array_equal(sent, numpy.broadcast_to(PATTERN[(16 * numpy.arange(words)[:, None] - 1
                                                               + numpy.arange(16)) % 127][:, None, :], sent.shape))
    assert numpy.array_equal(data, right_data)
    assert numpy.array_equal(error, right_error)
    # and the reference tells each of these mistakes apart
    for wrong in (dict(lsb=4e-3), dict(lsb=1e-3), dict(sign=-1), dict(swap=True), dict(latency=0),
                  dict(latency=2), dict(gain=2.0), dict(gain=0.5)):
        wrong_data, wrong_error, _ = expected(**wrong)
        assert (wrong_data != data).sum() + (wrong_error != error).sum() > 40, wrong
    assert (expected(error_phase=0)[1] != error).sum() > 40


def test_calibration_mode_sees_the_chain_and_the_dac_alone():
    # Every bit on VREF while its offset code climbs from -32 to 31 a word at a time: a sampler turns to
    # one a word after the code that lifts chain_offset + code x 2 mV above its raw offset
    corner = model.Corner(offset_chain(blocks_for(rectangles({0: 40e-3}))))
    raw = 1e-3 * numpy.array([[3, -3, 1], [-20, 20, -1], [40, -4, 2], [-1, 1, -2],
                              [2, -2, 0], [-3, 3, 1], [1, -1, -1], [0, 0.5, 0]])
    stream = model.LaneStream(corner, raw=raw, noise=0.0, jitter=0.0)
    main = numpy.array([63, 56, 63, 49, 63, 60, 63, 42])
    codes = numpy.arange(-32, 32)
    out = [stream.word(numpy.zeros(8, int), main, numpy.zeros(8, int), numpy.full(8, 5), numpy.full(8, code), 0,
                       calibration=numpy.ones(8, int)) for code in codes]
    chain = chain_by_hand(0, main, 0)
    for sampler, columns in ((0, slice(1, None, 2)), (1, slice(0, None, 2))):
        first_code = numpy.ceil((raw[:, sampler] - chain) / 2e-3 + 1e-9).astype(int)
        for bit in range(8):
            decided = numpy.array([result["data"][bit, columns] for result in out])
            assert numpy.all(decided == decided[:, :1])
            ones = numpy.flatnonzero(decided[:, 0])
            # the code of word w's call decides word w + 1
            expected = numpy.flatnonzero(codes[numpy.maximum(numpy.arange(64) - 1, 0)] >= first_code[bit])
            assert numpy.array_equal(ones, expected), (bit, sampler)
    vsw = 0.4 * 5 / 63 + raw[:, 2]
    error = numpy.array([result["error"][:, 0] for result in out])
    lifted = chain[None, :] + 2e-3 * codes[numpy.maximum(numpy.arange(64) - 1, 0)][:, None]
    assert numpy.array_equal(error, (lifted > vsw).astype(int))


@functools.lru_cache(maxsize=None)
def stream_corner():
    # A 6 mV eye and a 2 mV post-cursor against 2 mV of noise and the drawn offsets, so decisions do flip
    return model.Corner(blocks_for(rectangles({0: 6e-3, 1: 2e-3})))


def spread_codes():
    return lane_codes(pre=numpy.array([0, 3, 0, 5, 0, 0, 2, 1]), main=numpy.array([63, 60, 55, 63, 50, 63, 61, 63]),
                      swing=numpy.arange(8) + 2, offset=numpy.array([-3, 0, 2, 1, -1, 4, 0, -2]), trim=3)


def test_single_words_continue_the_batch_exactly():
    corner = stream_corner()
    first, second = spread_codes(), lane_codes(offset=numpy.arange(8) - 4, trim=5)
    single = model.LaneStream(corner, seed=3)
    alone = [single.word(**first) for _ in range(7)] + [single.word(**second) for _ in range(43)]
    batch = model.LaneStream(corner, seed=3)
    together = [batch.words(7, **first), batch.words(43, **second)]
    split = model.LaneStream(corner, seed=3)
    parts = [split.words(3, **first), split.words(4, **first), split.words(20, **second)]
    parts += [split.word(**second) for _ in range(23)]
    for name in ("data", "error", "sent"):
        reference = numpy.array([result[name] for result in alone])
        assert numpy.array_equal(numpy.concatenate([part[name] for part in together]), reference)
        assert numpy.array_equal(numpy.concatenate([part[name][None] if part[name].ndim == 2 else part[name]
                                                    for part in parts]), reference)
    wrong = numpy.array([result["data"] != result["sent"] for result in alone])
    assert 0 < wrong.mean() < 0.5
    assert split.word_index == 50


def test_seed_fixes_the_stream():
    corner = stream_corner()
    first, again, other = (model.LaneStream(corner, seed=seed).words(40, **spread_codes()) for seed in (3, 3, 4))
    for name in ("data", "error"):
        assert numpy.array_equal(first[name], again[name])
    assert not numpy.array_equal(first["data"], other["data"])
    assert numpy.array_equal(first["sent"], other["sent"])


def test_random_data_on_request_and_prbs7_continues():
    corner = model.Corner(blocks_for(rectangles({0: 300e-3})))
    stream = model.LaneStream(corner, noise=1e-6, jitter=0.0, raw="zero")
    out = [stream.words(4, **lane_codes()), stream.words(4, **lane_codes(), pattern="random"),
           stream.words(4, **lane_codes())]
    for part in out:
        assert numpy.array_equal(part["data"], part["sent"])
    sent = numpy.concatenate([part["sent"] for part in out]).transpose(1, 0, 2).reshape(8, -1)
    line = numpy.arange(-1, 16 * 12 - 1)
    # A call draws the line up to 'future' bits past its last decided bit, and those bits take its pattern
    random = (line > 16 * 4 - 2 + stream.future) & (line <= 16 * 8 - 2 + stream.future)
    assert numpy.array_equal(sent[:, ~random], numpy.broadcast_to(PATTERN[line[~random] % 127], (8, (~random).sum())))
    for bit in range(8):
        assert not numpy.array_equal(sent[bit, random], PATTERN[line[random] % 127])
    assert not numpy.array_equal(sent[0, random], sent[1, random])


def test_stream_errors_agree_with_the_statistical_ber():
    # Main 10 mV and post-cursor 3 mV in 2 mV of noise, no jitter, no offset codes: each sampler's error
    # count over 16,000 decisions against the BER at its raw offset, within four binomial sigmas
    corner = model.Corner(blocks_for(rectangles({0: 10e-3, 1: 3e-3})))
    out = model.LaneStream(corner, seed=9, jitter=0.0).words(2000, **lane_codes(), pattern="random")
    raw = model.raw_offsets()
    expected = model.ber_table([[10e-3, 3e-3]], numpy.zeros((1, 1)), corner.dc(CODES), 2e-3, raw[:, :2].ravel())
    expected = expected.reshape(8, 2)
    wrong = out["data"] != out["sent"]
    assert wrong.sum() > 1000
    for bit in range(8):
        # the odd sampler decides the first of each pair in a word and the even one the second
        for column, sampler in ((0, 1), (1, 0)):
            count = wrong[:, bit, column::2].sum()
            mean = expected[bit, sampler] * wrong[:, bit, column::2].size
            assert abs(count - mean) < 4 * numpy.sqrt(mean) + 2


@pytest.mark.parametrize("change", [
    dict(pre=numpy.zeros(7, int)), dict(main=numpy.full(8, 64)), dict(post=numpy.full(8, -1)),
    dict(swing=numpy.full((2, 4), 3)), dict(offset=numpy.full(8, 32)), dict(offset=numpy.full(8, -33)),
    dict(offset=numpy.zeros(8)), dict(main=[63] * 7 + [62.5]), dict(trim=99), dict(trim=1.0),
    dict(calibration=numpy.full(8, 2)), dict(calibration=numpy.ones(9, int)), dict(pattern="prbs15"),
])
def test_garbled_stream_inputs_raise(change):
    stream = model.LaneStream(stream_corner())
    with pytest.raises(ValueError):
        stream.word(**dict(lane_codes(), **change))
    assert stream.word_index == 0


@pytest.mark.parametrize("setting", [dict(latency=0), dict(raw="random"), dict(raw=numpy.zeros((8, 2))),
                                     dict(noise=-1e-3), dict(jitter=float("nan"))])
def test_garbled_stream_settings_raise(setting):
    with pytest.raises(ValueError):
        model.LaneStream(stream_corner(), **setting)


def test_batch_needs_a_word():
    with pytest.raises(ValueError):
        model.LaneStream(stream_corner()).words(0, **lane_codes())


def test_stream_cost_per_thousand_words():
    # 2 CPU minutes for 60,000 words is 2 s per 1,000
    corner = model.Corner(json.loads((CASES / "model_tt.json").read_text()))
    seconds = model.stream_cpu_s_per_kword(corner, words=1000)
    print(f"stream_cpu_s_per_kword = {seconds:.3f}")
    assert 0 < seconds < 2.0


# MODEL TABLES
def smooth_blocks():
    """Block results with smooth pulses, a slow tail and chain responses that spread over many samples."""
    time = numpy.arange(POINTS) * STEP
    late = time - AT + 500e-12
    victim = 0.25 * numpy.exp(-0.5 * ((time - AT + 500e-12) / 150e-12) ** 2)
    victim += 0.02 * scipy.special.expit(late / 100e-12) * numpy.exp(-numpy.maximum(late, 0) / 4e-9)
    crosstalk = -0.1 * numpy.gradient(victim, STEP) * 50e-12
    blocks = offset_chain(blocks_for(victim, crosstalk, 0.8 * crosstalk))
    index = numpy.arange(120)
    section = numpy.exp(-0.5 * ((index - 100) / 12) ** 2)
    blocks["preamp"]["fir"] = list(0.3 * numpy.exp(-index[:20] / 4) / numpy.exp(-index[:20] / 4).sum())
    blocks["section1"]["fir"] = list(0.9 * section / section.sum())
    blocks["section2"]["fir"] = list(0.85 * section / section.sum())
    blocks["combiner"]["fit_codes"] = {"pre": 16, "main": 63, "post": 40}
    return blocks


def test_knots_are_fine_only_where_the_pulse_bends():
    # A bump of 250 ps rms on a flat record: the fine spans cover its middle and stay within twelve sigmas,
    # since the coarse spline's ringing about the bump decays by about a quarter a knot
    points = 5000
    index = numpy.arange(points)
    bump = 0.2 * numpy.exp(-0.5 * ((index - 2000) / 50) ** 2)
    spans, knots, miss = model_tables.choose_knots([bump], points)
    assert miss < model_tables.TOLERANCE
    assert any(first <= 1900 and 2100 <= stop for first, stop in spans)
    assert all(1400 <= first and stop <= 2600 for first, stop in spans)
    assert knots.size < points / model_tables.COARSE + 1200 / model_tables.FINE + 1
    coarse_only = model.table_knots(points, model_tables.COARSE, model_tables.FINE, [])
    assert numpy.abs(model.periodic_spline(coarse_only, bump[coarse_only], points) - bump).max() > 100 * miss


def test_table_decisions_agree_with_the_block_results():
    blocks = smooth_blocks()
    written = model_tables.table(blocks, "generated by test", "test run")
    assert written["spline_miss_v"] < model_tables.LIMIT
    text = model_tables.text(written)
    assert len(text) < model_tables.SIZE_LIMIT
    table = json.loads(text)
    full, compact = model.Corner(blocks), model.Corner(table)
    codes = {"pre": 10, "main": 60, "post": 30}
    for name in ("dc", "noise", "chain_offset"):
        assert getattr(compact, name)(codes) == pytest.approx(getattr(full, name)(codes), rel=1e-12)
    assert compact.search() == full.search()
    shares = model_tables.agreement(blocks, table, words=2000)
    print(shares)
    assert shares["words"] == 6000
    assert shares["identical_decisions"] >= 0.999 and shares["identical_words"] >= 0.999
    # decisions that differ at all show up in the shares
    shifted = copy.deepcopy(table)
    shifted["pulses"]["victim"]["main"] = [round(count * 1.02) for count in table["pulses"]["victim"]["main"]]
    assert model_tables.agreement(blocks, shifted, words=500)["identical_words"] < 0.99


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_written_tables(corner):
    path = CASES / f"model_{corner}.json"
    text = path.read_text()
    assert len(text) < model_tables.SIZE_LIMIT
    table = json.loads(text)
    assert table["generated"].startswith(f"generated by python -m koltap.model_tables ")
    assert table["run"].startswith(f"bench model, signoff sim signoff/koltap.toml model --corner {corner}, at commit ")
    assert table["agreement"]["identical_words"] >= 0.999
    # the searched codes with the chain's offset calibrated away decide a PRBS7 with no error
    lane = model.Corner(table)
    searched = lane.search()
    codes = {tap: numpy.full(8, searched[tap]) for tap in model.TAPS}
    offset = model.calibrated_codes(numpy.zeros((8, 3)), lane.chain_offset(searched), lane.blocks["offset_lsb"])
    out = model.LaneStream(lane, raw="zero").words(400, **codes, swing=numpy.full(8, 32), offset=offset,
                                                    trim=lane.trained_code(searched["centre_s"]))
    assert numpy.array_equal(out["data"], out["sent"])


def test_garbled_tables_raise():
    table = json.loads((CASES / "model_tt.json").read_text())
    for path in (["pulses", "victim", "pre"], ["chain", "intercept", "section2"], ["noise_matrix"], ["search", "centre_s"],
                 ["knots", "fine_spans"]):
        with pytest.raises(KeyError):
            model.Corner(without(table, path))
    for path, value in ((["pulses", "victim", "main"], [1.5] * len(table["pulses"]["victim"]["main"])),
                        (["pulses", "aggressor_a", "post"], table["pulses"]["aggressor_a"]["post"][:-1]),
                        (["kind"], "block results"), (["knots", "fine_spans"], [[0, 10 ** 6]]),
                        (["noise_matrix"], [[1.0, 0.0, 0.0], [0.5, 1.0, 0.0], [0.0, 0.0, 1.0]]),
                        (["combiner", "offset_lsb"], 0.0)):
        with pytest.raises(ValueError):
            model.Corner(replaced(table, path, value))
