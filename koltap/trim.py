"""Sampling-phase trim: the clock path's delay at each code, and the code for a target instant."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy

from koltap import delay_loop, handoff, ngspice
from koltap.deck import BENCH_CLOCK_EDGE, CHANNEL, WORD_PHASE, bench_clock, ckb_loads, clock_path

ROOT = Path(__file__).resolve().parent.parent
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
START = 13e-9              # the first code reads within 0.7 ps of its value 30 ns later
# The trim output's crossing of the measured cycle leads the next code by this much, so the whole
# cycle has left the interpolator before the code changes.
GUARD = UI + 50e-12
SEGMENT = 16               # codes between two taps of the interpolator
# The sweep runs in parts that share the first code of a segment. A code's delay depends on the
# history of the unit pairs that it leaves without current, whose sources float, so every part after
# the first starts like the sweep on its first code, then steps through the segment change before the
# shared code and into the code before it. At ss_cold the shared codes 16, 32 and 48 then read 0.74,
# 0.06 and 0.30 ps apart. Replaying only the code before left 1.2 to 2.3 ps (1.6 ps with a start
# 15 ns longer), and inside a segment 3.3 ps at code 31 (1.5 ps after eight replayed codes).
PARTS = 4
OVERLAP_TOLERANCE = 2e-12  # a code measured in two transients
EDGE = 80e-12
CODE_EDGE = 50e-12
# Against 5 ps, a largest step of 10 ps reads codes 16 to 32 0.26 to 0.40 ps later, their steps
# within 0.09 ps and the converter delay, high time and CKB spacing within 0.1 ps, for 27 % less CPU
# (15 ps: 0.8 ps later for 35 % less).
STEP = "10p"

# WCK
WCK_RISE = 0.3e-9 + EDGE / 2  # middle of the first rising WCK_T edge at the bench driver
# Source to pad through the WCK channel, 7.8170 to 7.8173 ns over the four corners. The word clock
# and the data are placed from it before the run, and the run checks the word clock's phase.
WCK_FLIGHT = 7.817e-9
WORD_PHASE_TOLERANCE = 5e-12

# HAND-OFF
# The deserialisers' word outputs are checked about ck250 at the trim's first and last code, each held
# for HANDOFF_SPAN beyond the clock's settling, so that at least four word loads fall into the span.
HANDOFF_CODES = {"first": 0, "last": CODES - 1}
# The load cell's strobe flop changes from CKB to CK at the top bit, where ck250's edges come nearest it
SWITCH_CODES = {"below": CODES // 2 - 1, "above": CODES // 2}
STROBE_COLUMNS = ["v(ck250)", "v(xload.lclk)", "v(xload.lclkb)"]
HANDOFF_SPAN = 4 * handoff.WORD + 1e-9
# At the first code the strobe flops start from the operating point and may load once out of turn
# while CK starts, so the span starts one word after the WCK reaches the pad.
FIRST_SETTLE = handoff.WORD
# CK's delay from the WCK pad crossing at the first and last code over the four corners in the one-run
# sweeps. The data's bit centres sit in the middle, so every corner samples them about 150 ps from a
# bit boundary. Data toggles only in the hand-off spans and holds a one elsewhere; at ss_cold the
# toggling moves codes 0 and 63 by -0.27 and +0.38 ps against held data.
CK_DELAY_SPAN = {"first": (171e-12, 373e-12), "last": (871e-12, 1070e-12)}


# PARTS
@dataclass(frozen=True)
class Part:
    """Codes that one transient steps through. The leading 'replayed' codes only repeat the history
    of the first measured code, which the part before measures too."""
    codes: tuple
    replayed: int = 0
    handoff: tuple = ()

    @property
    def measured(self):
        return self.codes[self.replayed:]


def split(codes, parts=PARTS):
    """Codes in runs of nearly equal length, each run starting on the last code of the one before, so
    that every step between adjacent codes lies inside one run. A shared code is moved to the
    nearest code in reach that starts a segment of the trim."""
    codes = list(codes)
    if parts < 1 or len(codes) < 3 * parts:
        raise ValueError(f"{len(codes)} codes cannot make {parts} overlapping runs")
    bounds = list(numpy.linspace(0, len(codes) - 1, parts + 1).round().astype(int))
    reach = len(codes) // (2 * parts)
    for place in range(1, parts):
        nearby = range(max(bounds[place] - reach, bounds[place - 1] + 2), min(bounds[place] + reach + 1, len(codes) - 2))
        starts = [index for index in nearby if codes[index] // SEGMENT != codes[index - 1] // SEGMENT]
        if starts:
            bounds[place] = min(starts, key=lambda index: abs(index - bounds[place]))
    return [codes[bounds[index]:bounds[index + 1] + 1] for index in range(parts)]


def parts(codes=range(CODES), parts=PARTS):
    """The sweep's transients. Every part after the first measures first the code that the part
    before ends on, after replaying the sweep's first code, the two codes about the last segment
    change before the shared code and the code before it. The part that starts the sweep on code 0
    carries the first hand-off span, and the part that ends it on the last code the last span."""
    codes = list(codes)
    if len(set(codes)) != len(codes):
        raise ValueError("the codes must be distinct")
    runs = split(codes, parts)
    found = []
    for index, run in enumerate(runs):
        lead = []
        if index:
            place = codes.index(run[0])
            changes = [at for at in range(1, place) if codes[at] // SEGMENT != codes[at - 1] // SEGMENT]
            for code in [codes[0], *(codes[changes[-1] - 1:changes[-1] + 1] if changes else []), codes[place - 1]]:
                if code not in lead:
                    lead.append(code)
        spans = []
        if index == 0 and run[0] == HANDOFF_CODES["first"]:
            spans.append("first")
        if index == len(runs) - 1 and run[-1] == HANDOFF_CODES["last"]:
            spans.append("last")
        found.append(Part(tuple(lead + run), len(lead), tuple(spans)))
    return found


# SCHEDULE
def code_ends(codes, start=START, holds=HOLDS, tail=0.0):
    """The time at which each code gives way to the next. The first code is held from time zero, and
    the last one 'tail' longer than its change needs."""
    ends, time = [], start
    for index, code in enumerate(codes):
        time += holds[bin(code ^ codes[index - 1]).count("1") if index else 0]
        ends.append(time)
    ends[-1] += tail
    return ends


def schedule(part):
    """Code ends of a part, with the hand-off spans added to its first and last code."""
    start = START
    if "first" in part.handoff:
        start = max(START, WCK_RISE + WCK_FLIGHT + FIRST_SETTLE + HANDOFF_SPAN - HOLDS[0])
    return code_ends(list(part.codes), start, HOLDS, HANDOFF_SPAN if "last" in part.handoff else 0.0)


def spans(part):
    """(name, start, end) of each hand-off span of a part: the words are checked between start and end."""
    ends = schedule(part)
    found = []
    for name in part.handoff:
        if name == "first":
            found.append((name, WCK_RISE + WCK_FLIGHT + FIRST_SETTLE, ends[0]))
        else:
            found.append((name, ends[-1] - HANDOFF_SPAN, ends[-1]))
    return found


# DECK
def _code_source(bit, codes, ends, vdd):
    """A code bit as a PWL source stepping through 'codes' at the times 'ends'."""
    points = [(0.0, codes[0] >> bit & 1)]
    for change, code in zip(ends[:-1], codes[1:]):
        points += [(change, points[-1][1]), (change + CODE_EDGE, code >> bit & 1)]
    text = " ".join(f"{time:.4e} {level * vdd:.4f}" for time, level in points)
    return f"vph{bit} ph{bit} 0 PWL({text})"


def _wck(vdd, stop):
    """WCK_T and WCK_C from the bench driver. Both start at mid level and take their low half a
    quarter period before the first rising edge, so that the start leaves no net charge in the
    channel's slow tail. Started at mid level straight into the first edge, the pair held CK 2.3 ps
    (ss_cold) and 3.6 ps (ff_cold) late at 13.5 ns."""
    true, complement = [(0.0, 0.5)], [(0.0, 0.5)]
    first = WCK_RISE - EDGE / 2
    for wave, value in ((true, 0), (complement, 1)):
        wave += [(first - PERIOD / 4, 0.5), (first - PERIOD / 4 + EDGE, value)]
    time, level = first, 1
    while time < stop:
        for wave, value in ((true, level), (complement, 1 - level)):
            wave += [(time, wave[-1][1]), (time + EDGE, value)]
        time += PERIOD / 2
        level = 1 - level
    return tuple(" ".join(f"{point:.4e} {value * vdd:.4f}" for point, value in wave) for wave in (true, complement))


def _word_clock_delay():
    """ck250's source delay that puts its rising crossing WORD_PHASE after a WCK pad crossing."""
    return (WCK_RISE + WCK_FLIGHT + WORD_PHASE - BENCH_CLOCK_EDGE / 2) % handoff.WORD


