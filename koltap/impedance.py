"""Replica leg sweeps, the ZQ codes from the logic, and the calibrated driver and termination."""

import os
import re
import sys
from pathlib import Path

import numpy

from koltap import ngspice, zq_logic

CODES = 64
TARGET = 240.0  # ohm, one leg and the off-chip ZQ resistor
LEVELS = (0.72, 0.90, 1.26)  # V at the pad
PULLDOWN_LEGS = 6
PULLUP_LEGS = 4
SWEEP = (0.72, 1.26, 0.045)  # V, start stop step, which holds every VDDQ/2 of the corners


def bits(code):
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"a code is a whole number from 0 to {CODES - 1}, not {code}")
    return [int(code) >> bit & 1 for bit in range(6)]


def include(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def code_sources(prefix, code=0):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {{vdd*{level}}}" for bit, level in enumerate(bits(code))]


def set_code(prefix, code, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd * level:g}" for bit, level in enumerate(bits(code))]


def cal(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(6))


# DECKS
# One replica of each leg is stepped through its codes, as the calibration does, so that a
# mismatch sample keeps the same devices at every code.

def range_deck(header, netlist, vdd):
    """Both legs at every code, each leg held at a swept pad level."""
    lines = ["* replica legs over every code", include(header, netlist), "vsup vdd 0 {vdd}", "vlevel level 0 0.9",
             *code_sources("c"), f"xpd pd 0 vdd {cal('c')} vdd 0 pod_leg_pd", "vpd pd level 0",
             f"xpu pu vdd vdd 0 {cal('c')} vdd 0 pod_leg_pu", "vpu level pu 0",
             ".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite", "option numdgt=9"]
    start, stop, step = SWEEP
    for code in range(CODES):
        lines += [*set_code("c", code, vdd), f"dc vlevel {start} {stop} {step}", "wrdata range.txt v(vdd) i(vpd) i(vpu)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def driver_deck(header, netlist, pulldown_code, pullup_code):
    """Six pull-down legs writing a zero, and four pull-up legs as termination, at forced pad levels."""
    lines = ["* calibrated driver and termination", include(header, netlist), "vsup vdd 0 {vdd}",
             "vlevel level 0 0.9", "vdrv level drv 0", "vodt level odt 0",
             *code_sources("d", pulldown_code), *code_sources("u", pullup_code)]
    lines += [f"xpd{leg} drv 0 vdd {cal('d')} vdd 0 pod_leg_pd" for leg in range(PULLDOWN_LEGS)]
    lines += [f"xpu{leg} odt 0 0 vdd {cal('u')} vdd 0 pod_leg_pu" for leg in range(PULLUP_LEGS)]
    lines += [".control", "dc vlevel 0.72 1.26 0.09", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", "wrdata driver.txt v(vdd) i(vdrv) i(vodt)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PERIOD = 40e-9  # comparator clock, one code a period


def comparator_deck(header, netlist, codes, swapped, pullup_code=None):
    """The replica stepped through a few codes, one a clock period, judged by one sampler.

    Kit transmission gates put the replica pad on the sampler's positive input, or on its negative
    input when swapped. Both threshold gates sit at VDDQ/2. Each code is applied a quarter period
    before the sampler's rising clock edge and read near the end of that evaluation.
    """
    direct, exchange = (0, 1) if swapped else (1, 0)
    lines = ["* ZQ replica against its reference through the comparator", include(header, netlist),
             "vsup vdd 0 {vdd}", f"vdirect direct 0 {{vdd*{direct}}}", f"vexchange exchange 0 {{vdd*{exchange}}}",
             f"vsrc src 0 PULSE({{vdd}} 0 {PERIOD / 4:g} 80p 80p {PERIOD / 2 - 80e-12:g} {PERIOD:g})",
             "xckn ck src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xckp ck src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    for bit in range(6):
        levels = [bits(code)[bit] for code in codes]
        points = [f"0 {{vdd*{levels[0]}}}"]
        for index in range(1, len(codes)):
            points += [f"{index * PERIOD + 0.1e-9:g} {{vdd*{levels[index - 1]}}}",
                       f"{index * PERIOD + 0.3e-9:g} {{vdd*{levels[index]}}}"]
        lines.append(f"vc{bit} c{bit} 0 PWL({' '.join(points)})")
    if pullup_code is None:
        lines += [f"xpu zq vdd vdd 0 {cal('c')} vdd 0 pod_leg_pu", f"rzq zq 0 {TARGET}"]
    else:
        lines += [*code_sources("u", pullup_code), f"xpu zq vdd vdd 0 {cal('u')} vdd 0 pod_leg_pu",
                  f"xpd zq 0 vdd {cal('c')} vdd 0 pod_leg_pd"]
    lines.append("xref vh vdd 0 zq_ref")
    for name, source, sink, gate, gateb in (("a", "zq", "inp", "direct", "exchange"), ("b", "vh", "inn", "direct", "exchange"),
                                            ("c", "vh", "inp", "exchange", "direct"), ("d", "zq", "inn", "exchange", "direct")):
        lines += [f"xt{name}n {sink} {gate} {source} 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"xt{name}p {sink} {gateb} {source} vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    lines.append("xcmp inp inn vh vh ck q qb vdd 0 sampler")
    stop = len(codes) * PERIOD
    lines += [".control", f"tran 20p {stop:g} 0 20p", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "wrdata compare.txt v(vdd) v(q)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING

def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by name.

    A file that appendwrite made holds one block a run, each under its own name line, and the
    blocks are joined in order.
    """
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no data file {path}")
    names, rows = None, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if names is not None and fields[1:] != names[1:]:
                raise RuntimeError(f"{path}: blocks with different columns")
            names = fields
    if names is None or not rows or any(len(row) != len(names) for row in rows):
        raise RuntimeError(f"{path}: no columns, or rows that do not match {names}")
    data = numpy.array(rows)
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def leg_ohms(level, current, supply, pull):
    """Leg resistance from the pad level and the current that leaves the pad source."""
    level, current = numpy.asarray(level, float), numpy.asarray(current, float)
    if pull not in ("down", "up"):
        raise ValueError(f"pull is 'down' or 'up', not {pull!r}")
    if not numpy.all(numpy.isfinite(current)) or numpy.any(current <= 0):
        raise ValueError("a leg must carry current out of its pad source (down) or into it (up)")
    across = level if pull == "down" else supply - level
    if numpy.any(across <= 0):
        raise ValueError("the leg has no voltage across it")
    return across / current


def nearest_code(ohms, target=TARGET):
    ohms = numpy.asarray(ohms, float)
    if ohms.shape != (CODES,) or not numpy.all(numpy.isfinite(ohms)):
        raise ValueError(f"need {CODES} finite resistances, one per code")
    if not (numpy.all(numpy.diff(ohms) < 0)):
        raise ValueError("leg resistance must fall with every code step")
    return int(numpy.argmin(numpy.abs(ohms - target)))


def spare(code):
    return min(code, CODES - 1 - code)


def spread(ohms_by_level, target):
    """Least and greatest resistance over the pad levels, and the worst error against target in per cent."""
    ohms = numpy.asarray(list(ohms_by_level), float)
    if ohms.size == 0 or not numpy.all(numpy.isfinite(ohms)) or numpy.any(ohms <= 0):
        raise ValueError("need positive finite resistances")
    worst = ohms[numpy.argmax(numpy.abs(ohms - target))]
    return float(ohms.min()), float(ohms.max()), float(100 * (worst / target - 1))


# BENCHES

def leg_range(folder, header, netlist, vdd):
    ngspice.run(range_deck(header, netlist, vdd), folder, "range")
    data = table(Path(folder) / "range.txt")
    points = len(data["v-sweep"]) // CODES
    if points * CODES != len(data["v-sweep"]):
        raise RuntimeError(f"the range sweep holds {len(data['v-sweep'])} points, not a whole number per code")
    level, supply = data["v-sweep"][:points], float(numpy.median(data["v(vdd)"]))
    half = supply / 2
    figures = {}
    for pull, probe in (("pd", "i(vpd)"), ("pu", "i(vpu)")):
        current = -data[probe].reshape(CODES, points)
        at = numpy.array([numpy.interp([half, *LEVELS], level, leg_ohms(level, row, supply, "down" if pull == "pd" else "up"))
                          for row in current])
        code = nearest_code(at[:, 0])
        low, high, worst = spread(at[code, 1:], at[code, 0])
        figures |= {f"{pull}_cal_code": code, f"{pull}_spare_lsb": spare(code),
                    f"{pull}_cal_error_pct": 100 * (at[code, 0] / TARGET - 1),
                    f"{pull}_level_spread_pct": worst, f"{pull}_ohm_code0": at[0, 0], f"{pull}_ohm_code63": at[-1, 0]}
    figures["leg_ohm_error_pct"] = max(abs(figures["pd_cal_error_pct"]), abs(figures["pu_cal_error_pct"]))
    figures["leg_level_spread_pct"] = max(abs(figures["pd_level_spread_pct"]), abs(figures["pu_level_spread_pct"]))
    return figures


def require_sampler(netlist):
    """The ZQ comparator is the kit sampler, so a netlist without it cannot calibrate."""
    path = Path(netlist)
    if not path.is_file():
        raise RuntimeError(f"no netlist {path}")
    if not re.search(r"^\s*\.subckt\s+sampler\s", path.read_text(), re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"{path} holds no sampler subcircuit to serve as the ZQ comparator")


def sampler_judge(folder, header, netlist):
    """Comparator q at each code of a window, from one comparator deck a window."""
    runs = []

    def judge(select, swap, codes, pullup_code):
        runs.append(codes)
        part = Path(folder) / f"{'pulldown' if select else 'pullup'}_{'swapped' if swap else 'direct'}_{len(runs)}"
        ngspice.run(comparator_deck(header, netlist, codes, bool(swap), pullup_code if select else None), part, "compare")
        data = ngspice.read_wrdata(part / "compare.txt")
        supply = float(data["v(vdd)"][-1])
        read = numpy.interp((numpy.arange(len(codes)) + 0.72) * PERIOD, data["time"], data["v(q)"])
        return [bool(level > supply / 2) for level in read]

    return judge


def logic_codes(folder, header, netlist, vdd):
    """Pull-up and pull-down codes from the ZQ logic stepped against the sampler's decisions."""
    require_sampler(netlist)
    result = zq_logic.search(Path(folder), sampler_judge(folder, header, netlist))
    if not result["done"]:
        reason = "open resistor" if result["fail_open"] else "shorted resistor" if result["fail_short"] else "pull-down search"
        raise RuntimeError(f"the ZQ logic failed: {reason}")
    return result


def calibrate(folder, header, netlist, vdd):
    codes, codes_cpu = ngspice.timed(logic_codes, folder, header, netlist, vdd)
    pullup, pulldown = codes["pu"], codes["pd"]

    ngspice.run(driver_deck(header, netlist, pulldown, pullup), folder, "driver")
    data = table(Path(folder) / "driver.txt")
    level, supply = data["v-sweep"], float(numpy.median(data["v(vdd)"]))
    driver = numpy.interp(LEVELS, level, leg_ohms(level, data["i(vdrv)"], supply, "down"))
    odt = numpy.interp(LEVELS, level, leg_ohms(level, -data["i(vodt)"], supply, "up"))
    driver_min, driver_max, driver_worst = spread(driver, TARGET / PULLDOWN_LEGS)
    odt_min, odt_max, odt_worst = spread(odt, TARGET / PULLUP_LEGS)
    return {"pu_code": pullup, "pu_code_direct": codes["pu_direct"], "pu_code_swapped": codes["pu_swapped"],
            "pd_code": pulldown, "pd_code_direct": codes["pd_direct"], "pd_code_swapped": codes["pd_swapped"],
            "driver_ohm_min": driver_min, "driver_ohm_max": driver_max, "driver_error_pct": driver_worst,
            "odt_ohm_min": odt_min, "odt_ohm_max": odt_max, "odt_error_pct": odt_worst,
            "logic_runs": codes["logic_runs"], "judged_codes": codes["judged_codes"], "codes_cpu_s": codes_cpu,
            "cpu_s": ngspice.cpu_seconds()}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("range", "calibrate"):
        raise SystemExit("usage: python -m koltap.impedance range|calibrate")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not numpy.isfinite(vdd):
        raise SystemExit("SIGNOFF_VDD is not set: run this under signoff")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ngspice.header(), ngspice.netlist()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    bench = leg_range if arguments[0] == "range" else calibrate
    for name, value in bench(folder, header, netlist, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
