import copy

import numpy
import pytest
import scipy.special

from koltap import model, model_plots, prbs

UI = 500e-12
STEP = 5e-12
POINTS = 2 * 127 * 100
START = 1e-9
SOURCE_CENTRE = START + 290e-12
AT = SOURCE_CENTRE + 7e-9  # decided bit's centre at the combiner output
VREF = 0.9
CODES = {"pre": 0, "main": 63, "post": 0}
ONE_BIT = numpy.zeros((1, 2))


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
        broken = copy.deepcopy(blocks)
        entry = broken
        for key in path[:-1]:
            entry = entry[key]
        del entry[path[-1]]
        with pytest.raises(KeyError):
            model.Corner(broken)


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
    broken = blocks_for(rectangles({0: 20e-3}))
    entry = broken
    for key in path[:-1]:
        entry = entry[key]
    entry[path[-1]] = value
    with pytest.raises(ValueError):
        model.Corner(broken)


# SAMPLE STREAMS
def test_seed_fixes_the_stream():
    # A 6 mV eye against 2 mV of noise and the drawn offsets, so decisions do flip
    corner = model.Corner(blocks_for(rectangles({0: 6e-3})))
    first, again, other = (model.sample_words(corner, CODES, 0, 10, 40, seed=seed) for seed in (3, 3, 4))
    for name in ("data", "error"):
        assert numpy.array_equal(first[name], again[name])
    assert not numpy.array_equal(first["data"], other["data"])


def test_handoff_order_of_a_known_pattern():
    corner = model.Corner(blocks_for(rectangles({0: 300e-3})))
    words = 6
    data = numpy.random.default_rng(11).integers(0, 2, (8, 16 * words))
    # Vsw of about 0.1 V lies between the mid level at 0 V and a one at 0.15 V
    swing_code = 16
    assert corner.blocks["swing"][swing_code] == pytest.approx(0.4 * 16 / 63)
    out = model.sample_words(corner, CODES, 0, swing_code, words, data=data, seed=5)
    assert out["data"].shape == (words, 8, 16) and out["error"].shape == (words, 8, 8)
    for word in range(words):
        line = (16 * word - 1 + numpy.arange(16)) % data.shape[1]
        assert numpy.array_equal(out["sent"][word], data[:, line])
        assert numpy.array_equal(out["data"][word], data[:, line])
        # the error sampler sees the even bits, the second of each pair
        assert numpy.array_equal(out["error"][word], data[:, line[1::2]])
    assert out["data"][0, 3, 0] == data[3, -1]


def test_prbs_continues_across_calls():
    corner = model.Corner(blocks_for(rectangles({0: 300e-3})))
    first = model.sample_words(corner, CODES, 0, 16, 4, seed=1)
    second = model.sample_words(corner, CODES, 0, 16, 4, first_bit=64, seed=2)
    line = numpy.concatenate([first["sent"][:, 0].ravel(), second["sent"][:, 0].ravel()])
    pattern = numpy.asarray(prbs.prbs7(127))
    assert numpy.array_equal(line, pattern[numpy.arange(-1, 127) % 127])
    assert numpy.array_equal(first["data"], first["sent"]) and numpy.array_equal(second["data"], second["sent"])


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


def test_stream_errors_agree_with_the_statistical_ber():
    # Main 10 mV and post-cursor 3 mV in 2 mV of noise, no jitter: each sampler's error count over
    # 16,000 decisions against the BER at its trained threshold, within four binomial sigmas
    corner = model.Corner(blocks_for(rectangles({0: 10e-3, 1: 3e-3})))
    words = 2000
    data = numpy.random.default_rng(8).integers(0, 2, (8, 16 * words))
    out = model.sample_words(corner, CODES, 0, 16, words, data=data, seed=9, jitter=0.0)
    thresholds, _ = model.trained_thresholds(model.raw_offsets()[:8], 2e-3)
    victim = numpy.array([[10e-3, 3e-3]])
    expected = model.ber_table(victim, numpy.zeros((1, 1)), corner.dc(CODES), 2e-3, thresholds[:, :2].ravel())
    expected = expected.reshape(8, 2)
    wrong = out["data"] != out["sent"]
    for bit in range(8):
        # the odd sampler decides the first of each pair in a word and the even one the second
        for column, sampler in ((0, 1), (1, 0)):
            count = wrong[:, bit, column::2].sum()
            mean = expected[bit, sampler] * wrong[:, bit, column::2].size
            assert abs(count - mean) < 4 * numpy.sqrt(mean) + 2


def test_stream_counts_the_next_bit_as_a_pre_cursor():
    # A one followed by a one sits at 3 mV, near the samplers' thresholds, and by a zero at 15 mV, so
    # every decision follows -15 mV + 30 mV b(n) - 12 mV b(n+1) against its sampler's trained threshold
    corner = model.Corner(blocks_for(rectangles({-1: -12e-3, 0: 30e-3})))
    assert corner.dc(CODES) == pytest.approx(-15e-3)
    words = 20
    data = numpy.random.default_rng(12).integers(0, 2, (8, 16 * words))
    out = model.sample_words(corner, CODES, 0, 16, words, data=data, noise=1e-9, jitter=0.0)
    thresholds, _ = model.trained_thresholds(model.raw_offsets()[:8], 2e-3)
    for word in range(words):
        line = (16 * word - 1 + numpy.arange(16)) % data.shape[1]
        level = -15e-3 + 30e-3 * data[:, line] - 12e-3 * data[:, (line + 1) % data.shape[1]]
        threshold = numpy.where(line % 2 == 0, thresholds[:, :1], thresholds[:, 1:2])
        assert numpy.array_equal(out["data"][word], (level > threshold).astype(int))
    assert 0 < (out["data"] != out["sent"]).sum() < 0.25 * out["data"].size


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
