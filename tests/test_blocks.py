from pathlib import Path

import numpy
import pytest

from koltap import blocks, prbs


def smooth_prbs(bits=200, samples_per_bit=20, pole=0.2):
    # NRZ PRBS7 through a one-pole low-pass, about as smooth as a tap waveform
    nrz = numpy.repeat(numpy.array(prbs.prbs7(bits), float), samples_per_bit) - 0.5
    smooth = numpy.empty_like(nrz)
    state = 0.0
    for index, value in enumerate(nrz):
        state += pole * (value - state)
        smooth[index] = state
    return smooth


KNOWN = numpy.array([0.0, 0.1, 0.5, 0.9, 0.4, -0.1, 0.05])


# FIR FITS
def test_a_known_fir_is_recovered_from_its_prbs_response():
    signal = smooth_prbs()
    output = blocks.predict([KNOWN], [signal], 0.03)
    fitted = blocks.fit_fir(signal, output, 7)
    numpy.testing.assert_allclose(fitted["fir"][0], KNOWN, atol=1e-8)
    assert fitted["intercept"] == pytest.approx(0.03, abs=1e-9)
    assert fitted["rms_error"] < 1e-9


@pytest.mark.parametrize("wrong", [2 * KNOWN, numpy.roll(KNOWN, 1), numpy.roll(KNOWN, -1)])
def test_a_doubled_or_shifted_fir_is_told_apart(wrong):
    signal = smooth_prbs()
    fitted = blocks.fit_fir(signal, blocks.predict([wrong], [signal]), 7)
    assert numpy.max(numpy.abs(fitted["fir"][0] - KNOWN)) > 0.3


def test_three_inputs_are_told_apart():
    # The taps of the combiner: three delayed copies of one waveform, each with its own FIR
    signal = smooth_prbs()
    inputs = [numpy.roll(signal, 100 * index) for index in range(3)]
    firs = [-0.4 * KNOWN, 2.0 * KNOWN, -0.25 * numpy.roll(KNOWN, 1)]
    fitted = blocks.fit_fir(inputs, blocks.predict(firs, inputs, -0.01), [7, 7, 7])
    for found, expected in zip(fitted["fir"], firs):
        numpy.testing.assert_allclose(found, expected, atol=1e-8)


def test_tied_sums_keep_a_true_split_and_fix_a_collinear_one():
    signal = smooth_prbs()
    inputs = [numpy.roll(signal, 100 * index) for index in range(3)]
    firs = [-0.4 * KNOWN, 2.0 * KNOWN, -0.25 * numpy.roll(KNOWN, 1)]
    sums = [numpy.sum(taps) for taps in firs]
    output = blocks.predict(firs, inputs, -0.01)
    fitted = blocks.fit_fir(inputs, output, [7, 7, 7], dc_ratio=[2 * value for value in sums])
    for found, expected in zip(fitted["fir"], firs):
        numpy.testing.assert_allclose(found, expected, atol=1e-7)

    # Two copies of one input: only the tie splits the sum between them, here 1 to 3
    fitted = blocks.fit_fir([signal, signal], blocks.predict([KNOWN], [signal]), [7, 7], ridge=1e-9,
                            dc_ratio=[1.0, 3.0])
    assert numpy.sum(fitted["fir"][0]) == pytest.approx(0.25 * KNOWN.sum(), rel=1e-6)
    assert numpy.sum(fitted["fir"][1]) == pytest.approx(0.75 * KNOWN.sum(), rel=1e-6)


def test_tied_sums_need_one_finite_proportion_per_input():
    signal = smooth_prbs()
    inputs = [signal, numpy.roll(signal, 50)]
    with pytest.raises(ValueError):
        blocks.fit_fir(inputs, signal, [7, 7], dc_ratio=[1.0])
    with pytest.raises(ValueError):
        blocks.fit_fir(inputs, signal, [7, 7], dc_ratio=[1.0, 0.0])
    with pytest.raises(ValueError):
        blocks.fit_fir(inputs, signal, [7, 7], dc_ratio=[1.0, numpy.nan])


def test_a_small_ridge_keeps_the_fir_and_noise_shows_in_the_error():
    signal = smooth_prbs()
    noise = 1e-3 * numpy.random.default_rng(1).standard_normal(signal.size)
    fitted = blocks.fit_fir(signal, blocks.predict([KNOWN], [signal]) + noise, 7, ridge=1e-8)
    numpy.testing.assert_allclose(fitted["fir"][0], KNOWN, atol=0.02)
    assert fitted["rms_error"] == pytest.approx(1e-3, rel=0.1)


