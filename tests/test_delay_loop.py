import numpy
import pytest

from koltap import delay_loop, measure_delay
from koltap.prbs import prbs7

UI = 500e-12


def nrz(bits, delay, step=2e-12, edge=60e-12, swing=0.3, fall_delay=None):
    """Differential NRZ with raised-cosine edges, rising edges delayed by 'delay'."""
    fall_delay = delay if fall_delay is None else fall_delay
    t = numpy.arange(0, (len(bits) + 4) * UI, step)
    level = numpy.where(numpy.asarray(bits) > 0, swing / 2, -swing / 2)
    v = numpy.full_like(t, level[0])
    for index in range(1, len(bits)):
        if level[index] != level[index - 1]:
            centre = (delay if level[index] > level[index - 1] else fall_delay) + index * UI
            ramp = numpy.clip((t - centre) / edge + 0.5, 0, 1)
            v += (level[index] - level[index - 1]) * (0.5 - 0.5 * numpy.cos(numpy.pi * ramp))
    return t, v


# TAP SPACING

def test_known_delay_of_prbs():
    bits = prbs7(127)
    t, a = nrz(bits, 0.0)
    _, b = nrz(bits, 503e-12)
    mean, rise, fall, edges = measure_delay.tap_spacing(t, a, b, 2e-9, 60e-9, 1e-9)
    assert mean == pytest.approx(503e-12, abs=0.5e-12)
    assert rise == pytest.approx(503e-12, abs=0.5e-12)
    assert fall == pytest.approx(503e-12, abs=0.5e-12)
    assert edges > 50


def test_half_and_double_delay_are_told_apart():
    bits = prbs7(127)
    t, a = nrz(bits, 0.0)
    for delay in (250e-12, 900e-12):
        _, b = nrz(bits, delay)
        mean = measure_delay.tap_spacing(t, a, b, 2e-9, 60e-9, 1.2e-9)[0]
        assert mean == pytest.approx(delay, abs=0.5e-12)


def test_rising_and_falling_kept_apart():
    bits = prbs7(127)
    t, a = nrz(bits, 0.0)
    for late, early in ((520e-12, 480e-12), (480e-12, 520e-12)):
        _, b = nrz(bits, late, fall_delay=early)
        mean, rise, fall, _ = measure_delay.tap_spacing(t, a, b, 2e-9, 60e-9, 1e-9)
        assert rise == pytest.approx(late, abs=0.5e-12)
        assert fall == pytest.approx(early, abs=0.5e-12)
        assert mean == pytest.approx(500e-12, abs=2e-12)


def test_inverted_tap_raises():
    bits = prbs7(127)
    t, a = nrz(bits, 0.0)
    _, b = nrz(bits, 500e-12)
    with pytest.raises(ValueError):
        measure_delay.tap_spacing(t, a, -b, 2e-9, 60e-9, 1.2e-9)


def test_missing_or_garbled_waveform_raises():
    bits = prbs7(127)
    t, a = nrz(bits, 0.0)
    _, b = nrz(bits, 500e-12)
    with pytest.raises(ValueError):
        measure_delay.tap_spacing(t, a, b[:-5], 2e-9, 60e-9, 1e-9)
    bad = b.copy()
    bad[100] = numpy.nan
    with pytest.raises(ValueError):
        measure_delay.tap_spacing(t, a, bad, 2e-9, 60e-9, 1e-9)
    with pytest.raises(ValueError):
        measure_delay.tap_spacing(t, a, numpy.zeros_like(b), 2e-9, 60e-9, 1e-9)
    with pytest.raises(ValueError):
        measure_delay.tap_spacing([], [], [], 2e-9, 60e-9, 1e-9)


def test_closed_bit_is_left_out():
    bits = prbs7(127)
    t, a = nrz(bits, 0.0)
    _, b = nrz(bits, 500e-12)
    # Squash one isolated bit at the second tap so that its two edges vanish
    single = next(i for i in range(10, 120) if bits[i] != bits[i - 1] and bits[i] != bits[i + 1])
    window = (t > single * UI + 500e-12 - 100e-12) & (t < (single + 1) * UI + 500e-12 + 100e-12)
    b[window] = b[numpy.nonzero(window)[0][0] - 1]
    mean, _, _, edges = measure_delay.tap_spacing(t, a, b, 2e-9, 60e-9, 0.9e-9)
    assert mean == pytest.approx(500e-12, abs=0.5e-12)


def test_delay_beyond_limit_raises():
    bits = prbs7(127)
    t, a = nrz(bits, 0.0)
    _, b = nrz(bits, 500e-12)
    with pytest.raises(ValueError):
        measure_delay.tap_spacing(t, a, b, 2e-9, 60e-9, 400e-12)


# LOCK AND RIPPLE

def test_settle_time_of_exponential():
    t = numpy.linspace(0, 1e-6, 20001)
    v = 1.2 * (1 - numpy.exp(-t / 50e-9))
    time, final = measure_delay.settle_time(t, v, 5e-3, 100e-9)
    # 1.2 exp(-t/tau) = 5 mV at t = tau ln(240)
    assert time == pytest.approx(50e-9 * numpy.log(240), rel=0.01)
    assert final == pytest.approx(1.2, abs=1e-4)


