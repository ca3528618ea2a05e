import numpy
import pytest

from koltap import deck, lane, prbs

VDD = 1.8
UI = lane.UI


def word_columns(words):
    """Deserialiser outputs that change half way between the rising edges of a 250 MHz word clock at
    1, 5, 9 ... ns, so the edge at 1 ns captures the first word."""
    time = numpy.arange(0, 4e-9 * (len(words) + 1), 10e-12)
    columns = {"time": time, "v(dck250)": numpy.where(((time - 1e-9) % 4e-9) < 2e-9, VDD, 0.0) * (time >= 1e-9)}
    index = numpy.clip(((time - 3e-9) // 4e-9).astype(int) + 1, 0, len(words) - 1)
    for stream in ("ev", "od"):
        for bit in range(4):
            levels = numpy.array([word[stream][bit] for word in words]) * VDD
            columns[f"v({stream}{bit})"] = levels[index]
    return columns


def nrz(bits, swing=0.2, rise=60e-12, step=5e-12):
    """A differential NRZ waveform with bit k spanning k to k+1 UI, so its eye centre is at k + 0.5 UI."""
    time = numpy.arange(0, (len(bits) + 2) * UI, step)
    level = numpy.array([swing if bit else -swing for bit in bits] + [swing if bits[-1] else -swing] * 2)
    ideal = level[numpy.minimum((time // UI).astype(int), len(level) - 1)]
    width = int(rise / step) | 1
    padded = numpy.pad(ideal, width // 2, mode="edge")
    return time, numpy.convolve(padded, numpy.ones(width) / width, "valid")


# WORD READ-OUT
def test_read_words_interleaves_odd_then_even():
    words = [{"ev": [1, 0, 0, 1], "od": [0, 1, 1, 0]}, {"ev": [0, 0, 1, 1], "od": [1, 1, 0, 0]}]
    bits = lane.read_words(word_columns(words + [words[0]]), VDD, after=0.0)
    assert bits[:16] == [0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1]


def test_read_words_refuses_a_missing_stream():
    columns = word_columns([{"ev": [1, 0, 0, 1], "od": [0, 1, 1, 0]}] * 3)
    del columns["v(od2)"]
    with pytest.raises(KeyError):
        lane.read_words(columns, VDD, after=0.0)


def test_read_words_needs_word_clocks():
    columns = word_columns([{"ev": [1, 0, 0, 1], "od": [0, 1, 1, 0]}] * 3)
    with pytest.raises(ValueError):
        lane.read_words(columns, VDD, after=1e-6)


def test_offset_code_is_twos_complement():
    assert deck.offset_code(-1) == 63 and deck.offset_code(5) == 5 and deck.offset_code(-32) == 32
    with pytest.raises(ValueError):
        deck.offset_code(32)


# SPLIT READ
def test_split_read_covers_one_period():
    plan = lane.read_plan()
    assert [part["count"] for part in plan] == [64, 63]
    core = prbs.prbs7(127)
    for part in plan:
        lead = part["lead"]
        assert part["stream"][lead:lead + part["count"]] == core[part["first"]:part["first"] + part["count"]]
    assert plan[1]["stream"][:lead] == core[64 - lead:64]


def test_stitching_gives_the_sent_bits_back():
    plan = lane.read_plan()
    # start-up words and a different latency in each deck
    received = [[1] * 13 + plan[0]["stream"] + [0, 1, 1], [0] * 22 + plan[1]["stream"] + [1] * 8]
    assert lane.stitch(received, plan) == prbs.prbs7(127)

    received[1][22 + plan[1]["lead"] + 5] ^= 1
    bits = lane.stitch(received, plan)
    assert sum(a != b for a, b in zip(bits, prbs.prbs7(127))) == 1


def test_stitching_refuses_too_few_bits():
    plan = lane.read_plan()
    with pytest.raises(ValueError):
        lane.stitch([plan[0]["stream"][:40], plan[1]["stream"]], plan)
    with pytest.raises(ValueError):
        lane.stitch([plan[0]["stream"]], plan)


# EYE AND SAMPLING OFFSET
@pytest.mark.parametrize("shift", [0.1, -0.15, 0.0])
def test_sampling_offset_follows_a_shifted_instant(shift):
    bits = prbs.prbs7(127)
    time, volts = nrz(bits)
    centres = (numpy.arange(2, 125) + 0.5) * UI
    sampled = [(time, volts, centres[:60] + shift * UI, bits[2:62]), (time, volts, centres[60:] + shift * UI, bits[62:125])]
    height, offset, margin = lane.eye_figures(sampled)
    assert offset == pytest.approx(shift, abs=0.01)
    # the opening falls to zero at the bit boundaries
    assert margin == pytest.approx(0.5 - abs(shift), abs=0.01)
    if shift == 0.0:
        assert height == pytest.approx(0.4, rel=0.02)


def test_eye_height_takes_the_worse_deck():
    bits = prbs.prbs7(127)
    time, volts = nrz(bits)
    centres = (numpy.arange(2, 125) + 0.5) * UI
    good = (time, volts, centres, bits[2:125])
    small = (time, 0.5 * volts, centres, bits[2:125])
    assert lane.eye_figures([good, small])[0] == pytest.approx(0.2, rel=0.02)
    assert lane.eye_figures([small, good])[0] == pytest.approx(0.2, rel=0.02)


# HAND-OFF
def handoff_columns(even, odd, error=(1.5e-9, 2.5e-9)):
    """Capture edges at 2 ns + 4k and each stream's word outputs changing (setup, hold) about them."""
    time = numpy.linspace(0, 40e-9, 40001)
    columns = {"time": time, "v(dck250)": numpy.where((time % 4e-9) < 2e-9, 0.0, VDD)}
    for stream, (setup, hold) in (("ev", even), ("od", odd), ("er", error)):
        # words change 'hold' after each edge, except those at 2 ns - setup + 4k on the first output
        later = numpy.where(((time - 2e-9 - hold) % 8e-9) < 4e-9, VDD, 0.0)
        earlier = numpy.where(((time - 2e-9 + setup) % 8e-9) < 4e-9, VDD, 0.0)
        columns[f"v({stream}0)"] = earlier
        for bit in (1, 2, 3):
            columns[f"v({stream}{bit})"] = later
    return columns


def test_handoff_of_a_known_word_change():
    setup, hold = lane.handoff(handoff_columns((300e-12, 600e-12), (1.5e-9, 2.5e-9)), VDD, after=5e-9)
    assert setup == pytest.approx(300e-12, abs=3e-12)
    assert hold == pytest.approx(600e-12, abs=3e-12)


def test_handoff_takes_the_worse_deserialiser_in_both_orders():
    first = lane.handoff(handoff_columns((300e-12, 1.6e-9), (1.4e-9, 400e-12)), VDD, after=5e-9)
    second = lane.handoff(handoff_columns((1.4e-9, 400e-12), (300e-12, 1.6e-9)), VDD, after=5e-9)
    assert first == pytest.approx((300e-12, 400e-12), abs=3e-12)
    assert second == pytest.approx((300e-12, 400e-12), abs=3e-12)


def test_handoff_counts_only_edges_after_the_start():
    columns = handoff_columns((1.5e-9, 2.5e-9), (1.5e-9, 2.5e-9))
    columns["v(ev1)"] = numpy.where(columns["time"] < 6.1e-9, VDD, 0.0)
    assert lane.handoff(columns, VDD, after=5e-9)[1] == pytest.approx(100e-12, abs=3e-12)
    assert lane.handoff(columns, VDD, after=7e-9)[1] == pytest.approx(2.5e-9, abs=3e-12)


def test_handoff_refuses_missing_or_garbled_outputs():
    columns = handoff_columns((1.5e-9, 2.5e-9), (1.5e-9, 2.5e-9))
    del columns["v(od2)"]
    with pytest.raises(RuntimeError):
        lane.handoff(columns, VDD)
    columns = handoff_columns((1.5e-9, 2.5e-9), (1.5e-9, 2.5e-9))
    columns["v(er3)"][500] = numpy.nan
    with pytest.raises(ValueError):
        lane.handoff(columns, VDD)
    columns = handoff_columns((1.5e-9, 2.5e-9), (1.5e-9, 2.5e-9))
    with pytest.raises(ValueError):
        lane.handoff(columns, VDD, after=39e-9)


# APERTURE
def aperture_columns(flip):
    """CK edges 10 ps after nominal and a sampler that decides one while its input crossed before edge + flip."""
    time = numpy.arange(0, lane.APERTURE_FIRST_EDGE + lane.APERTURE_SLIDE.size * 1e-9 + 1e-9, 1e-12)
    phase = (time - lane.APERTURE_FIRST_EDGE - 10e-12) % 1e-9
    ck = numpy.where((phase < 0.5e-9) & (time >= lane.APERTURE_FIRST_EDGE), VDD, 0.0)
    cycle = numpy.clip(((time - lane.APERTURE_FIRST_EDGE - 10e-12) // 1e-9).astype(int), 0, lane.APERTURE_SLIDE.size - 1)
    crossing = lane.APERTURE_SLIDE[cycle] - 10e-12
    q = numpy.where(crossing < flip, VDD, 0.0)
    return {"time": time, "v(ck)": ck, "v(q)": q}


@pytest.mark.parametrize("flip", [7e-12, -12e-12])
def test_aperture_is_the_flip_against_the_real_edge(flip):
    assert lane.aperture_from(aperture_columns(flip), VDD) == pytest.approx(flip, abs=2e-12)


def test_aperture_refuses_a_garbled_run():
    columns = aperture_columns(5e-12)
    columns["v(q)"] = numpy.where(columns["v(q)"] > 0, 0.0, VDD)
    with pytest.raises(ValueError):
        lane.aperture_from(columns, VDD)
    del columns["v(q)"]
    with pytest.raises(RuntimeError):
        lane.aperture_from(columns, VDD)


# WAVEFORM FILES
def test_read_analysis_fails_on_a_missing_or_garbled_file(tmp_path):
    plan = lane.read_plan()
    folders = [tmp_path / "read0", tmp_path / "read1"]
    with pytest.raises(RuntimeError):
        lane.analyse_read(folders, plan, VDD, 0.0)
    for folder in folders:
        folder.mkdir()
        (folder / "read.txt").write_text("time v(xrx.combp)\n0 1.2 7\n1e-12 1.3 8\n")
    with pytest.raises(RuntimeError):
        lane.analyse_read(folders, plan, VDD, 0.0)
    for folder in folders:
        (folder / "read.txt").write_text(" time v(dck250) v(xrx.ck)\n0 0 0\n1e-12 1.8 1.8\n2e-12 0 0\n")
    with pytest.raises((KeyError, ValueError)):
        lane.analyse_read(folders, plan, VDD, 0.0)


# TRIM TARGET
def wck_columns(flight, stop=40e-9):
    time = numpy.arange(0, stop, 2e-12)
    phase = (time - lane.WCK_SOURCE_RISE - flight) % 1e-9
    true = numpy.where((phase < 0.5e-9) & (time > lane.WCK_SOURCE_RISE + flight), 1.2, 0.8)
    return {"time": time, "v(wckp)": true, "v(wckn)": 2.0 - true}


def test_wck_flight_known_answer():
    assert lane.wck_flight(wck_columns(7.353e-9), VDD) == pytest.approx(7.353e-9, abs=3e-12)
    with pytest.raises(RuntimeError):
        lane.wck_flight({"time": numpy.arange(3.0), "v(wckp)": numpy.zeros(3)}, VDD)
    flat = wck_columns(7.353e-9)
    flat["v(wckp)"] = flat["v(wckn)"] - 0.1
    with pytest.raises(ValueError):
        lane.wck_flight(flat, VDD)


# DRAM BENCH
def pwl_points(line):
    words = line[line.index("PWL(") + 4:-1].replace("{vdd*", "").replace("}", "").split()
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


def test_bench_sources_start_at_mid_level():
    source = deck.pod_source("dq", "dram_v", [0, 1, 1, 0], 1e-9)
    times, levels = pwl_points(source[0])
    assert levels[:3] == [0.5, 0.5, 0.0]
    assert times[1:3] == pytest.approx([1e-9 - deck.EDGE / 2, 1e-9 + deck.EDGE / 2])
    assert times[3:5] == pytest.approx([1.5e-9 - deck.EDGE / 2, 1.5e-9 + deck.EDGE / 2]) and levels[3:5] == [0.0, 1.0]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    times, levels = pwl_points(deck.pod_source("wckc", "wck_far_n", [1, 0, 1], 0.55e-9)[0])
    assert levels[:3] == [0.5, 0.5, 1.0]
    with pytest.raises(ValueError):
        deck.pod_source("dq", "dram_v", [0, 1], 0.0)


# MODEL AGAINST TRANSISTORS
def test_model_error_is_a_share_of_the_transistor_figure():
    assert lane.percent_error(90.0, 120.0) == pytest.approx(25.0)
    assert lane.percent_error(120.0, 90.0) == pytest.approx(100 / 3)
    assert lane.percent_error(-0.1, 0.2) == pytest.approx(150.0)


@pytest.mark.parametrize("modelled, measured", [(1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_model_error_refuses_a_figure_it_cannot_compare(modelled, measured):
    with pytest.raises(ValueError):
        lane.percent_error(modelled, measured)


# BLOCK RUNS
def test_model_bench_block_runs_yield_the_cpu(tmp_path, monkeypatch):
    asked = []

    def block_runs(vdd, folder, pool, niceness=0):
        asked.append(niceness)
        raise RuntimeError("stop after the call")

    monkeypatch.setattr(lane, "block_runs", block_runs)
    with pytest.raises(RuntimeError, match="stop after the call"):
        lane.model_bench(1.8, tmp_path, 1)
    assert asked == [lane.MODEL_NICENESS] and lane.MODEL_NICENESS > 0


# READ TAP SPACING
def tap_deck(part, pre_main, main_post):
    """Pre, main and post taps of one read deck carrying its whole stream, the main tap 'pre_main'
    after the pre tap and the post tap 'main_post' after the main tap."""
    stream = part["stream"]
    start = lane.DRAM_START + lane.FLIGHT
    time, wave = nrz(stream)
    time = time + start
    columns = {"time": numpy.concatenate([[0.0], time])}
    for tap, delay in (("pre", 0.0), ("main", pre_main), ("post", pre_main + main_post)):
        shifted = numpy.interp(time - delay, time, wave)
        columns[f"v(xrx.{tap}p)"] = numpy.concatenate([[shifted[0]], shifted]) / 2
        columns[f"v(xrx.{tap}n)"] = -columns[f"v(xrx.{tap}p)"]
    return columns


@pytest.mark.parametrize("pre_main, main_post", [(480e-12, 515e-12), (515e-12, 480e-12)])
def test_read_spacing_known_delays(pre_main, main_post):
    plan = lane.read_plan()
    runs = [tap_deck(part, pre_main, main_post) for part in plan]
    found = lane.read_spacing(runs, plan)
    assert found["read_pre_main_ps"] == pytest.approx(pre_main * 1e12, abs=0.5)
    assert found["read_main_post_ps"] == pytest.approx(main_post * 1e12, abs=0.5)


def test_read_spacing_pools_both_decks():
    plan = lane.read_plan()
    runs = [tap_deck(plan[0], 480e-12, 500e-12), tap_deck(plan[1], 520e-12, 500e-12)]
    pooled = lane.read_spacing(runs, plan)["read_pre_main_ps"]
    assert 485 < pooled < 515
    swapped = lane.read_spacing([tap_deck(plan[0], 520e-12, 500e-12), tap_deck(plan[1], 480e-12, 500e-12)], plan)
    assert 485 < swapped["read_pre_main_ps"] < 515


def test_read_spacing_refuses_a_missing_tap_and_leaves_out_a_flat_one():
    plan = lane.read_plan()
    runs = [tap_deck(part, 500e-12, 500e-12) for part in plan]
    del runs[1]["v(xrx.postn)"]
    with pytest.raises(KeyError):
        lane.read_spacing(runs, plan)
    runs = [tap_deck(part, 500e-12, 500e-12) for part in plan]
    runs[0]["v(xrx.postp)"] = numpy.zeros_like(runs[0]["time"])
    runs[0]["v(xrx.postn)"] = numpy.zeros_like(runs[0]["time"])
    found = lane.read_spacing(runs, plan)
    assert "read_main_post_ps" not in found
    assert found["read_pre_main_ps"] == pytest.approx(500, abs=0.5)