def test_the_ridge_search_prefers_a_ridge_on_smooth_noisy_inputs():
    # A slow input leaves the upper FIR band to the noise, which a ridge holds down
    signal = smooth_prbs(pole=0.02)
    noise = 2e-3 * numpy.random.default_rng(2).standard_normal(signal.size)
    output = blocks.predict([KNOWN], [signal]) + noise
    ridge, held_error = blocks.choose_ridge(signal, output, 60)
    assert ridge > 0
    assert held_error < 3e-3


def test_a_fir_is_recovered_from_the_held_start():
    # The record starts from rest at its first sample, as a deck does from its operating point
    signal = smooth_prbs()[300:]
    output = numpy.convolve(numpy.concatenate([numpy.full(6, signal[0]), signal]), KNOWN)[6:6 + signal.size]
    numpy.testing.assert_allclose(blocks.fit_fir(signal, output, 7)["fir"][0], KNOWN, atol=1e-8)


# MISSING, GARBLED OR MISMATCHED INPUT
def test_a_missing_input_fails():
    with pytest.raises(ValueError):
        blocks.fit_fir(None, smooth_prbs(), 7)
    with pytest.raises(ValueError):
        blocks.fit_fir(smooth_prbs(), None, 7)
    with pytest.raises(ValueError):
        blocks.fit_fir([], smooth_prbs(), [])


def test_a_garbled_input_fails():
    signal = smooth_prbs()
    garbled = signal.copy()
    garbled[50] = numpy.nan
    with pytest.raises(ValueError):
        blocks.fit_fir(garbled, signal, 7)
    with pytest.raises(ValueError):
        blocks.fit_fir(signal, garbled, 7)
    with pytest.raises(ValueError):
        blocks.fit_fir(["a"] * signal.size, signal, 7)
    with pytest.raises(ValueError):
        blocks.fit_fir([[1.0, 2.0], [3.0]], signal, 7)


def test_mismatched_inputs_fail():
    signal = smooth_prbs()
    with pytest.raises(ValueError):
        blocks.fit_fir(signal[:-1], signal, 7)
    with pytest.raises(ValueError):
        blocks.fit_fir([signal, signal], signal, [7])
    with pytest.raises(ValueError):
        blocks.fit_fir(signal, signal, 0)
    with pytest.raises(ValueError):
        blocks.fit_fir(signal, signal, 7.5)
    with pytest.raises(ValueError):
        blocks.fit_fir(signal[:20], signal[:20], 15)
    with pytest.raises(ValueError):
        blocks.fit_fir(signal, signal, 7, ridge=-1)


def test_an_input_that_cannot_determine_the_fir_fails():
    flat = numpy.ones(500)
    with pytest.raises(ValueError):
        blocks.fit_fir(flat, smooth_prbs()[:500], 7)


# PULSE PEAK
def test_the_pulse_peak_of_a_delayed_bump():
    # A symmetric bump 100 samples late: the one-UI pulse peaks 100 samples after its own centre
    index = numpy.arange(200)
    bump = numpy.exp(-0.5 * ((index - 100) / 8.0) ** 2)
    bump *= 0.9 / bump.sum()
    gain, delay = blocks.pulse_peak(bump)
    assert gain == pytest.approx(0.9, rel=1e-9)
    assert delay == pytest.approx(100 * blocks.STEP, abs=0.05 * blocks.STEP)
    gain, delay = blocks.pulse_peak(-2 * numpy.roll(bump, 7))
    assert gain == pytest.approx(-1.8, rel=1e-9)
    assert delay == pytest.approx(107 * blocks.STEP, abs=0.05 * blocks.STEP)


def test_the_phase_delay_of_a_delayed_and_inverted_fir():
    # 97 samples of pure delay are 485 ps at any frequency, past the half turn at 500 MHz
    taps = numpy.zeros(120)
    taps[97] = 0.8
    assert blocks.phase_delay(taps) == pytest.approx(97 * blocks.STEP, rel=1e-9)
    assert blocks.phase_delay(-taps) == pytest.approx(97 * blocks.STEP, rel=1e-9)
    taps[96] = 0.8
    assert blocks.phase_delay(taps) == pytest.approx(96.5 * blocks.STEP, rel=1e-9)


def test_a_fir_of_zero_gain_has_no_pulse_peak():
    with pytest.raises(ValueError):
        blocks.pulse_peak(numpy.zeros(20))


