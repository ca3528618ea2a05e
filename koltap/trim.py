"""Sampling-phase trim: the clock path's delay at each code, and the code for a target instant."""

import os
from pathlib import Path

import numpy

from koltap import delay_loop, ngspice
from koltap.deck import ckb_loads, clock_path

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "build" / "channel" / "channel.sp"
LEVELS = [ROOT / "circuits" / "top" / "clock_section.sp"]
UI = 500e-12
PERIOD = 1e-9              # WCK
CODES = 64
BITS = 6
# Hold of a code by the bits changed into it (none for the first code). From a 4 ns sweep read
# earlier at tt and ff_cold: after one or two bits the last cycle of 2.75 ns reads within 0.35 ps,
# after three or four bits that of 3 ns within 0.5 ps. Five or six bits (codes 16, 32 and 48 in a
# sweep) upset the trim output for about 2.5 ns, with a lost CK pulse and then edges 10 ps off.
HOLDS = (2.75e-9, 2.75e-9, 2.75e-9, 3e-9, 3e-9, 4e-9, 4e-9)
START = 13e-9              # channel, bias and cells settle to 1 ps before the first code
# The trim output's crossing of the measured cycle leads the next code by this much, so the whole
# cycle has left the interpolator before the code changes.
GUARD = UI + 50e-12
# One transient. Two side by side that share code 31 read it 2.49 ps apart at ss_cold (693.23 ps after
# the sweep's 31 code changes, 690.74 ps as the first code of the second run), over OVERLAP_TOLERANCE,
# and a first code held after 33 or 53 ns of settling read 689.68 and 690.03 ps, so the difference is
# the sweep's history, not the second run's start.
PARTS = 1
OVERLAP_TOLERANCE = 2e-12  # a code measured in two transients
EDGE = 80e-12
CODE_EDGE = 50e-12
STEP = "5p"


# DECK
def code_ends(codes, start=START, holds=HOLDS):
    """The time at which each code gives way to the next. The first code is held from time zero."""
    ends, time = [], start
    for index, code in enumerate(codes):
        time += holds[bin(code ^ codes[index - 1]).count("1") if index else 0]
        ends.append(time)
    return ends


def _code_source(bit, codes, vdd):
    """A code bit as a PWL source stepping through 'codes' at the times of code_ends."""
    points = [(0.0, codes[0] >> bit & 1)]
    for change, code in zip(code_ends(codes)[:-1], codes[1:]):
        points += [(change, points[-1][1]), (change + CODE_EDGE, code >> bit & 1)]
    text = " ".join(f"{time:.4e} {level * vdd:.4f}" for time, level in points)
    return f"vph{bit} ph{bit} 0 PWL({text})"


def _wck(vdd, stop):
    """WCK_T and WCK_C from the bench driver. Both start at mid level, because a start at 0 and VDD
    leaves the pair unbalanced for many nanoseconds behind the channel's slow tail."""
    true, complement = [(0.0, 0.5)], [(0.0, 0.5)]
    time = 0.3e-9
    level = 1
    while time < stop:
        for wave, value in ((true, level), (complement, 1 - level)):
            wave += [(time, wave[-1][1]), (time + EDGE, value)]
        time += PERIOD / 2
        level = 1 - level
    return tuple(" ".join(f"{point:.4e} {value * vdd:.4f}" for point, value in wave) for wave in (true, complement))