def test_settle_time_takes_the_last_excursion_in_either_order():
    t = numpy.linspace(0, 1e-6, 10001)
    v = numpy.full_like(t, 1.0)
    early, late = (t > 100e-9) & (t < 110e-9), (t > 400e-9) & (t < 410e-9)
    first = v.copy()
    first[early] += 0.1
    first[late] -= 0.02
    second = v.copy()
    second[early] -= 0.02
    second[late] += 0.1
    for wave in (first, second):
        time, _ = measure_delay.settle_time(t, wave, 5e-3, 100e-9)
        assert time == pytest.approx(410e-9, abs=0.2e-9)


def test_unsettled_run_raises():
    t = numpy.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        measure_delay.settle_time(t, t * 1e6, 5e-3, 100e-9)
    with pytest.raises(ValueError):
        measure_delay.settle_time(t[:50], t[:50], 5e-3, 100e-9)


def test_ripple_of_sine_on_a_ramp():
    t = numpy.linspace(0, 20e-9, 20001)
    v = 1.0 + 1e6 * t + 4e-3 * numpy.sin(2 * numpy.pi * 1e9 * t)
    assert measure_delay.ripple_pp(t, v, 0, 20e-9) == pytest.approx(8e-3, rel=0.05)
    with pytest.raises(ValueError):
        measure_delay.ripple_pp(t, v, 30e-9, 40e-9)


# BENCH SOURCES AND HELD VCTRL

def _pulse(text):
    words = text.replace("pulse(", "").rstrip(")").split()
    return [float(word.replace("p", "e-12").replace("n", "e-9")) for word in words]


def test_chop_clock_is_the_bench_clock_divided_by_eight():
    level, high, delay, rise, fall, width, period = _pulse(delay_loop.chop(1.8))
    assert period == pytest.approx(8 * delay_loop.PERIOD)
    assert width + rise == pytest.approx(period / 2)
    assert high == 1.8 and level == 0
    assert delay == pytest.approx(0.3e-9 + delay_loop.CHOP_DELAY)


def test_preset_is_released_once_or_held():
    assert delay_loop.preset(1.71, None) == "dc 1.71"
    assert delay_loop.preset(1.71, 0.0) == "dc 0"
    points = delay_loop.preset(1.71, 5e-9).replace("pwl(", "").rstrip(")").split()
    values = [float(word) for word in points]
    assert values[1] == values[3] == 1.71 and values[-1] == 0
    assert values[2] == pytest.approx(5e-9) and values[4] > values[2]


def test_held_vctrl_lines_start_filter_and_vctrl_at_the_lock():
    lines = delay_loop.held_vctrl_lines(1.23456)
    assert any(line.split()[-1] == "loop_filter" and line.split()[1] == "vctrl" for line in lines)
    ic = next(line for line in lines if line.startswith(".ic"))
    assert "v(vctrl)=1.23456" in ic and "v(xhold.vz)=1.23456" in ic
    source = next(line for line in lines if line.startswith("vxhold_preset"))
    assert source.split()[-1] == "0"


def test_held_vctrl_refuses_a_missing_lock():
    for value in (float("nan"), 0.0, -0.2):
        with pytest.raises(ValueError):
            delay_loop.held_vctrl_lines(value)


# SCHEDULES

def test_sample_prbs_window_gives_the_known_spacing():
    schedule = delay_loop.SAMPLE
    bits = prbs7(schedule.bits)
    t, a = nrz(bits, 0.0)
    start, end = 2 * UI, schedule.bits * UI
    for delay in (488e-12, 512e-12):
        _, b = nrz(bits, delay)
        mean, _, _, edges = measure_delay.tap_spacing(t, a, b, start, end, 0.95e-9)
        assert mean == pytest.approx(delay, abs=0.5e-12)
        assert edges >= 16


def test_sample_schedule_is_chosen_by_seed(monkeypatch, tmp_path):
    chosen = []
    steps = []
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(delay_loop, "lock", lambda vdd, folder, stop, step, final_window: steps.append(step) or
                        (1.2, 90e-9, {}, 1.8))
    monkeypatch.setattr(delay_loop, "spacing", lambda vdd, folder, state, schedule: chosen.append(schedule) or
                        {"dll_lock_min_v": 1.8})
    for seed, expected, step in (("", delay_loop.FULL, "40p"), ("3", delay_loop.SAMPLE, "20p")):
        monkeypatch.setenv("SIGNOFF_SEED", seed)
        delay_loop.main([])
        assert chosen[-1] == expected
        assert steps[-1] == step
    monkeypatch.setenv("SIGNOFF_SEED", "")
    delay_loop.main(["sample"])
    assert chosen[-1] == delay_loop.SAMPLE
    with pytest.raises(SystemExit):
        delay_loop.main(["short"])