def _data_windows(part):
    """(start, end, source bit centre) of the data in each hand-off span. The data toggles from the
    WCK's arrival at the pad for the first code and from the code change for the last code."""
    ends = schedule(part)
    pad = WCK_RISE + WCK_FLIGHT
    windows = []
    for name, _, end in spans(part):
        start = pad if name == "first" else ends[-2] if len(ends) > 1 else pad
        centre = pad + sum(CK_DELAY_SPAN[name]) / 2 - handoff.DATA_LEAD
        windows.append((start, end, centre))
    return windows


def _back_end(vdd, part, stop):
    return ["* WORD CLOCK",
            "* Placed before the run from the WCK source and the channel's flight",
            *[line.replace("{vdd}", f"{vdd:.4f}") for line in bench_clock("ck250", handoff.WORD, _word_clock_delay())],
            "",
            "* DATA",
            "* PRBS7 at 2 Gb/s in the hand-off spans, a one elsewhere, 100 mVppd with 60 ps edges through the",
            "* combiner's 520 ohm load and the 40 fF of its drains and wire",
            *handoff.data_lines(vdd, _data_windows(part), stop),
            "",
            "* RECEIVE BIT BACK END",
            *handoff.back_end(f"ph{BITS - 1}")]


def _clock_loads(vdd, stop):
    """The samplers, retime latch and load cell, and each deserialiser as its CKB input inverter. In a
    part with no hand-off span the whole deserialisers and load cell cost 85 % more CPU a step and move
    no code's delay, converter delay, high time or CKB spacing by more than 0.02 ps (ss_cold, codes 16
    to 32). The load cell stays whole for the strobe's margins at the top bit's change."""
    return ["* WORD CLOCK",
            *[line.replace("{vdd}", f"{vdd:.4f}") for line in bench_clock("ck250", handoff.WORD, _word_clock_delay())],
            "",
            "* CLOCK LOADS",
            "* The data holds a one. The deserialisers are each one CKB input inverter and its load, which",
            "* leaves out about 100 devices each that load neither CK nor CKB, and the word clock drives none.",
            *handoff.data_lines(vdd, [], stop),
            *handoff.back_end(f"ph{BITS - 1}")[:5],
            *[line for line in ckb_loads() if not line.split()[0].endswith(("load", "loadp", "loadn"))]]