def deck(vdd, vctrl, codes, folder):
    """The clock path from the WCK bench driver through the channel to CK and CKB, with the
    receive bit's clock loads, the code stepped through 'codes'."""
    for code in codes:
        if not 0 <= code < CODES:
            raise ValueError(f"trim code {code} is outside 0..{CODES - 1}")
    stop = code_ends(codes)[-1] + PERIOD / 2
    wck, wckc = _wck(vdd, stop)
    lines = [
        "koltap clock path and phase trim",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        *[f'.include "{level}"' for level in LEVELS],
        f'.include "{CHANNEL}"',
        ".option klu",
        "",
        "* SUPPLIES AND BIAS",
        "* The reference currents, the held vctrl and the codes are ideal sources. Vctrl is held at the",
        "* loop's lock, as the lane's read holds it on the filter capacitor.",
        f"vdd vdd 0 {vdd:.4f}",
        f"vctrl vctrl 0 {vctrl:.5f}",
        "ibias_dly vdd ibias_dly 20u",
        "ibias_crx vdd ibias_crx 20u",
        "xbias nbias ibias_dly vdd 0 cgm_bias",
        *[_code_source(bit, list(codes), vdd) for bit in range(BITS)],
        "",
        "* WCK FROM THE DRAM BENCH",
        f"vwckt wckt_src 0 PWL({wck})",
        f"vwckc wckc_src 0 PWL({wckc})",
        "rwckt wckt_src wck_far_p 40",
        "rwckc wckc_src wck_far_n 40",
        "cwck_far_p wck_far_p 0 250f",
        "cwck_far_n wck_far_n 0 250f",
        "xwck wckp wckn wck_far_p wck_far_n channel_wck",
        "",
        "* CLOCK PATH AS IN THE RECEIVE BIT",
        *clock_path(BITS),
        "",
        "* CLOCK LOADS",
        "* Even and error samplers and the retime latch on CK, the odd sampler and the deserialisers",
        "* on CKB. Their data inputs sit 10 mV apart at the combiner's common mode.",
        f"vdata datap 0 {vdd - 0.39:.4f}",
        f"vrefcm refcm 0 {vdd - 0.4:.4f}",
        "xeven datap refcm refcm refcm ck evenq evenqb vdd 0 sampler",
        "xerror datap refcm refcm refcm ck errq errqb vdd 0 sampler",
        "xodd datap refcm refcm refcm ckb oddq oddqb vdd 0 sampler",
        "xretime oddq ck oddrt vdd 0 retime_latch",
        "* The deserialisers and their load cell are each one CKB input inverter and its load, which",
        "* leaves out about 300 devices that load neither CK nor CKB.",
        *ckb_loads(),
        "",
        "* The varactor model overflows in the first Newton steps from zero, so the CML nodes start at",
        "* their common mode.",
        ".nodeset " + " ".join(f"v(xcsec.{side}{index})={vdd - 0.4:.3f}" for index in range(1, delay_loop.cells_in(LEVELS[0]) + 1)
                               for side in "ab")
        + f" v(crxp)={vdd - 0.4:.3f} v(crxn)={vdd - 0.4:.3f} v(csecp)={vdd - 0.4:.3f} v(csecn)={vdd - 0.4:.3f}",
        "",
        ".save v(wckp) v(wckn) v(csecp) v(csecn) v(ck) v(ckb)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP} {stop:.4e}",
        "rusage totcputime",
        f"wrdata {Path(folder) / 'trim.txt'} v(wckp) v(wckn) v(csecp) v(csecn) v(ck) v(ckb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ANALYSIS
def _rising(time, volts, level):
    above = volts >= level
    index = numpy.flatnonzero(~above[:-1] & above[1:])
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def _falling(time, volts, level):
    return _rising(time, -volts, -level)


def _columns(columns, names):
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"the waveform lacks {', '.join(missing)}")
    time = numpy.asarray(columns["time"], float)
    waves = {name: numpy.asarray(columns[name], float) for name in names}
    if time.ndim != 1 or len(time) < 3 or numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time must be one-dimensional and rise")
    for name, wave in waves.items():
        if wave.shape != time.shape or not numpy.all(numpy.isfinite(wave)):
            raise ValueError(f"{name} is not a finite waveform on the time axis")
    return time, waves


