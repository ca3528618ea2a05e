import numpy
import pytest

from koltap import prbs, write

UI = 500e-12
DELAY = 8.3e-9


def dram_waveform(bits, high=1.8, low=1.2, delay=DELAY, step=5e-12, rise=60e-12):
    start = write.START + write.LATENCY + delay
    time = numpy.arange(0, start + (len(bits) + 4) * UI, step)
    index = numpy.clip(((time - start) // UI).astype(int), 0, len(bits) - 1)
    level = numpy.where(numpy.array(bits)[index] == 1, high, low)
    level[time < start] = high
    width = int(rise / step)
    smooth = numpy.convolve(numpy.r_[numpy.full(width, level[0]), level], numpy.ones(width) / width, "valid")[:len(time)]
    return time, smooth


def save(folder, time, volts, current=-10e-3, names="time v(dram) v(pad) i(vsup)"):
    rows = numpy.column_stack([time, volts, volts, numpy.full(time.size, current)])
    numpy.savetxt(folder / "write.txt", rows, header=names, comments=" ")


def test_pattern_has_cyclic_prefix():
    bits = write.pattern()
    core = prbs.prbs7(127)
    assert len(bits) == 144 and len(bits) % 8 == 0
    assert bits[:17] == core[-17:]
    assert bits[17:144] == core


def test_clean_eye_known_answer(tmp_path):
    bits = write.pattern()
    time, volts = dram_waveform(bits)
    save(tmp_path, time, volts)
    figures = write.analyse(tmp_path, bits, vdd=1.8)
    assert figures["write_errors"] == 0
    assert figures["write_bits_compared"] == 127
    assert figures["write_eye_mv"] == pytest.approx(600, rel=0.02)
    assert figures["write_mid_v"] == pytest.approx(1.5, abs=0.005)
    assert figures["write_delay_ns"] == pytest.approx(DELAY * 1e9, abs=0.1)
    assert figures["write_energy_pj_per_bit"] == pytest.approx(9.0, rel=0.01)


def test_one_flipped_bit_is_one_error(tmp_path):
    bits = write.pattern()
    wrong = list(bits)
    wrong[60] ^= 1
    time, volts = dram_waveform(wrong)
    save(tmp_path, time, volts)
    figures = write.analyse(tmp_path, bits)
    assert figures["write_errors"] == 1
    assert figures["write_eye_mv"] <= 0


def test_inverted_waveform_fails(tmp_path):
    bits = write.pattern()
    time, volts = dram_waveform([1 - bit for bit in bits])
    save(tmp_path, time, volts)
    assert write.analyse(tmp_path, bits)["write_errors"] > 20


def test_missing_and_garbled_waveform(tmp_path):
    bits = write.pattern()
    with pytest.raises(RuntimeError):
        write.analyse(tmp_path, bits)
    time, volts = dram_waveform(bits)
    save(tmp_path, time, volts, names="time v(pad) v(out) i(vsup)")
    with pytest.raises(RuntimeError):
        write.analyse(tmp_path, bits)


def test_short_waveform_fails(tmp_path):
    bits = write.pattern()
    time, volts = dram_waveform(bits[:40])
    save(tmp_path, time, volts)
    with pytest.raises(ValueError):
        write.analyse(tmp_path, bits)


def test_deck_checks_and_code_order(tmp_path):
    channel = tmp_path / "channel.sp"
    channel.write_text("* stand-in\n")
    bits = write.pattern()
    deck = write.build_deck(bits, {"pd": 5, "pu": 48}, 1.8, channel)
    assert "pad wen odt vdd 0 vdd 0 0 0 0 0 0 0 vdd vdd vdd 0 tx_bit" in deck
    with pytest.raises(ValueError):
        write.build_deck(bits[:-1], {"pd": 5, "pu": 48}, 1.8, channel)
    with pytest.raises(ValueError):
        write.build_deck(bits, {"pd": 64, "pu": 48}, 1.8, channel)
    with pytest.raises(FileNotFoundError):
        write.build_deck(bits, {"pd": 5, "pu": 48}, 1.8, tmp_path / "none.sp")


def test_edge_jitter_known_answer():
    bits = prbs.prbs7(127)
    time, volts = dram_waveform(bits, high=1.8, low=0.0, delay=0.0, step=1e-12, rise=40e-12)
    assert write.edge_jitter(time, volts, 0.9) == pytest.approx(0.0, abs=1.5e-12)
    late = volts.copy()
    edges = numpy.nonzero(numpy.diff(volts > 0.9))[0]
    shift = 8
    late[edges[10] - 30:edges[10] + 30] = volts[edges[10] - 30 - shift:edges[10] + 30 - shift]
    assert write.edge_jitter(time, late, 0.9) == pytest.approx(8e-12, abs=1.5e-12)
    with pytest.raises(ValueError):
        write.edge_jitter(time[:3], volts[:3], 0.9)


LEG = """* leg
.subckt leg pad data vdd vss
xr pad mid vss sky130_fd_pr__res_high_po w=5.73 l=5.06  $ two strips
xn mid data vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ m=2 mult=2 ad=0.58
cw mid vss 40f
xsub mid data vdd vss helper
.ends
.subckt helper a b vdd vss
.ends
"""


def test_merged_cell_scales_every_element():
    text = write.merged_cell(LEG, "leg", 6)
    lines = text.splitlines()
    assert lines[0] == ".subckt leg_m6 pad data vdd vss" and lines[-1] == ".ends"
    assert "xr pad mid vss sky130_fd_pr__res_high_po w=5.73 l=5.06 m=6 mult=6" in lines
    assert "xn mid data vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  m={(2)*6} mult={(2)*6} ad=0.58" in lines
    assert "cw mid vss 40f m=6" in lines
    assert "xsub mid data vdd vss helper m=6" in lines
    assert "helper" not in text.split("\n.ends")[-1]


def test_merged_cell_refuses_a_missing_cell():
    with pytest.raises(ValueError):
        write.merged_cell(LEG, "pod_leg_pd", 6)
    with pytest.raises(ValueError):
        write.merged_cell(".subckt leg a b\nr1 a b 1k\n", "leg", 2)


def test_write_aggressors_run_on_other_phases(tmp_path):
    channel = tmp_path / "channel.sp"
    channel.write_text("* stand-in\n")
    bits = write.pattern()
    deck = write.build_deck(bits, {"pd": 5, "pu": 48}, 1.8, channel)
    sources = [line for line in deck.splitlines() if line.startswith("vagg_")]
    assert len(sources) == 2
    for line, shift in zip(sources, write.AGGRESSOR_SHIFTS):
        shifted = bits[shift:] + bits[:shift]
        expected = prbs.pwl(shifted, UI, write.AGGRESSOR_EDGE, 0.0, 1.8, write.START + write.LATENCY)
        assert line.split(" ", 3)[3] == expected
    assert "ragg_a_near agg_a_src agg_a_near 40" in deck
