import numpy
import pytest
from scipy.optimize import brentq

from koltap import sizing

THRESHOLD = 0.5
GAIN = 2e-4  # A/V^2
WIDTH = 5.0
CAPACITANCE = {"cgg": 8e-15, "cgso": 1e-15, "cgdo": 1e-15, "cgbo": 0.0}


def square_law(gate):
    overdrive = numpy.clip(gate - THRESHOLD, 0, None)
    return GAIN * overdrive ** 2 + 1e-13


def sweep(gate):
    size = len(gate)
    device = {name: numpy.full(size, value) for name, value in CAPACITANCE.items()}
    device.update(vdsat=numpy.full(size, 0.1), vth=numpy.full(size, THRESHOLD), gds=numpy.full(size, 1e-5))
    return device


GATE = numpy.arange(-0.2, 1.8, 0.005)


def row_at(rows, target):
    return next(row for row in rows if row["gm_id"] == target)


# GM/ID
def test_square_law_gives_known_overdrive_and_ft():
    rows = sizing.gm_id_table("n", GATE, square_law(GATE), sweep(GATE), WIDTH, targets=[5.0, 10.0, 20.0])
    for target in (5.0, 10.0, 20.0):
        row = row_at(rows, target)
        overdrive = 2 / target
        assert row["vgs_v"] == pytest.approx(THRESHOLD + overdrive, abs=1e-3)
        assert row["id_w_ua_um"] == pytest.approx(GAIN * overdrive ** 2 * 1e6 / WIDTH, rel=0.02)
        gm = 2 * GAIN * overdrive
        assert row["ft_ghz"] == pytest.approx(gm / (2 * numpy.pi * 10e-15) * 1e-9, rel=0.02)
        assert row["cgg_gm_ps"] == pytest.approx(10e-15 / gm * 1e12, rel=0.02)
        assert row["gm_gds"] == pytest.approx(gm / 1e-5, rel=0.02)
        assert row["cgg_ff_um"] == pytest.approx(2.0, rel=1e-6)


def test_pfet_sweep_reads_as_magnitudes():
    nfet = sizing.gm_id_table("n", GATE, square_law(GATE), sweep(GATE), WIDTH)
    pfet = sizing.gm_id_table("p", -GATE, -square_law(GATE), sweep(GATE), WIDTH)
    assert [row["vgs_v"] for row in pfet] == pytest.approx([row["vgs_v"] for row in nfet])
    assert row_at(pfet, 10.0)["vgs_v"] == pytest.approx(THRESHOLD + 0.2, abs=1e-3)


def test_swapped_polarity_is_refused():
    with pytest.raises(ValueError):
        sizing.gm_id_table("n", -GATE, -square_law(GATE), sweep(GATE), WIDTH)
    with pytest.raises(ValueError):
        sizing.gm_id_table("p", GATE, square_law(GATE), sweep(GATE), WIDTH)
    with pytest.raises(ValueError):
        sizing.gm_id_table("x", GATE, square_law(GATE), sweep(GATE), WIDTH)


def test_crossing_nearest_strong_inversion_is_taken():
    # a second square-law device far below threshold lifts gm/ID again at low gate voltage
    def current(gate):
        return square_law(gate) + 1e-6 * numpy.clip(gate + 0.1, 0, None) ** 2

    def excess(gate):
        slope = (current(gate + 1e-6) - current(gate - 1e-6)) / 2e-6
        return slope / current(gate) - 5.0

    expected = brentq(excess, THRESHOLD + 0.1, 1.8)
    assert excess(0.2) > 0
    rows = sizing.gm_id_table("n", GATE, current(GATE), sweep(GATE), WIDTH, targets=[5.0])
    assert rows[0]["vgs_v"] == pytest.approx(expected, abs=1e-3)


def test_unreached_gm_id_gives_no_row():
    rows = sizing.gm_id_table("n", GATE, square_law(GATE), sweep(GATE), WIDTH, targets=[1.0, 10.0])
    assert [row["gm_id"] for row in rows] == [10.0]