def analyse(columns, codes, vdd, ends=None, period=PERIOD, guard=GUARD):
    """Per code: delay from the WCK pad crossing to the CK rising crossing, delay from the trim
    output's crossing to CK (converter and inverter), CK high time and CK to CKB spacing.

    Each code is measured on the last cycle that leaves the trim output 'guard' before the next code,
    because a change of every bit disturbs the trim output for over a nanosecond. CK can follow WCK by
    more than a period at the late codes, so the delay is taken from the latest WCK crossing before
    the CK edge and then unwrapped along the codes, whose steps are far below half a period. The
    first code's delay lies within one period."""
    time, waves = _columns(columns, ["v(wckp)", "v(wckn)", "v(csecp)", "v(csecn)", "v(ck)", "v(ckb)"])
    wck = _rising(time, waves["v(wckp)"] - waves["v(wckn)"], 0.0)
    trim = _rising(time, waves["v(csecp)"] - waves["v(csecn)"], 0.0)
    ck_rise = _rising(time, waves["v(ck)"], vdd / 2)
    ck_fall = _falling(time, waves["v(ck)"], vdd / 2)
    ckb_rise = _rising(time, waves["v(ckb)"], vdd / 2)
    ends = code_ends(list(codes)) if ends is None else list(ends)
    if len(ends) != len(codes):
        raise ValueError(f"{len(ends)} code ends for {len(codes)} codes")
    result = {"delay": [], "converter": [], "high": [], "spacing": []}
    for index, change in enumerate(ends):
        if change - guard - period < (ends[index - 1] if index else 0.0):
            raise ValueError(f"code window {index} leaves no whole period before the guard")
        if change > time[-1]:
            raise ValueError(f"the run ends before code window {index} does")
        entry = trim[(trim >= change - guard - period) & (trim < change - guard)]
        if entry.size != 1:
            raise ValueError(f"code window {index} holds {entry.size} trim output crossings where one is expected")
        after = ck_rise[ck_rise > entry[0]]
        if not after.size or after[0] - entry[0] >= period:
            raise ValueError(f"no CK rising edge within a period of the trim output's crossing at {entry[0]:.4e} s")
        edge = after[0]
        pad = wck[(wck < edge) & (wck >= edge - period)]
        fall = ck_fall[ck_fall > edge]
        odd = ckb_rise[ckb_rise > edge]
        if not pad.size:
            raise ValueError(f"no WCK rising crossing within a period before the CK edge at {edge:.4e} s")
        if not fall.size or not odd.size:
            raise ValueError(f"the clock path has no complete cycle after {edge:.4e} s")
        converter = edge - entry[0]
        if max(fall[0], odd[0]) - converter >= change:
            raise ValueError(f"the cycle measured for code window {index} runs into the next code")
        result["delay"].append(edge - pad[-1])
        result["converter"].append(converter)
        result["high"].append(fall[0] - edge)
        result["spacing"].append(odd[0] - edge)
    result = {name: numpy.array(values) for name, values in result.items()}
    result["delay"] = unwrap(result["delay"], period)
    return result


def unwrap(delays, period=PERIOD):
    """Delays known within a period, each moved by whole periods to lie within half a period of the one before."""
    delays = numpy.array(delays, float)
    for index in range(1, delays.size):
        delays[index] -= period * numpy.round((delays[index] - delays[index - 1]) / period)
    return delays


def trim_figures(delays):
    """Range, largest and least step of a code sweep in code order, and whether every step rises."""
    delays = numpy.asarray(delays, float)
    if delays.ndim != 1 or delays.size < 2 or not numpy.all(numpy.isfinite(delays)):
        raise ValueError("the sweep needs two finite delays or more")
    steps = numpy.diff(delays)
    return {"range": float(delays[-1] - delays[0]), "step_max": float(steps.max()),
            "step_min": float(steps.min()), "monotonic": bool(numpy.all(steps > 0))}


def measure_delays(vdd, vctrl, folder, codes=range(CODES)):
    """Delay from the WCK pad's rising crossing to CK's rising crossing for each code, by one
    transient with the code stepped, under signoff's header and netlist at its corner.

    Returns a dict of code to delay in seconds, with the run's full analysis under 'analysis'."""
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError("the codes must be distinct and at least one")
    if not CHANNEL.is_file():
        raise RuntimeError(f"no channel netlist {CHANNEL}: run make channel")
    ngspice.header(), ngspice.netlist()
    folder = Path(folder)
    ngspice.run(deck(vdd, vctrl, codes, folder), folder, "trim")
    result = analyse(ngspice.read_wrdata(folder / "trim.txt"), codes, vdd)
    delays = {code: float(delay) for code, delay in zip(codes, result["delay"])}
    return delays, result