# CODE TABLES
def test_a_code_table_interpolates_between_measured_codes():
    table = blocks.code_table({0: 0.0, 16: 0.64, 32: 1.2, 63: 2.13})
    assert table.shape == (64,)
    assert table[8] == pytest.approx(0.32)
    assert table[24] == pytest.approx(0.92)
    assert table[63] == pytest.approx(2.13)
    assert table[47] == pytest.approx(1.2 + 15 / 31 * 0.93)


def test_a_code_table_needs_both_ends_and_finite_values():
    with pytest.raises(ValueError):
        blocks.code_table({0: 0.0, 32: 1.0})
    with pytest.raises(ValueError):
        blocks.code_table({16: 0.5, 63: 2.0})
    with pytest.raises(ValueError):
        blocks.code_table({0: 0.0, 32: numpy.nan, 63: 2.0})
    with pytest.raises(ValueError):
        blocks.code_table({0: 0.0, 63: 2.0, 70: 2.2})
    with pytest.raises(ValueError):
        blocks.code_table({})


def code_log(gains, offset_step=1.6e-3, swing_step=6.4e-3, skip=None):
    # Gains proportional to code, a linear swing DAC and an offset DAC with 2 mV of its own
    lines = []
    for setting in blocks.code_settings():
        for tap in setting["gains"]:
            code = setting["taps"][tap]
            lines.append(f"gain_{tap}_{code} = {gains[tap] * code / 63:.8e}")
        if "swing" in setting["levels"]:
            lines.append(f"swing_{setting['swing']} = {swing_step * setting['swing']:.8e}")
        if "offset" in setting["levels"]:
            offset = setting["offset"]
            name = f"m{-offset}" if offset < 0 else str(offset)
            lines.append(f"offset_{name} = {offset_step * offset + 0.002:.8e}")
    return "\n".join(line for line in lines if not line.startswith(f"{skip} ")) + "\n"


def test_code_tables_keep_signs_and_read_the_offset_step():
    gains = {"pre": -0.9, "main": 2.2, "post": -0.8}
    tables = blocks.code_tables(blocks.code_settings(), code_log(gains))
    for tap, gain in gains.items():
        numpy.testing.assert_allclose(tables["gain"][tap], gain * numpy.arange(64) / 63, atol=1e-9)
    assert tables["offset_lsb"] == pytest.approx(1.6e-3)
    numpy.testing.assert_allclose(tables["swing"], 6.4e-3 * numpy.arange(64), atol=1e-9)
    assert tables["simulated"]["post"] == [0, 16, 32, 40, 48, 63]
    assert tables["simulated"]["swing"] == [0, 21, 42, 63]


def test_code_tables_fail_on_a_missing_or_garbled_figure():
    with pytest.raises(RuntimeError):
        blocks.code_tables(blocks.code_settings(), code_log({"pre": -1, "main": 2, "post": -1}, skip="gain_main_48"))
    with pytest.raises(RuntimeError):
        blocks.code_tables(blocks.code_settings(), code_log({"pre": -1, "main": 2, "post": -1}, skip="offset_m16"))
    with pytest.raises(RuntimeError):
        blocks.code_tables(blocks.code_settings(), "nothing printed\n")
    garbled = code_log({"pre": -1, "main": 2, "post": -1}).replace("gain_post_40 = ", "gain_post_40 = nan ")
    with pytest.raises(RuntimeError):
        blocks.code_tables(blocks.code_settings(), garbled)
    overflowed = code_log({"pre": -1, "main": 2, "post": -1}).replace("swing_42 = 2.68800000e-01", "swing_42 = 1e999")
    with pytest.raises(ValueError):
        blocks.code_tables(blocks.code_settings(), overflowed)


def test_code_tables_of_a_code_run_at_tt():
    log = (Path(__file__).parent / "cases" / "codes_tt.txt").read_text()
    tables = blocks.code_tables(blocks.code_settings(), log)
    assert tables["gain"]["main"][63] == pytest.approx(2.164122018, rel=1e-9)
    assert tables["gain"]["pre"][16] == pytest.approx(-0.2351010986, rel=1e-9)
    assert tables["gain"]["post"][40] == pytest.approx(-0.5821162292, rel=1e-9)
    assert tables["gain"]["pre"][8] == pytest.approx(-0.2351010986 / 2, rel=1e-4)
    assert tables["offset_lsb"] == pytest.approx((2.6021852396e-2 + 2.602185024e-2) / 31, rel=1e-9)
    assert tables["swing"][42] == pytest.approx(0.266264098, rel=1e-9)
    assert tables["swing"][63] == pytest.approx(0.40021605917, rel=1e-9)


