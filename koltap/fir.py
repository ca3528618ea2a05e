import os
import re
import sys
from pathlib import Path

import numpy

from koltap import delay_loop, measure_delay, ngspice

ROOT = Path(__file__).resolve().parents[1]
LEVELS = [ROOT / "circuits/top/delay_line.sp", ROOT / "circuits/top/clock_section.sp",
          ROOT / "circuits/top/rx_bit.sp"]
PERIOD = 2e-9  # bench clock of the delay loop
SETTLE = 4e-9
STOP = 12e-9
F_LOW = 1e6
F_BOOST = 1e9
F_HIGH = 4e9


def boost(frequency, magnitude, real, f_boost=F_BOOST):
    """Response at f_boost over the lowest frequency, in dB, and the signed low-frequency gain.

    The sign comes from the real part at the lowest frequency, where the phase is 0 or 180
    degrees."""
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.asarray(magnitude, dtype=float)
    real = numpy.asarray(real, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or magnitude.shape != frequency.shape or real.shape != frequency.shape:
        raise ValueError("frequency, magnitude and real part must be one-dimensional, equal and at least two long")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(magnitude)) and numpy.all(numpy.isfinite(real))):
        raise ValueError("the response holds a value that is not finite")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and increase")
    if not frequency[0] < f_boost <= frequency[-1]:
        raise ValueError(f"{f_boost:.3g} Hz lies outside the sweep")
    if magnitude[0] <= 0 or abs(abs(real[0]) - magnitude[0]) > 0.01 * magnitude[0]:
        raise ValueError("the lowest frequency is not low enough for a real DC gain")
    at_boost = numpy.exp(numpy.interp(numpy.log(f_boost), numpy.log(frequency), numpy.log(magnitude)))
    dc_gain = float(numpy.sign(real[0]) * magnitude[0])
    return float(20 * numpy.log10(at_boost / magnitude[0])), dc_gain, float(at_boost)


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no data file {path}")
    lines = path.read_text().split("\n")
    header = [name.lower() for name in lines[0].split()]
    if header != [name.lower() for name in names]:
        raise RuntimeError(f"{path}: columns {header}, expected {names}")
    data = numpy.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or len(data) < 2:
        raise RuntimeError(f"{path}: {data.shape} under {len(names)} names")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def _inner_nodes(level, instance):
    nodes = [f"{instance}.{node}" for words in delay_loop.cell_instances(level) for node in words[3:5]
             if node not in ("outp", "outn")]
    if not nodes:
        raise RuntimeError(f"{level} holds no delay_cell between its ports")
    return nodes


def receive_bit(vdd, vctrl, codes, pad, start=None):
    """The receive bit with its bias, static inputs and codes, its DQ input on 'pad' and vctrl held."""
    common_mode = vdd - 0.4
    sections = _inner_nodes(delay_loop.SECTION, "xrx.xline.xsec1") + _inner_nodes(delay_loop.SECTION, "xrx.xline.xsec2")
    sections += _inner_nodes(LEVELS[1], "xrx.xcsec")
    sections += ["xrx.prep", "xrx.pren", "xrx.mainp", "xrx.mainn", "xrx.postp", "xrx.postn"]
    sources = []
    for name in ("cpre", "cmain", "cpost", "coff", "csw"):
        value = codes.get(name, 0)
        sources += [f"v{name}{bit} {name}{bit} 0 dc {vdd if value >> bit & 1 else 0}" for bit in range(6)]
    return [
        "* SUPPLY AND BIAS",
        "vsup vdd 0 {vdd}",
        *[f"i{name} vdd {name} 20u" for name in ("ibias_pre", "ibias_crx", "ibias_comb", "ibias_sw", "ibias_dly")],
        "",
        "* CODES AND STATIC INPUTS",
        *sources,
        "vcal cal 0 0",
        # The trim code only moves the held clock path, so it stays at zero
        *[f"vph{bit} ph{bit} 0 0" for bit in range(6)],
        "vck500 ck500 0 0",
        "vck250 ck250 0 0",
        # WCK is held, so the samplers and deserialisers stay still and load the combiner as inputs
        "vwckp wckp_src 0 {vdd}",
        "rwckp wckp_src wckp 40",
        "vwckn wckn_src 0 0",
        "rwckn wckn_src wckn 40",
        f"vctl vctrl 0 dc {vctrl:.5f}",
        "",
        "* READ BIT",
        f"xrx {pad} wckp wckn vref vctrl nbias cal " + " ".join(
            f"{name}{bit}" for name in ("cpre", "cmain", "cpost", "coff", "csw") for bit in range(6)) +
        " ph0 ph1 ph2 ph3 ph4 ph5 ck500 ck250 ev0 ev1 ev2 ev3 od0 od1 od2 od3 er0 er1 er2 er3"
        " ibias_pre ibias_crx ibias_comb ibias_sw ibias_dly vdd 0 rx_bit",
        # The varactor model's charge overflows in the first Newton steps from zero, so the
        # section nodes start at the CML common mode, or at a solution found before.
        start or ".nodeset " + " ".join(f"v({node})={common_mode:.3f}" for node in sections),
    ]