def split(codes, parts=PARTS):
    """Codes in runs of nearly equal length, each run starting on the last code of the one before, so
    that every step between adjacent codes lies inside one run.

    A shared code is moved by up to two places to one that differs from the code before it in the
    fewest bits, because its first run measures it after that change and the next run as its first
    code, and the two must agree."""
    codes = list(codes)
    if parts < 1 or len(codes) < 3 * parts:
        raise ValueError(f"{len(codes)} codes cannot make {parts} overlapping runs")
    bounds = list(numpy.linspace(0, len(codes) - 1, parts + 1).round().astype(int))
    for place in range(1, parts):
        nearby = range(max(bounds[place] - 2, bounds[place - 1] + 2), min(bounds[place] + 3, len(codes) - 2))
        bounds[place] = min(nearby, key=lambda index: (bin(codes[index] ^ codes[index - 1]).count("1"),
                                                       abs(index - bounds[place])))
    return [codes[bounds[index]:bounds[index + 1] + 1] for index in range(parts)]


def join(runs, period=PERIOD, tolerance=OVERLAP_TOLERANCE):
    """One sweep from the (delays, analysis) of runs made by split, in their order.

    Each run's delays are unwrapped on their own, so a later run is moved by whole periods onto the
    code that it shares with the run before, which must agree within 'tolerance'."""
    if not runs:
        raise ValueError("no trim runs to join")
    delays = dict(runs[0][0])
    result = {name: list(values) for name, values in runs[0][1].items()}
    for run_delays, run_result in runs[1:]:
        codes = list(run_delays)
        shared = codes[0]
        if shared != list(delays)[-1]:
            raise ValueError(f"the run from code {shared} does not start on the last code of the run before")
        shift = period * round((delays[shared] - run_delays[shared]) / period)
        if abs(run_delays[shared] + shift - delays[shared]) > tolerance:
            raise ValueError(f"code {shared} reads {delays[shared] * 1e12:.2f} ps and "
                             f"{(run_delays[shared] + shift) * 1e12:.2f} ps in two runs")
        for index, code in enumerate(codes[1:], start=1):
            delays[code] = run_delays[code] + shift
            result["delay"].append(run_result["delay"][index] + shift)
            for name in ("converter", "high", "spacing"):
                result[name].append(run_result[name][index])
    return delays, {name: numpy.array(values) for name, values in result.items()}


# FIGURES
def sweep_figures(delays, result):
    """Figures of a whole code sweep: reach and steps, path and converter delays, and the CK duty error."""
    codes = sorted(delays)
    if codes != list(range(CODES)):
        raise ValueError(f"the sweep holds {len(codes)} of the {CODES} codes")
    sweep = trim_figures([delays[code] for code in codes])
    figures = {
        "trim_range_ps": sweep["range"] * 1e12,
        "trim_step_max_ps": sweep["step_max"] * 1e12,
        "trim_step_min_ps": sweep["step_min"] * 1e12,
        "trim_monotonic": 1.0 if sweep["monotonic"] else 0.0,
        "path_delay_min_ps": result["delay"].min() * 1e12,
        "path_delay_max_ps": result["delay"].max() * 1e12,
        "converter_delay_min_ps": result["converter"].min() * 1e12,
        "converter_delay_max_ps": result["converter"].max() * 1e12,
        "ck_high_error_ps": numpy.abs(result["high"] - UI).max() * 1e12,
        "ckb_spacing_error_ps": numpy.abs(result["spacing"] - UI).max() * 1e12,
    }
    figures["duty_error_ps"] = max(figures["ck_high_error_ps"], figures["ckb_spacing_error_ps"])
    for code in codes:
        figures[f"delay_code{code}_ps"] = delays[code] * 1e12
    return figures