def test_cells_in_counts_delay_cell_instances(tmp_path):
    level = tmp_path / "level.sp"
    level.write_text(".subckt two a b\nx1 a b c d v n vdd vss delay_cell\nx2 c d e f v n vdd vss delay_cell\n"
                     "xd vdd e t vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15\n.ends\n")
    assert delay_loop.cells_in(level) == 2
    assert delay_loop.cells_in(delay_loop.SECTION) == 12
    assert delay_loop.cells_in(delay_loop.CLOCK_SECTION) == 28


def test_cells_in_counts_cells_placed_through_a_local_subcircuit(tmp_path):
    level = tmp_path / "wrapped.sp"
    level.write_text(".subckt wired a b c d v n vdd vss\nxcell a b c d v n vdd vss delay_cell\ncw c vss 3f\n.ends\n"
                     ".subckt two a b\nx1 a b c d v n vdd vss wired\nx2 c d e f v n vdd vss wired\n.ends\n")
    assert delay_loop.cells_in(level) == 2
    assert [words[0] for words in delay_loop.cell_instances(level)] == ["x1", "x2"]


def test_cells_in_fails_on_a_level_without_cells(tmp_path):
    level = tmp_path / "empty.sp"
    level.write_text(".subckt none a b\n.ends\n")
    with pytest.raises(RuntimeError):
        delay_loop.cells_in(level)


# REPLICA LOOP

def test_replica_nets_carry_the_loop_as_it_ships():
    text = delay_loop.replica_text(1.8)
    nets = {f"xloop_{name}" for name in ("refp", "refn", "dlyp", "dlyn")}
    placed = [line.split() for line in text.splitlines() if line and not line.startswith(".")]
    touching = [words for words in placed if nets & set(words)]
    assert [words[-1] for words in touching] == ["dll_replica"]


# READ DRIVE
def test_read_drive_sends_the_lead_bits_a_flight_ahead():
    bits = prbs7(127)
    lines = delay_loop.read_drive(bits, 30e-9)
    assert lines[0] == f'.include "{delay_loop.deck.CHANNEL}"'
    source = next(line for line in lines if line.startswith("vdq "))
    points = source[source.index("PWL(") + 4:-1].split()
    first_edge = float(points[2])
    start = 30e-9 - delay_loop.deck.FLIGHT - delay_loop.LEAD * UI
    assert first_edge == pytest.approx(start - 40e-12, abs=1e-15)
    assert any(line.startswith("xdq agg_a dq agg_b dram_a dram_v dram_b channel_dq") for line in lines)
    assert sum(line.startswith(("rterm_", "cpad_")) for line in lines) == 6


def test_read_drive_aggressors_carry_the_pattern_on_other_phases(monkeypatch):
    bits = prbs7(127)
    sent = {}
    monkeypatch.setattr(delay_loop.deck, "pod_source", lambda name, node, stream, delay: sent.setdefault(name, stream) and [])
    delay_loop.read_drive(bits, 30e-9)
    lead = bits[-delay_loop.LEAD:] + bits
    assert sent["dq"] == lead
    assert sent["agga"] == lead[42:] + lead[:42]
    assert sent["aggb"] == lead[85:] + lead[:85]


def test_read_drive_keeps_the_aggressors_apart_on_a_short_sample(monkeypatch):
    bits = prbs7(47)
    sent = {}
    monkeypatch.setattr(delay_loop.deck, "pod_source", lambda name, node, stream, delay: sent.setdefault(name, stream) and [])
    delay_loop.read_drive(bits, 30e-9)
    assert len({tuple(stream) for stream in sent.values()}) == 3


def test_spacing_leaves_out_a_tap_whose_edges_close(monkeypatch, tmp_path):
    channel = tmp_path / "channel.sp"
    channel.write_text("* channel\n")
    monkeypatch.setattr(delay_loop.deck, "CHANNEL", channel)
    monkeypatch.setattr(delay_loop, "_deck", lambda *arguments, **options: "")
    schedule = delay_loop.FULL
    bits = prbs7(schedule.bits)
    arrival = max(schedule.settle, delay_loop.deck.FLIGHT + delay_loop.LEAD * UI + 80e-12)
    t, pre = nrz([0] * int(arrival / UI) + bits + [0] * 8, 0.0)
    _, main = nrz([0] * int(arrival / UI) + bits + [0] * 8, 490e-12)
    flat = numpy.zeros_like(t)
    data = {"time": t, "v(prep)": pre / 2, "v(pren)": -pre / 2, "v(mainp)": main / 2, "v(mainn)": -main / 2,
            "v(postp)": flat, "v(postn)": flat, "v(vctrl)": 1.2 + 1e-3 * numpy.sin(t / 1e-9), "v(dll_lock)": flat + 1.8}
    monkeypatch.setattr(delay_loop, "_run", lambda deck, folder, name: data)
    figures = delay_loop.spacing(1.8, tmp_path, {"xloop.xpd.boost": 0.0}, schedule)
    assert figures["pre_main_ps"] == pytest.approx(490, abs=0.5)
    assert "main_post_ps" not in figures
    assert figures["dll_lock_min_v"] == pytest.approx(1.8)