def deck(vdd, vctrl, part, folder):
    """The clock path from the WCK bench driver through the channel to CK and CKB, with the receive
    bit's samplers, deserialisers and load cell on them, the code stepped through the part's codes."""
    codes = list(part.codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError("the codes must be distinct and at least one")
    for code in codes:
        if not 0 <= code < CODES:
            raise ValueError(f"trim code {code} is outside 0..{CODES - 1}")
    ends = schedule(part)
    stop = ends[-1] + PERIOD / 2
    wck, wckc = _wck(vdd, stop)
    columns = ["v(wckp)", "v(wckn)", "v(csecp)", "v(csecn)", "v(ck)", "v(ckb)"]
    if not part.handoff:
        columns += STROBE_COLUMNS
    saved = columns + [name for name in handoff.COLUMNS if name not in columns] if part.handoff else columns
    text = [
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
        *[_code_source(bit, codes, ends, vdd) for bit in range(BITS)],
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
        *(_back_end(vdd, part, stop) if part.handoff else _clock_loads(vdd, stop)),
        "",
        "* The varactor model overflows in the first Newton steps from zero, so the CML nodes start at",
        "* their common mode.",
        ".nodeset " + " ".join(f"v(xcsec.{side}{index})={vdd - 0.4:.3f}" for index in range(1, delay_loop.cells_in(LEVELS[0]) + 1)
                               for side in "ab")
        + f" v(crxp)={vdd - 0.4:.3f} v(crxn)={vdd - 0.4:.3f} v(csecp)={vdd - 0.4:.3f} v(csecn)={vdd - 0.4:.3f}",
        "",
        ".save " + " ".join(saved),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP} {stop:.4e}",
        "rusage totcputime",
        f"wrdata {Path(folder) / 'trim.txt'} {' '.join(columns)}",
        *([f"wrdata {Path(folder) / handoff.WAVES} {' '.join(handoff.COLUMNS)}"] if part.handoff else []),
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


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


def measure_part(vdd, vctrl, folder, part):
    """Delay from the WCK pad's rising crossing to CK's rising crossing at each of a part's codes, by
    one transient under signoff's header and netlist at its corner, with the hand-off figures of the
    spans that the part carries.

    Returns a dict with the part, its measured codes' delays by code, their analysis ('sweep'), the
    replayed codes' delays and the hand-off figures by span name."""
    if not CHANNEL.is_file():
        raise RuntimeError(f"no channel netlist {CHANNEL}: run make channel")
    ngspice.header(), ngspice.netlist()
    folder = Path(folder)
    ngspice.run(deck(vdd, vctrl, part, folder), folder, "trim")
    result = analyse(ngspice.read_wrdata(folder / "trim.txt"), part.codes, vdd, ends=schedule(part))
    kept = slice(part.replayed, None)
    found = {"part": part,
             "delays": {code: float(delay) for code, delay in zip(part.measured, result["delay"][kept])},
             "sweep": {name: [float(value) for value in values[kept]] for name, values in result.items()},
             "replayed": {code: float(delay) for code, delay in zip(part.codes[:part.replayed], result["delay"])},
             "handoff": {}, "strobe": {}}
    if not part.handoff:
        waves = ngspice.read_wrdata(folder / "trim.txt")
        ends = schedule(part)
        for name, code in SWITCH_CODES.items():
            if code in part.measured:
                end = ends[part.codes.index(code)]
                found["strobe"][name] = strobe_margins(waves, vdd, code >= CODES // 2, end - GUARD - PERIOD, end)
    if part.handoff:
        waves = ngspice.read_wrdata(folder / handoff.WAVES)
        for name, start, end in spans(part):
            figures = handoff.analyse(waves, HANDOFF_CODES[name] >= CODES // 2, settle=start, stop=end)
            figures["word_phase_ps"] = 1e12 * handoff.word_phase(waves, start, end)
            if abs(figures["word_phase_ps"] * 1e-12 - WORD_PHASE) > WORD_PHASE_TOLERANCE:
                raise ValueError(f"ck250 rises {figures['word_phase_ps']:.1f} ps after the WCK pad crossing, "
                                 f"not {WORD_PHASE * 1e12:.0f} ps: the WCK flight has moved")
            found["handoff"][name] = figures
    return found


def join(runs, period=PERIOD, tolerance=OVERLAP_TOLERANCE):
    """One sweep (delays by code, and the analysis of every code) from the results of measure_part in
    the order of their parts.

    Each part's delays are unwrapped on their own, so a later part is moved by whole periods onto the
    code that it shares with the part before, which must agree within 'tolerance'."""
    if not runs:
        raise ValueError("no trim runs to join")
    delays = dict(runs[0]["delays"])
    result = {name: list(values) for name, values in runs[0]["sweep"].items()}
    for run in runs[1:]:
        codes = list(run["delays"])
        shared = codes[0]
        if shared != list(delays)[-1]:
            raise ValueError(f"the run from code {shared} does not start on the last code of the run before")
        shift = period * round((delays[shared] - run["delays"][shared]) / period)
        if abs(run["delays"][shared] + shift - delays[shared]) > tolerance:
            raise ValueError(f"code {shared} reads {delays[shared] * 1e12:.2f} ps and "
                             f"{(run['delays'][shared] + shift) * 1e12:.2f} ps in two runs")
        for index, code in enumerate(codes[1:], start=1):
            delays[code] = run["delays"][code] + shift
            result["delay"].append(run["sweep"]["delay"][index] + shift)
            for name in ("converter", "high", "spacing"):
                result[name].append(run["sweep"][name][index])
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


def strobe_margins(waves, vdd, upper, start, end, period=PERIOD):
    """Least setup and hold of ck250's changes about the rising edges of the selected strobe flop's
    clock between start and end: the flop on CK ('upper') or on CKB. ck250 changes every two CK periods,
    and the flop samples it every period, so the margins are taken modulo one period: a code's window
    holds only one or two of the flop's edges."""
    for name in ("time", *STROBE_COLUMNS):
        if name not in waves:
            raise ValueError(f"the waveform lacks {name}")
    time = numpy.asarray(waves["time"], float)
    clock = handoff.crossings(time, waves["v(xload.lclkb)" if upper else "v(xload.lclk)"], vdd / 2, True)
    clock = clock[(clock >= start) & (clock < end)]
    if clock.size == 0:
        raise ValueError(f"no strobe clock edge between {start:.4e} and {end:.4e} s")
    changes = numpy.sort(handoff.changes_of(time, waves, ["v(ck250)"], vdd / 2))
    before = changes[numpy.searchsorted(changes, clock, side="right") - 1] if changes.size else changes
    if not changes.size or numpy.any(before > clock):
        raise ValueError("a strobe clock edge has no ck250 change before it")
    offsets = (clock - before) % period
    return float(offsets.min()), float((period - offsets).min())


def handoff_figures(runs):
    """The hand-off figures at the trim's first and last code from the parts that carry their spans:
    every margin and the word phase with _first or _last, the word check summed over both, and the
    strobe's margins either side of the top bit's change (_below and _above) from the part that
    measured each first."""
    found = {}
    for run in runs:
        for name, figures in run["handoff"].items():
            if name in found:
                raise ValueError(f"two parts carry the {name} hand-off span")
            found[name] = figures
    missing = [name for name in HANDOFF_CODES if name not in found]
    if missing:
        raise ValueError(f"no part carries the {' or '.join(missing)} hand-off span")
    result = {}
    for name in HANDOFF_CODES:
        for key in (*handoff.MARGINS, "word_phase"):
            result[f"{key}_{name}_ps"] = found[name][f"{key}_ps"]
    for key in ("word_errors", "bits_compared", "bits_unclear"):
        result[key] = sum(found[name][key] for name in HANDOFF_CODES)
    for name in SWITCH_CODES:
        measured = [run["strobe"][name] for run in runs if name in run.get("strobe", {})]
        if not measured:
            raise ValueError(f"no part measured the strobe at code {SWITCH_CODES[name]}")
        setup, hold = measured[0]
        result[f"strobe_setup_{name}_ps"], result[f"strobe_hold_{name}_ps"] = 1e12 * setup, 1e12 * hold
    return result