# CODE RUN
def test_every_code_setting_prints_its_own_figures_once():
    settings = blocks.code_settings()
    names = [name for setting in settings for group in blocks.setting_figures(setting) for name in group]
    assert len(names) == len(set(names)) == 3 + 13 + 4 + 2
    assert sum(len(setting["gains"]) > 0 for setting in settings) == 14
    control = blocks.code_control(1.8, settings)
    assert sum(line.startswith("ac lin 1 1e+06 1e+06") for line in control) == 14
    assert control.count("op") == 2
    for name in names:
        assert sum(line.startswith("print") and name in line.split() for line in control) == 1


def test_the_code_run_shunts_every_node_before_its_first_analysis():
    control = blocks.code_control(1.8, blocks.code_settings())
    first = next(index for index, line in enumerate(control) if line == "op" or line.startswith("ac "))
    assert control.index("option rshunt=1e+12") < first
    assert sum(line.startswith("option rshunt") for line in control) == 1


def test_the_code_run_alters_exactly_the_changed_bits():
    # Swing 63 to 21 (111111 to 010101) and offset 0 to 15 (000000 to 001111), then pre 32 to 48
    control = blocks.code_control(1.8, blocks.code_settings())
    first, second = [index for index, line in enumerate(control) if line == "op" or line.startswith("ac ")][:2]
    changes = sorted(line for line in control[first:second] if line.startswith("alter"))
    assert changes == sorted([f"alter vcoff{bit} dc = 1.8" for bit in range(4)] +
                             [f"alter vcsw{bit} dc = 0" for bit in (1, 3, 5)])
    start = control.index("print gain_pre_32")
    end = next(index for index in range(start, len(control)) if control[index].startswith("ac "))
    assert [line for line in control[start:end] if line.startswith("alter")] == ["alter vcpre4 dc = 1.8"]


def test_levels_of_a_gain_setting_are_read_at_its_operating_point():
    control = blocks.code_control(1.8, blocks.code_settings())
    index = control.index("print gain_pre_16")
    assert control[index + 1] == "setplot previous"
    assert control[index + 2:].index("print swing_0") < control[index + 2:].index("ac lin 1 1e+06 1e+06")


def test_a_repeated_code_setting_fails():
    settings = blocks.code_settings()
    with pytest.raises(ValueError):
        blocks.code_control(1.8, settings + settings[-1:])


def test_the_klu_deck_sets_no_node_that_a_source_drives():
    lines = ["vsup vdd 0 1.8", "bdq dq_src 0 v = 0.9", "rdq dq_src pad 40", "vsense dq_sense pad 0",
             ".nodeset v(vdd)=1.8 v(pad)=1.26 v(dq_src)=0.9 v(xrx.prep)=1.41"]
    deck = blocks._klu(lines)
    assert deck[-1] == ".options klu"
    assert deck[4] == ".nodeset v(pad)=1.26 v(xrx.prep)=1.41"
    assert deck[:4] == lines[:4]


def test_the_levels_need_every_figure():
    with pytest.raises(RuntimeError):
        blocks._levels("vref_level = 1.26\npad_low = 0.72\n")
    assert blocks._levels("vref_level = 1.26\npad_low = 0.72\npad_high = 1.8\n") == {
        "pad_low": 0.72, "pad_high": 1.8, "vref": 1.26}


