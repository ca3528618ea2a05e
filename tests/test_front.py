import re
from pathlib import Path

import numpy
import pytest

from koltap import ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
DEVICE = re.compile(r"@m\.xdut\.x(m\d)\.msky130_fd_pr__\w+\[(vds|vdsat)\]")


def control(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    found = re.search(r"^\.control$.*?^\.endc$", text, re.S | re.M)
    if not found:
        raise ValueError(f"{bench} has no control block")
    return found.group(0)


def dc_control():
    # Device vectors become fixture nodes, and the save list goes with them.
    lines, skipping = [], False
    for line in control("preamp_dc").splitlines():
        if line.startswith("save "):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        lines.append(DEVICE.sub(r"v(\1_\2)", line))
    return "\n".join(lines)


def simulate(fixture, block, folder):
    log = ngspice.run(f"* fixture\n{fixture}\n{block}\n.end\n", folder, "fixture")
    return ngspice.values(log)


# DC FIXTURE
def dc_fixture(gain=0.25, square=0.0, offset=0.0, inputs=(0.5, 0.3, 0.5, 0.5), tails=(0.3, 0.3, 0.25, 0.3), outn=True,
               cell_cube=0.0):
    x = "(v(dq)-v(vref))"
    cell = "(v(outp)-v(outn))"
    lines = [
        "vdd vdd 0 1.8",
        "vref vref 0 1.26",
        "vdq dqsrc 0 1.26",
        "rdq dqsrc dq 1",
        f"boutp outp 0 V = 1.4+{gain / 2}*({x}-{offset})+{square}*{x}*{x}",
        f"bcellp cellp 0 V = 1.5+0.5*{cell}-{cell_cube}*{cell}*{cell}*{cell}",
        "vcelln celln 0 1.5",
    ]
    if outn:
        lines.append(f"boutn outn 0 V = 1.4-{gain / 2}*({x}-{offset})")
    for name, (vds, vdsat) in {"m1": inputs[:2], "m2": inputs[2:], "m3": tails[:2], "m4": tails[2:]}.items():
        lines += [f"v{name}a {name}_vds 0 {vds}", f"v{name}b {name}_vdsat 0 {vdsat}"]
    return "\n".join(lines)


def test_dc_linear_gain_and_offset(tmp_path):
    got = simulate(dc_fixture(gain=0.25, offset=0.02), dc_control(), tmp_path)
    assert got["preamp_gain"] == pytest.approx(0.25, rel=1e-3)
    assert got["preamp_nonlin_pct"] < 0.01
    assert got["preamp_offset_mv"] == pytest.approx(20.0, abs=0.1)
    assert got["preamp_out_cm"] == pytest.approx(1.4, abs=1e-3)
    assert got["preamp_cm_drop"] == pytest.approx(0.4, abs=0.01)


def test_dc_swapped_outputs_give_negative_gain(tmp_path):
    got = simulate(dc_fixture(gain=-0.25), dc_control(), tmp_path)
    assert got["preamp_gain"] == pytest.approx(-0.25, rel=1e-3)


def test_dc_nonlinearity_matches_straight_line_fit(tmp_path):
    got = simulate(dc_fixture(gain=0.25, square=0.03), dc_control(), tmp_path)

    # Same definition done independently on the deck's sweep points
    x = numpy.arange(0.62, 1.89 + 1e-9, 0.01) - 1.26
    y = 0.25 * x + 0.03 * x * x
    fit = numpy.polyval(numpy.polyfit(x, y, 1), x)
    expected = 100 * numpy.abs(y - fit).max() / (y.max() - y.min())
    assert expected > 1
    assert got["preamp_nonlin_pct"] == pytest.approx(expected, rel=0.02)


def test_dc_first_cell_compression_matches_straight_line_fit(tmp_path):
    got = simulate(dc_fixture(gain=0.25, cell_cube=2.0), dc_control(), tmp_path)
    x = numpy.arange(0.62, 1.89 + 1e-9, 0.01) - 1.26
    cell_in = 0.25 * x
    cell_out = 0.5 * cell_in - 2.0 * cell_in ** 3
    fit = numpy.polyval(numpy.polyfit(x, cell_out, 1), x)
    expected = 100 * numpy.abs(cell_out - fit).max() / (cell_out.max() - cell_out.min())
    assert expected > 1
    assert got["cell_nonlin_pct"] == pytest.approx(expected, rel=0.02)
    assert got["cell_in_max_mv"] == pytest.approx(1000 * 0.25 * 0.63, rel=0.02)


@pytest.mark.parametrize("inputs, tails, worst_input, worst_tail", [
    ((0.5, 0.1, 0.3, 0.1), (0.3, 0.15, 0.25, 0.15), 200, 100),
    ((0.3, 0.1, 0.5, 0.1), (0.25, 0.15, 0.3, 0.15), 200, 100),
])
def test_dc_margins_take_the_worse_device(tmp_path, inputs, tails, worst_input, worst_tail):
    got = simulate(dc_fixture(inputs=inputs, tails=tails), dc_control(), tmp_path)
    assert got["preamp_input_margin_mv"] == pytest.approx(worst_input, abs=0.1)
    assert got["preamp_tail_margin_mv"] == pytest.approx(worst_tail, abs=0.1)


def test_dc_missing_output_fails(tmp_path):
    with pytest.raises(RuntimeError):
        simulate(dc_fixture(outn=False), dc_control(), tmp_path)


def test_dc_outputs_that_never_cross_fail(tmp_path):
    with pytest.raises(RuntimeError):
        simulate(dc_fixture(offset=2.0), dc_control(), tmp_path)


# AC FIXTURE
# One pole at 2 GHz, differential gain 0.25, 50 fF on the pin, 1 mA from the supply.
def ac_fixture(pole=2e9, pin=True):
    capacitance = 1 / (2 * numpy.pi * pole * 1e3)
    lines = [
        "vdd vdd 0 1.8",
        "rsupply vdd 0 1.8k",
        "vdq dqsrc 0 1.26 ac 1",
        "rdq dqsrc pad 24",
        "cpad pad 0 200f",
        "vpin pad dq 0" if pin else "rpin pad dq 1",
        "cin dq 0 50f",
        "ep xp 0 dq 0 0.125",
        "rp xp outp 1k",
        f"cp outp 0 {capacitance:.6e}",
        "en xn 0 dq 0 -0.125",
        "rn xn outn 1k",
        f"cn outn 0 {capacitance:.6e}",
    ]
    return "\n".join(lines)


def test_ac_known_pole(tmp_path):
    got = simulate(ac_fixture(), control("preamp_ac"), tmp_path)
    assert got["preamp_ac_gain"] == pytest.approx(0.25, rel=1e-3)
    assert got["preamp_bw_ghz"] == pytest.approx(2.0, rel=0.01)
    assert got["preamp_cin_ff"] == pytest.approx(50.0, rel=0.02)
    assert got["preamp_power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert abs(got["preamp_peaking_db"]) < 0.01


def test_ac_missing_pin_probe_fails(tmp_path):
    with pytest.raises(RuntimeError):
        simulate(ac_fixture(pin=False), control("preamp_ac"), tmp_path)


# CAL FIXTURE
# Output 1 mV in cal mode, stepping by the leak when DQ drops, then a 1 ns ramp to -150 mV
# at release and +150 mV once DQ returns high.
def cal_fixture(leak=0.002, pad=True, undershoot=False):
    release = "41n -0.165 42n -0.15" if undershoot else "41n -0.15"
    lines = [
        "vdd vdd 0 1.8",
        "vpad pad 0 PWL(0 1.8 20n 1.8 20.08n 0.72 60n 0.72 60.08n 1.8)" if pad else "",
        f"vop outp 0 PWL(0 0.001 20n 0.001 20.1n {0.001 + leak} 40n {0.001 + leak} {release} 60n -0.15 60.1n 0.15)",
        "von outn 0 0",
    ]
    return "\n".join(lines)


@pytest.mark.parametrize("leak", [0.002, -0.002])
def test_cal_known_levels(tmp_path, leak):
    got = simulate(cal_fixture(leak=leak), control("preamp_cal"), tmp_path)
    assert got["cal_leak_mv"] == pytest.approx(2.0, rel=1e-3)
    assert got["cal_out_mv"] == pytest.approx(1.0, rel=1e-3)
    assert got["cal_restored_gain"] == pytest.approx(0.3 / 1.08, rel=1e-3)
    start = 0.001 + leak
    expected = (start - (-0.15 + 0.006)) / (start + 0.15)
    assert got["cal_release_ns"] == pytest.approx(expected, rel=0.01)


def test_cal_release_waits_for_undershoot(tmp_path):
    got = simulate(cal_fixture(undershoot=True), control("preamp_cal"), tmp_path)
    assert got["cal_release_ns"] == pytest.approx(1.6, rel=0.01)


def test_cal_missing_pad_fails(tmp_path):
    with pytest.raises(RuntimeError):
        simulate(cal_fixture(pad=False), control("preamp_cal"), tmp_path)