def _bench(vdd, vctrl, start=None):
    return [ngspice.header(), ngspice.netlist(), *[f".include {level}" for level in LEVELS], "",
            *receive_bit(vdd, vctrl, {"cpre": 63, "cmain": 63, "cpost": 63}, "dq", start)]


def _pod(wave):
    # Bench driver of 40 ohm against the 60 ohm termination to VDDQ, and the pad capacitance
    return [f"vdq dq_src 0 {wave}", "rdq dq_src dq 40", "rterm vdd dq 60", "cpad dq 0 200f"]


def _clock(vdd):
    return f"pulse(0 {vdd} 1n 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})"


def node_voltages(log):
    """Node voltages from the log of an operating point printed with 'print all'."""
    found = {}
    for name, value in re.findall(r"^(\S+) = ([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", log, re.M):
        if "#" in name or name.startswith("@"):
            continue
        found[name[2:-1] if name.startswith("v(") else name] = float(value)
    if not found:
        raise RuntimeError("the log holds no node voltage")
    return found


def starting_point(vdd, vctrl, folder):
    """A .nodeset line holding the whole operating point of the delay bench at its first instant.

    Newton from the CML common mode fails on this bench, and in the gmin stepping that follows
    the varactor model reports a cosh overflow on trial steps. Such reports are accepted here
    only when the stepping completes. Every later run starts from the result and must then
    run clean."""
    lines = ["FIR bench: operating point", *_bench(vdd, vctrl), *_pod(_clock(vdd)), "",
             ".control", "op", "print all", ".endc", ".end"]
    try:
        log = ngspice.run("\n".join(lines) + "\n", folder, "start")
    except RuntimeError:
        log = (Path(folder) / "start.log").read_text()
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        if not errors or any("out of range for cosh" not in line for line in errors):
            raise
        if "gmin stepping completed" not in log and "Source stepping completed" not in log:
            raise
    voltages = node_voltages(log)
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in voltages.items())


def section_delays(vdd, vctrl, folder, name, start):
    """Delays of both sections for the bench clock of the delay loop at a fixed vctrl."""
    lines = ["FIR bench: section delay", *_bench(vdd, vctrl, start), *_pod(_clock(vdd)), "",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 10p {STOP:.4g}",
             "let pre = v(xrx.prep) - v(xrx.pren)",
             "let main = v(xrx.mainp) - v(xrx.mainn)",
             "let post = v(xrx.postp) - v(xrx.postn)",
             "wrdata delay.txt pre main post", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, name)
    wave = read_table(Path(folder) / "delay.txt", ["time", "pre", "main", "post"])
    first = measure_delay.tap_spacing(wave["time"], wave["pre"], wave["main"], SETTLE, STOP - 2 * PERIOD, 0.95e-9)
    second = measure_delay.tap_spacing(wave["time"], wave["main"], wave["post"], SETTLE + 1e-9, STOP - PERIOD, 0.95e-9)
    return first[0], second[0]


def response(vdd, vctrl, folder, start):
    """AC from DQ to the combiner output at vctrl, every tap code at 63."""
    # Half of VDDQ at the source puts DQ at the mid level, 0.7 VDDQ, where the preamp balances.
    lines = ["FIR bench: AC", *_bench(vdd, vctrl, start), *_pod(f"dc {0.5 * vdd:.4f} ac 1"), "",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"ac dec 40 {F_LOW:.3g} {F_HIGH:.3g}",
             "let h = (v(xrx.combp) - v(xrx.combn))/v(dq)",
             "let hmag = abs(h)",
             "let hreal = real(h)",
             "wrdata fir.txt hmag hreal", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "fir_ac")
    table = read_table(Path(folder) / "fir.txt", ["frequency", "hmag", "hreal"])
    return boost(table["frequency"], table["hmag"], table["hreal"])


def main(arguments):
    if arguments:
        raise SystemExit("usage: python -m koltap.fir")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".") / "fir"
    vdd = float(os.environ["SIGNOFF_VDD"])
    vctrl, settle, _, _ = delay_loop.lock(vdd, folder / "lock")
    start = starting_point(vdd, vctrl, folder)
    first, second = section_delays(vdd, vctrl, folder, "delay", start)
    boost_db, dc_gain, gain_1ghz = response(vdd, vctrl, folder, start)
    figures = {
        "boost_db": boost_db,
        "dc_gain": dc_gain,
        "gain_1ghz": gain_1ghz,
        "vctrl_v": vctrl,
        "lock_time_ns": settle * 1e9,
        "sec1_delay_ps": first * 1e12,
        "sec2_delay_ps": second * 1e12,
        "cpu_s": ngspice.cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
