import numpy
import pytest

from koltap import window

VDD = 1.8


def recording(count=8, period=1e-9):
    time = numpy.arange(0, count * period, 5e-12)
    ck = numpy.where((time % period) < period / 2, VDD, 0.0)
    return {"time": time, "v(xrx.combp)": numpy.full_like(time, 1.40), "v(xrx.combn)": numpy.full_like(time, 1.30),
            "v(xrx.refcm)": numpy.full_like(time, 1.35), "v(xrx.ck)": ck, "v(xrx.ckb)": VDD - ck}


def first_level(deck, source):
    line = deck.splitlines()
    start = next(index for index, text in enumerate(line) if text.startswith(f"v{source} "))
    return float(line[start + 1].split()[2])


# DECK
def test_threshold_moves_split_the_margin_between_the_sides(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = window.replay_deck(recording(), {0: -0.2e-9, 63: 0.3e-9}, 0.016, VDD, tmp_path)
    assert first_level(deck, "pup") == pytest.approx(1.408)
    assert first_level(deck, "nup") == pytest.approx(1.292)
    assert first_level(deck, "pdown") == pytest.approx(1.392)
    assert first_level(deck, "ndown") == pytest.approx(1.308)
    assert deck.count(" sampler") == 8


def test_clock_moves_by_the_code_delay(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    columns = recording()
    for move in (-0.2e-9, 0.3e-9):
        lines = window._pwl(columns["time"], columns["v(xrx.ck)"], move)
        points = numpy.array(" ".join(line[2:] for line in lines).split(), float).reshape(-1, 2)
        falls = points[1:][(points[:-1, 1] > VDD / 2) & (points[1:, 1] < VDD / 2), 0]
        assert falls[1] == pytest.approx(1.5e-9 + move, abs=6e-12)


def test_deck_refuses_a_missing_node_or_a_bad_margin(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    columns = recording()
    del columns["v(xrx.refcm)"]
    with pytest.raises(RuntimeError):
        window.replay_deck(columns, {0: 0.0}, 0.016, VDD, tmp_path)
    for margin in (0.0, -0.01, numpy.nan):
        with pytest.raises(ValueError):
            window.replay_deck(recording(), {0: 0.0}, margin, VDD, tmp_path)


def test_shifts_are_against_the_trained_code():
    delays = {code: 100e-12 + 10e-12 * code for code in range(64)}
    moves = window.shifts(delays, 20, (0, 63))
    assert moves[0] == pytest.approx(-200e-12)
    assert moves[63] == pytest.approx(430e-12)
    del delays[63]
    with pytest.raises(ValueError):
        window.shifts(delays, 20, (0, 63))


# ERRORS
def replayed(edges, decisions, moves):
    """Sampler outputs that hold each decision from its moved edge onwards."""
    time = numpy.arange(0, 12e-9, 5e-12)
    columns = {"time": time}
    for code, move in moves.items():
        for sign in window.SIGNS:
            for phase in ("e", "o"):
                level = numpy.zeros_like(time)
                for edge, decided in zip(edges, decisions[(code, sign)]):
                    level[time >= edge + move] = VDD * decided
                columns[f"v(q{phase}_{sign}_{code})"] = level
    return columns


def test_errors_count_each_code_and_threshold():
    edges = 1e-9 * numpy.arange(1, 9)
    phases = ["e", "o"] * 4
    bits = numpy.array([1, 0, 1, 1, 0, 0, 1, 0])
    moves = {0: -0.25e-9, 63: 0.25e-9}
    decisions = {(0, "up"): bits.copy(), (0, "down"): bits.copy(), (63, "up"): bits.copy(), (63, "down"): bits.copy()}
    decisions[(0, "up")][2] ^= 1
    decisions[(63, "down")][[1, 4]] ^= 1
    found = window.errors(replayed(edges, decisions, moves), edges, phases, bits, moves, VDD)
    assert found == {0: 1, 63: 2}
    decisions[(0, "down")][5] ^= 1
    found = window.errors(replayed(edges, decisions, moves), edges, phases, bits, moves, VDD)
    assert found == {0: 2, 63: 2}


def test_errors_read_after_the_moved_edge_not_the_read_edge():
    edges = 1e-9 * numpy.arange(1, 9)
    phases = ["e", "o"] * 4
    bits = numpy.array([1, 0] * 4)
    moves = {0: 0.3e-9}
    columns = replayed(edges, {(0, "up"): bits, (0, "down"): bits}, moves)
    assert window.errors(columns, edges, phases, bits, moves, VDD) == {0: 0}
    assert window.errors(columns, edges, phases, bits, {0: -0.3e-9}, VDD)[0] > 0


def test_errors_refuse_missing_or_garbled_input():
    edges = 1e-9 * numpy.arange(1, 9)
    phases = ["e", "o"] * 4
    bits = numpy.array([1, 0] * 4)
    moves = {0: 0.0}
    columns = replayed(edges, {(0, "up"): bits, (0, "down"): bits}, moves)
    del columns["v(qo_down_0)"]
    with pytest.raises(RuntimeError):
        window.errors(columns, edges, phases, bits, moves, VDD)
    columns = replayed(edges, {(0, "up"): bits, (0, "down"): bits}, moves)
    with pytest.raises(ValueError):
        window.errors(columns, edges, phases[:-1], bits, moves, VDD)
    with pytest.raises(ValueError):
        window.errors(columns, edges, ["e", "x"] * 4, bits, moves, VDD)
    with pytest.raises(ValueError):
        window.errors(columns, edges, phases, bits, {0: 5e-9}, VDD)


# THINNING
def test_thinning_keeps_corners_and_stays_within_tolerance():
    time = numpy.linspace(0, 1e-9, 201)
    assert window._thinned(time, 2.0 * time / 1e-9, 1e-4).tolist() == [0, 200]
    triangle = numpy.minimum(time, 1e-9 - time) / 1e-9
    assert window._thinned(time, triangle, 1e-4).tolist() == [0, 100, 200]
    wave = 0.3 * numpy.sin(2 * numpy.pi * time / 0.4e-9)
    for tolerance in (1e-4, 2e-3):
        kept = window._thinned(time, wave, tolerance)
        assert numpy.abs(numpy.interp(time, time[kept], wave[kept]) - wave).max() <= tolerance
    assert len(window._thinned(time, wave, 2e-3)) < len(window._thinned(time, wave, 1e-4)) < 201


# CUT
def test_cut_spans_the_moved_edges_and_counts_time_from_its_start():
    columns = recording(count=20)
    edges = numpy.array([5e-9, 6e-9, 9e-9])
    cut, start = window.cropped(columns, edges, {0: -0.4e-9, 63: 0.3e-9})
    assert start == pytest.approx(5e-9 - 0.4e-9 - 2e-9, abs=1e-15)
    assert cut["time"][0] == pytest.approx(0.0, abs=5e-12)
    assert cut["time"][-1] + start == pytest.approx(9e-9 + 0.3e-9 + window.SETTLED + 1e-9, abs=5e-12)
    assert numpy.array_equal(cut["v(xrx.ck)"], columns["v(xrx.ck)"][columns["time"] >= start - 1e-15][:cut["time"].size])


def test_cut_refuses_a_recording_that_ends_too_soon_or_no_edges():
    columns = recording(count=10)
    with pytest.raises(ValueError):
        window.cropped(columns, numpy.array([9e-9]), {0: 0.3e-9})
    with pytest.raises(ValueError):
        window.cropped(columns, numpy.array([]), {0: 0.3e-9})