# STIMULUS
def test_the_prbs_source_undoes_a_resistive_load():
    # A 60 ohm load: the source is 5/3 of the pad increment, the pulse folded over the pattern
    points = blocks.SAMPLES_PER_UI * 254
    pulse = numpy.zeros(points)
    pulse[:blocks.SAMPLES_PER_UI] = 0.6
    load = numpy.full(points // 2 + 1, 1 / 60 + 0j)
    source = blocks.prbs_source(pulse, load, bits=20)
    pattern = prbs.prbs7(20)
    expected = numpy.repeat(1.0 * numpy.array(pattern), blocks.SAMPLES_PER_UI)
    numpy.testing.assert_allclose(source[:-1], expected, atol=1e-9)


def test_a_prbs_source_needs_whole_periods_and_a_matching_load():
    points = blocks.SAMPLES_PER_UI * 254
    with pytest.raises(ValueError):
        blocks.prbs_source(numpy.zeros(points - 100), numpy.ones((points - 100) // 2 + 1))
    with pytest.raises(ValueError):
        blocks.prbs_source(numpy.zeros(points), numpy.ones(points // 2))


# WHOLE CHAIN
def chain_record(gain=0.3):
    pad = smooth_prbs()
    pre = blocks.predict([gain * KNOWN / KNOWN.sum()], [pad])
    main = blocks.predict([numpy.roll(KNOWN, 2)], [pre])
    post = blocks.predict([KNOWN], [main])
    comb = -0.2 * pre + 2.0 * main - 0.5 * post + 0.004
    return {"padv": pad + 1.26, "vrefv": numpy.full(pad.size, 1.26), "pre": pre, "main": main, "post": post,
            "comb": comb}


def chain_fits(gain=0.3):
    one = numpy.zeros(7)
    one[0] = 1.0
    return {"preamp": {"fir": gain * KNOWN / KNOWN.sum(), "intercept": 0.0},
            "section1": {"fir": numpy.roll(KNOWN, 2), "intercept": 0.0},
            "section2": {"fir": KNOWN, "intercept": 0.0},
            "combiner": {"fir": {"pre": -0.2 * one, "main": 2.0 * one, "post": -0.5 * one}, "intercept": 0.004}}


def test_the_whole_chain_reproduces_its_own_record():
    assert blocks.chain_error(chain_fits(), chain_record()) == pytest.approx(0, abs=1e-9)


def test_a_preamp_of_twice_the_gain_shows_in_the_chain():
    # The error is the whole output again, less the small mean of the pattern
    assert blocks.chain_error(chain_fits(0.6), chain_record(0.3)) == pytest.approx(1.0, abs=0.01)


# PRBS RECORD
def write_record(path, stop):
    time = numpy.arange(0, stop + 1e-15, 10e-12)
    columns = ["time", "padv", "vrefv", "pre", "main", "post", "comb"]
    rows = [" ".join(columns)] + [" ".join(f"{value:.6e}" for value in [moment, 1.2 + moment * 1e8, 1.26, 0, 0, 0, 0])
                                  for moment in time]
    path.write_text("\n".join(rows) + "\n")


def test_a_prbs_record_is_resampled_every_step(tmp_path):
    write_record(tmp_path / "prbs.txt", 1e-9)
    record = blocks._prbs_record(tmp_path / "prbs.txt", 201)
    assert record["padv"][100] == pytest.approx(1.2 + 500e-12 * 1e8)
    assert record["vrefv"].shape == (201,)


def test_a_short_or_missing_prbs_record_fails(tmp_path):
    write_record(tmp_path / "prbs.txt", 0.5e-9)
    with pytest.raises(RuntimeError):
        blocks._prbs_record(tmp_path / "prbs.txt", 201)
    with pytest.raises(RuntimeError):
        blocks._prbs_record(tmp_path / "none.txt", 201)


# WCK OF THE PRBS TRANSIENT
def pulse_of(line):
    words = line.split("PULSE(")[1].rstrip(")").split()
    return [float(word) for word in words]


def rising_mid(line):
    """Mid-level crossing of the first rising edge of a PULSE line, and its first level."""
    first, second, delay, rise, fall, width, period = pulse_of(line)
    if first < second:
        return delay + rise / 2, first
    return delay + rise + width + fall / 2, first


@pytest.mark.parametrize("rise", [0.165e-9, 8.165e-9, 7.9e-9])
def test_wck_t_rises_at_the_given_phase_and_starts_high(rise):
    lines = blocks.wck_lines(1.8, rise)
    positive = next(line for line in lines if line.startswith("vwckp "))
    negative = next(line for line in lines if line.startswith("vwckn "))
    crossing, first = rising_mid(positive)
    assert first == pytest.approx(1.8)
    assert (crossing - rise) % 1e-9 == pytest.approx(0, abs=1e-15) or (crossing - rise) % 1e-9 == pytest.approx(1e-9)
    # WCK_C is the complement: it falls where WCK_T rises
    assert pulse_of(negative)[2:] == pulse_of(positive)[2:] and pulse_of(negative)[0] == 0


def test_the_prbs_transient_sets_the_trim_code_bit_by_bit():
    lines = blocks.wck_lines(1.8, 0.0, trim_code=0b100101)
    levels = [float(line.split()[-1]) for line in lines if line.startswith("vph")]
    assert levels == [1.8, 0, 1.8, 0, 0, 1.8]
