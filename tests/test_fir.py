import numpy
import pytest

from koltap import fir

UI = 500e-12


def fir_response(main, side, frequency):
    # Main tap one UI late, pre and post taps negative at zero and two UI
    delay = numpy.exp(-2j * numpy.pi * frequency * UI)
    return main * delay - side * (1 + delay ** 2)


def sweep(main, side):
    frequency = numpy.logspace(6, numpy.log10(4e9), 145)
    h = fir_response(main, side, frequency)
    return frequency, numpy.abs(h), h.real


# BOOST
def test_boost_of_a_three_tap_fir():
    boost_db, dc_gain, at_boost = fir.boost(*sweep(1.0, 0.4))
    assert boost_db == pytest.approx(20 * numpy.log10(1.8 / 0.2), abs=0.05)
    assert dc_gain == pytest.approx(0.2, rel=1e-3)
    assert at_boost == pytest.approx(1.8, rel=1e-2)


def test_boost_catches_a_doubled_main_tap():
    boost_db, dc_gain, _ = fir.boost(*sweep(2.0, 0.4))
    assert boost_db == pytest.approx(20 * numpy.log10(2.8 / 1.2), abs=0.05)
    assert dc_gain == pytest.approx(1.2, rel=1e-3)


def test_dc_gain_keeps_its_sign():
    _, dc_gain, _ = fir.boost(*sweep(1.0, 0.6))
    assert dc_gain == pytest.approx(-0.2, rel=1e-3)


def test_boost_refuses_bad_sweeps():
    frequency, magnitude, real = sweep(1.0, 0.4)
    with pytest.raises(ValueError):
        fir.boost(frequency[:50], magnitude[:50], real[:50])
    with pytest.raises(ValueError):
        fir.boost(frequency, magnitude[:-1], real)
    with pytest.raises(ValueError):
        fir.boost(frequency[::-1], magnitude[::-1], real[::-1])
    broken = magnitude.copy()
    broken[10] = numpy.nan
    with pytest.raises(ValueError):
        fir.boost(frequency, broken, real)
    with pytest.raises(ValueError):
        fir.boost(frequency, magnitude, numpy.zeros_like(real))
    with pytest.raises(ValueError):
        fir.boost([], [], [])


# DATA FILES
def test_read_table(tmp_path):
    path = tmp_path / "fir.txt"
    path.write_text("frequency hmag hreal\n1e6 0.2 0.2\n1e9 1.8 -1.8\n")
    table = fir.read_table(path, ["frequency", "hmag", "hreal"])
    assert table["hmag"][1] == 1.8
    assert table["hreal"][1] == -1.8


def test_read_table_refuses_bad_files(tmp_path):
    with pytest.raises(RuntimeError):
        fir.read_table(tmp_path / "missing.txt", ["frequency", "hmag"])
    path = tmp_path / "fir.txt"
    path.write_text("frequency hreal hmag\n1e6 0.2 0.2\n1e9 1.8 -1.8\n")
    with pytest.raises(RuntimeError):
        fir.read_table(path, ["frequency", "hmag", "hreal"])
    path.write_text("frequency hmag hreal\n1e6 0.2 0.2\n")
    with pytest.raises(RuntimeError):
        fir.read_table(path, ["frequency", "hmag", "hreal"])
    path.write_text("frequency hmag hreal\n1e6 0.2\n1e9 1.8\n")
    with pytest.raises(Exception):
        fir.read_table(path, ["frequency", "hmag", "hreal"])


def test_inner_nodes(tmp_path):
    level = tmp_path / "section.sp"
    level.write_text(".subckt s inp inn outp outn vctrl nbias vdd vss\n"
                     "x1 inp inn a1 b1 vctrl nbias vdd vss delay_cell\n"
                     "x2 a1 b1 outp outn vctrl nbias vdd vss delay_cell\n.ends\n")
    assert fir._inner_nodes(level, "xs") == ["xs.a1", "xs.b1"]
    level.write_text(".subckt s inp inn outp outn\n.ends\n")
    with pytest.raises(RuntimeError):
        fir._inner_nodes(level, "xs")


# OPERATING POINT
def test_node_voltages():
    log = ("v(xrx.prep) = 1.342000e+00\nxrx.combp = 1.366e+00\nvsup#branch = -4.79e-02\n"
           "@m.x1[id] = 1e-3\nNo. of Data Rows : 1\n")
    assert fir.node_voltages(log) == {"xrx.prep": 1.342, "xrx.combp": 1.366}


def test_node_voltages_refuses_an_empty_log():
    with pytest.raises(RuntimeError):
        fir.node_voltages("Note: no op here\nvsup#branch = 1\n")
