from pathlib import Path

import numpy
import pytest

from koltap import impedance


def falling_ohms():
    return 170 + 3000 / (5 + numpy.arange(64))


def test_leg_ohms_both_pulls():
    assert impedance.leg_ohms(0.9, 3.75e-3, 1.8, "down") == pytest.approx(240)
    assert impedance.leg_ohms(0.72, 3e-3, 1.8, "down") == pytest.approx(240)
    assert impedance.leg_ohms(0.72, 3e-3, 1.8, "up") == pytest.approx(360)


@pytest.mark.parametrize("current, pull", [(-3e-3, "down"), (0.0, "up"), (numpy.nan, "down"), (3e-3, "sideways")])
def test_leg_ohms_refuses_bad_input(current, pull):
    with pytest.raises(ValueError):
        impedance.leg_ohms(0.9, current, 1.8, pull)


def test_nearest_code_and_spare():
    code = impedance.nearest_code(falling_ohms())
    assert code == 38
    assert impedance.spare(code) == 25
    assert impedance.spare(2) == 2 and impedance.spare(61) == 2


@pytest.mark.parametrize("ohms", [falling_ohms()[::-1], falling_ohms()[:63], numpy.full(64, numpy.nan)])
def test_nearest_code_refuses_bad_sweep(ohms):
    with pytest.raises(ValueError):
        impedance.nearest_code(ohms)


def test_spread_picks_worst_in_both_orders():
    assert impedance.spread([44.0, 39.0], 40) == (39.0, 44.0, pytest.approx(10.0))
    assert impedance.spread([39.0, 44.0], 40) == (39.0, 44.0, pytest.approx(10.0))
    assert impedance.spread([35.0, 41.0], 40)[2] == pytest.approx(-12.5)
    assert impedance.spread([41.0, 35.0], 40)[2] == pytest.approx(-12.5)
    with pytest.raises(ValueError):
        impedance.spread([], 40)


def test_bits_are_lsb_first():
    assert impedance.bits(5) == [1, 0, 1, 0, 0, 0]
    assert impedance.set_code("c", 5, 1.71)[0] == "alter vc0 dc = 1.71"
    assert impedance.set_code("c", 5, 1.71)[1] == "alter vc1 dc = 0"
    with pytest.raises(ValueError):
        impedance.bits(64)


def test_table_reads_and_refuses(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep v(vdd) i(vpd0)\n 0.72 1.8 -3e-3\n 0.9 1.8 -3.75e-3\n")
    data = impedance.table(good)
    assert data["i(vpd0)"][1] == pytest.approx(-3.75e-3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep v(vdd) i(vpd0)\n 0.72 1.8\n")
    with pytest.raises((RuntimeError, ValueError)):
        impedance.table(garbled)
    with pytest.raises(RuntimeError):
        impedance.table(tmp_path / "missing.txt")


def test_table_joins_appended_blocks(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text(" a v(vhalf) v(zq)\n 1 0.9 0.5\n a v(vhalf) v(zq)\n 1 0.9 0.6\n")
    assert list(impedance.table(path)["v(zq)"]) == [0.5, 0.6]
    path.write_text(" a v(vhalf) v(zq)\n 1 0.9 0.5\n a v(vhalf) v(pad)\n 1 0.9 0.6\n")
    with pytest.raises(RuntimeError):
        impedance.table(path)


def test_calibrate_fails_without_the_sampler(tmp_path, monkeypatch):
    def no_simulation(*arguments):
        raise AssertionError("nothing may be simulated without the comparator")

    monkeypatch.setattr(impedance.ngspice, "run", no_simulation)
    netlist = Path(__file__).parent / "cases" / "netlist_without_sampler.spice"
    with pytest.raises(RuntimeError, match="sampler"):
        impedance.calibrate(tmp_path, "header.spice", netlist, 1.8)
    with pytest.raises(RuntimeError, match="no netlist"):
        impedance.calibrate(tmp_path, "header.spice", tmp_path / "missing.spice", 1.8)


def test_sampler_found_in_either_case(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* sampler\n.SUBCKT sampler inp inn thp thn ck q qb vdd vss\n.ENDS\n")
    impedance.require_sampler(netlist)


def fake_comparator(monkeypatch, pullup=(20, 24), pulldown=(14, 17), decks=None):
    """Sampler q for replicas past VDDQ/2 from the given codes up, direct and swapped."""
    monkeypatch.setattr(impedance, "comparator_deck", lambda header, netlist, codes, swapped, pullup_code=None:
                        (list(codes), swapped, pullup_code))

    def run(deck, folder, name):
        codes, swapped, pullup_code = deck
        if decks is not None:
            decks.append(deck)
        flip = (pullup if pullup_code is None else pulldown)[swapped]
        folder.mkdir(parents=True, exist_ok=True)
        rows = ["time v(vdd) v(q)"]
        for index, code in enumerate(codes):
            above = code >= flip if pullup_code is None else code < flip
            high = above != swapped
            # q is settled only late in each period, so a read at the wrong instant shows
            for share, level in ((0.3, not high), (0.6, high), (0.9, high)):
                rows.append(f"{(index + share) * impedance.PERIOD:.6e} 1.8 {1.8 if level else 0.0}")
        (folder / "compare.txt").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(impedance.ngspice, "run", run)


def sampler_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sampler inp inn thp thn ck q qb vdd vss\n.ends\n")
    return netlist


def test_logic_codes_from_the_sampler_decks(tmp_path, monkeypatch):
    decks = []
    fake_comparator(monkeypatch, decks=decks)
    codes = impedance.logic_codes(tmp_path / "zq", "header.spice", sampler_netlist(tmp_path), 1.8)
    assert (codes["pu_direct"], codes["pu_swapped"], codes["pu"]) == (20, 24, 22)
    assert (codes["pd_direct"], codes["pd_swapped"], codes["pd"]) == (14, 17, 15)
    assert {deck[2] for deck in decks} == {None, 22}
    assert codes["judged_codes"] == sum(len(deck[0]) for deck in decks)


def test_logic_codes_in_the_other_order(tmp_path, monkeypatch):
    fake_comparator(monkeypatch, pullup=(44, 40), pulldown=(50, 47))
    codes = impedance.logic_codes(tmp_path / "zq", "header.spice", sampler_netlist(tmp_path), 1.8)
    assert (codes["pu"], codes["pd"]) == (42, 48)


@pytest.mark.parametrize("pullup, reason", [((0, 0), "open"), ((64, 64), "shorted"), ((20, 64), "shorted")])
def test_logic_codes_fail_on_a_broken_resistor(tmp_path, monkeypatch, pullup, reason):
    fake_comparator(monkeypatch, pullup=pullup)
    with pytest.raises(RuntimeError, match=reason):
        impedance.logic_codes(tmp_path / "zq", "header.spice", sampler_netlist(tmp_path), 1.8)


def test_logic_codes_fail_on_the_pulldown(tmp_path, monkeypatch):
    fake_comparator(monkeypatch, pulldown=(0, 0))
    with pytest.raises(RuntimeError, match="pull-down"):
        impedance.logic_codes(tmp_path / "zq", "header.spice", sampler_netlist(tmp_path), 1.8)


def test_logic_codes_without_comparator_data(tmp_path, monkeypatch):
    monkeypatch.setattr(impedance.ngspice, "run", lambda deck, folder, name: None)
    with pytest.raises(RuntimeError, match="no waveform file"):
        impedance.logic_codes(tmp_path / "zq", "header.spice", sampler_netlist(tmp_path), 1.8)
