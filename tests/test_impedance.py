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


def test_search_ends_on_nearer_code():
    rising = 0.5 + 0.01 * numpy.arange(64)
    assert impedance.search(rising, 0.9037) == 40
    assert impedance.search(rising, 0.9037, offset=0.005) == 41
    assert impedance.search(rising[::-1], 0.9037, rising=False) == 23


def test_search_at_the_ends_of_the_range():
    rising = 0.5 + 0.01 * numpy.arange(64)
    assert impedance.search(rising, 0.2) == 0
    assert impedance.search(rising, 1.5) == 63


def test_swapped_mean_cancels_offset():
    rising = 0.5 + 0.01 * numpy.arange(64)
    mean, first, second = impedance.swapped_mean(rising, 0.9, 0.02)
    assert (first, second) == (42, 38)
    assert mean == 40


@pytest.mark.parametrize("levels", [numpy.r_[0.5 + 0.01 * numpy.arange(63), 0.7], numpy.full(64, numpy.nan)])
def test_search_refuses_bad_levels(levels):
    with pytest.raises(ValueError):
        impedance.search(levels, 0.9)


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


def test_flip_finds_first_change_either_way():
    rising = {36: False, 37: False, 38: True, 39: True}
    assert impedance.flip(rising, True) == 38
    falling = {36: True, 37: True, 38: True, 39: False}
    assert impedance.flip(falling, False) == 39
    with pytest.raises(ValueError):
        impedance.flip({36: False, 37: False}, True)
    with pytest.raises(ValueError):
        impedance.flip(falling, True)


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


def fake_comparator(monkeypatch, threshold, boundary_low=None):
    """A pad above the reference from threshold up; boundary_low reads below it when it ends a window."""
    def run(deck, folder, name):
        codes, swapped = deck
        folder.mkdir(parents=True, exist_ok=True)
        rows = ["time v(vdd) v(q)"]
        for index, code in enumerate(codes):
            above = code >= threshold and not (code == boundary_low and index == len(codes) - 1)
            high = above != swapped
            for share in (0.5, 0.72, 0.9):
                rows.append(f"{(index + share) * impedance.PERIOD:.6e} 1.8 {1.8 if high else 0.0}")
        (folder / "compare.txt").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(impedance.ngspice, "run", run)


def test_comparator_search_inside_the_first_window(tmp_path, monkeypatch):
    fake_comparator(monkeypatch, threshold=23)
    assert impedance.comparator_search(tmp_path, "pullup", lambda codes, swapped: (codes, swapped), 20, rising=True) == (23, 23, 23)


def test_comparator_search_with_the_flip_on_the_shared_code(tmp_path, monkeypatch):
    # The first window 26 to 38 reads high throughout, the next one 14 to 26 reads low throughout.
    fake_comparator(monkeypatch, threshold=26, boundary_low=26)
    search = impedance.comparator_search(tmp_path, "pullup", lambda codes, swapped: (codes, swapped), 32, rising=True)
    assert search == (27, 27, 27)


def test_comparator_search_without_a_flip_fails(tmp_path, monkeypatch):
    fake_comparator(monkeypatch, threshold=99)
    with pytest.raises(ValueError):
        impedance.comparator_search(tmp_path, "pullup", lambda codes, swapped: (codes, swapped), 32, rising=True)