def test_missing_or_garbled_sweep_is_refused():
    device = sweep(GATE)
    del device["cgso"]
    with pytest.raises(ValueError):
        sizing.gm_id_table("n", GATE, square_law(GATE), device, WIDTH)
    device = sweep(GATE)
    device["cgg"] = device["cgg"][:-1]
    with pytest.raises(ValueError):
        sizing.gm_id_table("n", GATE, square_law(GATE), device, WIDTH)
    current = square_law(GATE)
    current[100] = numpy.nan
    with pytest.raises(ValueError):
        sizing.gm_id_table("n", GATE, current, sweep(GATE), WIDTH)
    with pytest.raises(ValueError):
        sizing.gm_id_table("n", GATE[::-1], square_law(GATE)[::-1], sweep(GATE), WIDTH)


# VARACTOR
def varactor(volts):
    return 4e-15 + 18e-15 / (1 + numpy.exp(-(volts - 0.25) / 0.08))


def ramp():
    time = numpy.linspace(0, 4e-6, 4001)
    volts = numpy.clip(-1.9 + (time - 0.1e-6) * 1e6, -1.9, 1.9)
    return time, volts, -varactor(volts) * numpy.gradient(volts, time)


def test_varactor_capacitance_is_recovered():
    time, volts, current = ramp()
    points = numpy.array([-1.0, 0.25, 1.0])
    assert sizing.capacitance_voltage(time, volts, current, points) == pytest.approx(varactor(points), rel=0.01)


def test_varactor_with_wrong_sign_or_range_is_refused():
    time, volts, current = ramp()
    with pytest.raises(ValueError):
        sizing.capacitance_voltage(time, volts, -current, [0.0])
    with pytest.raises(ValueError):
        sizing.capacitance_voltage(time, volts, current, [2.5])
    with pytest.raises(ValueError):
        sizing.capacitance_voltage(time, numpy.zeros_like(volts), current, [0.0])


# FILES
def test_read_columns_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("v-sweep i(va) @m.x[cgg]\n0 1 2\n1 2 3\n2 3 4\n")
    columns = sizing.read_columns(good, ["i(va)", "@m.x[cgg]"])
    assert list(columns["scale"]) == [0, 1, 2] and list(columns["@m.x[cgg]"]) == [2, 3, 4]
    with pytest.raises(RuntimeError):
        sizing.read_columns(good, ["i(vb)"])
    with pytest.raises(RuntimeError):
        sizing.read_columns(tmp_path / "absent.txt", [])
    for name, text in [("short", "v-sweep i(va)\n0 1 2\n1 2 3\n2 3 4\n"),
                       ("words", "v-sweep i(va)\n0 1\n1 x\n2 3\n"),
                       ("nan", "v-sweep i(va)\n0 1\n1 nan\n2 3\n"),
                       ("empty", "")]:
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(RuntimeError):
            sizing.read_columns(path, ["i(va)"])


def test_table_says_it_is_generated(tmp_path):
    path = tmp_path / "t.csv"
    sizing.write_table(path, "toy", ("a", "b"), [{"a": 1.0, "b": 2.5}])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by koltap/sizing.py") and lines[1:] == ["a,b", "1,2.5"]
    with pytest.raises(RuntimeError):
        sizing.write_table(path, "toy", ("a",), [])


def test_main_needs_a_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(RuntimeError):
        sizing.main()


# DECKS
def test_sweep_deck_places_and_saves_every_device():
    deck = sizing.sweep_deck("* header")
    for device, (_, lengths) in sizing.DEVICES.items():
        for length in lengths:
            name = sizing.instance(device, length)
            placed = [line for line in deck.splitlines() if line.startswith(name + " ")]
            assert len(placed) == 1 and f"l={length} " in placed[0] and "ad=" in placed[0] and "ps=" in placed[0]
            assert sizing.vector(device, length, "cgg") in deck and sizing.ammeter(device, length) in deck
    assert deck.count("dc vgn -0.6 1.9 0.005") == 2 and deck.count("dc vgp 0.6 -1.9 -0.005") == 2
    assert deck.count("alter vdn dc = 0.3") == 1 and deck.count("alter vdp dc = -0.3") == 1
