"""Hand-off margins and word check of the receive deserialisers at the trim's first and last codes."""

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

from koltap import deck, lane, ngspice, prbs, trim

STREAMS = {"even": ("xdeven", "ev", "qe"), "odd": ("xdodd", "od", "qor"), "error": ("xderror", "er", "qx")}
WAVES = "handoff.txt"
PERIOD = 1e-9
WORD = 4e-9
SETTLE = 8e-9  # clock path, strobe and registers are settled by then
WORDS = 6  # words compared in each stream at each code
VSW = 0.02  # error sampler threshold in the bench
GUARD = 0.005  # least distance of a sampled input from its threshold
WCK_AT = 0.33e-9
WCK_EDGE = 80e-12
DATA_EDGE = 60e-12
# The 520 ohm source and the node's 40 fF and three sampler inputs delay the data about 30 ps
DATA_LEAD = 30e-12
PROBE_STOP = 6e-9
STEP = "5p"


# DECK
def trim_bits():
    bits = trim.CODES.bit_length() - 1
    if 2 ** bits != trim.CODES:
        raise ValueError(f"the trim's {trim.CODES} codes are not a power of two")
    return bits


def common_mode(vdd):
    """The combiner's output common mode, vdd - 0.40 at ff_cold to vdd - 0.55 at ss_hot."""
    return vdd - 0.40 - (1.89 - vdd) * 0.15 / 0.18


def data_sources(vdd, bits, delay):
    vcm = common_mode(vdd)
    if bits is None:
        return [f"vip datap 0 {vcm + 0.025:.4f}", f"vin datan 0 {vcm - 0.025:.4f}"]
    high, low = vcm + 0.025, vcm - 0.025
    return [f"vip datap 0 {prbs.pwl(bits, deck.UI, DATA_EDGE, low, high, delay)}",
            f"vin datan 0 {prbs.pwl(bits, deck.UI, DATA_EDGE, high, low, delay)}"]


def deck_text(vdd, code, hold, stop, word_delay, bits=None, data_delay=0.0):
    """The clock path, samplers, retime latch and deserialisers, with PRBS bits at the combiner output,
    or with the data held when 'bits' is None."""
    count = trim_bits()
    vcm = common_mode(vdd)
    columns = ["v(vdd)", "v(wckp)", "v(wckn)", "v(inp)", "v(inn)", "v(ck)", "v(ckb)", "v(ck250)", "v(xload.lclk)",
               "v(xload.lclkb)", "v(xload.s1)", "v(xload.enb)", "v(wclk)", *[f"v({node})" for _, _, node in STREAMS.values()],
               *[f"v({instance}.{node})" for instance, _, _ in STREAMS.values()
                 for node in ("bitclk", "sh0", "sh1", "sh2", "sh3")],
               *[f"v({outputs}{bit})" for _, outputs, _ in STREAMS.values() for bit in range(4)]]
    lines = [
        "koltap deserialiser hand-off",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{deck.ROOT / "circuits" / "top" / "clock_section.sp"}"',
        ".option klu",
        "",
        "* SUPPLIES AND BIAS",
        "* The two 20 uA references, the trim code and the sampler thresholds are ideal sources. Vctrl",
        "* sits on the loop filter's own capacitor at the delay loop's lock at this corner.",
        f"vdd vdd 0 {vdd:.4f}",
        "ibias_dly vdd ibias_dly 20u",
        "ibias_crx vdd ibias_crx 20u",
        "xbias nbias ibias_dly vdd 0 cgm_bias",
        *hold.splitlines(),
        *deck.code_lines("ph", code, bits=count),
        "",
        "* WCK",
        "* From the bench driver through 40 ohm onto the pad's 200 fF",
        f"vwckt wckt_src 0 PULSE(0 {vdd:.4f} {WCK_AT:.4e} {WCK_EDGE:.3e} {WCK_EDGE:.3e} {PERIOD / 2 - WCK_EDGE:.4e} {PERIOD:.4e})",
        f"vwckc wckc_src 0 PULSE({vdd:.4f} 0 {WCK_AT:.4e} {WCK_EDGE:.3e} {WCK_EDGE:.3e} {PERIOD / 2 - WCK_EDGE:.4e} {PERIOD:.4e})",
        "rwckt wckt_src wckp 40",
        "rwckc wckc_src wckn 40",
        "",
        "* CLOCK PATH AS IN THE RECEIVE BIT",
        *deck.clock_path(count),
        "",
        "* WORD CLOCK",
        *deck.bench_clock("ck250", WORD, word_delay),
        "",
        "* DATA",
        "* PRBS7 at 2 Gb/s, 100 mVppd with 60 ps edges, bit centres on the sampling edges, through the",
        "* combiner's 520 ohm load and the 40 fF of its drains and wire",
        *data_sources(vdd, bits, data_delay),
        f"vrefcm thref 0 {vcm:.4f}",
        f"vrefp swp 0 {vcm + VSW / 2:.4f}",
        f"vrefn swn 0 {vcm - VSW / 2:.4f}",
        "rip datap inp 520",
        "rin datan inn 520",
        "rth thref refcm 445",
        "rsw1 swp refp 445",
        "rsw2 swn refn 445",
        "csrcp inp 0 40f",
        "csrcn inn 0 40f",
        "",
        "* RECEIVE BIT BACK END",
        "xeven inp inn refcm refcm ck qe qeb vdd 0 sampler",
        "xodd inp inn refcm refcm ckb qo qob vdd 0 sampler",
        "xerror inp inn refp refn ck qx qxb vdd 0 sampler",
        "xretime qo ck qor vdd 0 retime_latch",
        f"xload ckb ck250 ph{count - 1} wclk wclkb vdd 0 deser_load",
        "xdeven qe ckb wclk wclkb ev0 ev1 ev2 ev3 vdd 0 deser4",
        "xdodd qor ckb wclk wclkb od0 od1 od2 od3 vdd 0 deser4",
        "xderror qx ckb wclk wclkb er0 er1 er2 er3 vdd 0 deser4",
        "",
        "* The varactor model overflows in the first Newton steps from zero, so the CML nodes start at",
        "* their common mode.",
        deck.cml_nodeset("xcsec", "clock_section", vdd),
        ".nodeset " + " ".join(f"v({node})={vdd - 0.4:.3f}" for node in ("crxp", "crxn", "csecp", "csecn")),
        "",
        ".save " + " ".join(columns),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP} {stop:.4e}",
        "rusage totcputime",
        f"wrdata {WAVES} {' '.join(columns)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# TIMING
def clock_phase(waves, vdd, period=PERIOD):
    """First WCK rising crossing at the pad in the run's last half, and CK's rising crossing after
    it as a delay modulo one period (mean of that half)."""
    time = waves["time"]
    pad = crossings(time, waves["v(wckp)"] - waves["v(wckn)"], 0.0, True)
    ck = crossings(time, waves["v(ck)"], vdd / 2, True)
    late = pad[pad > time[-1] / 2]
    if late.size < 2 or ck.size < 2:
        raise ValueError("too few WCK or CK edges to find the clock phase")
    delays = numpy.array([ck[ck > edge][0] - edge for edge in late[:-1] if (ck > edge).any()])
    if delays.size == 0 or numpy.ptp(delays) > 5e-12:
        raise ValueError("CK has not settled against WCK")
    return float(pad[0]), float(delays.mean() % period)


def timing(pad, ck_delay, stop):
    """Delays of the ck250 and data sources that put ck250 at deck.WORD_PHASE after a WCK pad
    crossing and the bit boundaries half way between the sampling edges."""
    word = pad + deck.WORD_PHASE - deck.BENCH_CLOCK_EDGE / 2
    data = (pad + ck_delay + deck.UI / 2 - DATA_LEAD) % deck.UI
    bits = prbs.prbs7(int(stop / deck.UI) + 2)
    return word % WORD + WORD, data, bits


def strobe_margins(waves, vdd, upper, phase=deck.WORD_PHASE, period=PERIOD):
    """Least setup and hold of ck250's edges, at 'phase' after the WCK pad crossings, about the selected
    strobe flop's clock in the run's last half. The flop on CK is taken in the upper half of the codes."""
    time = waves["time"]
    pad, _ = clock_phase(waves, vdd, period)
    clock = crossings(time, waves["v(xload.lclkb)" if upper else "v(xload.lclk)"], vdd / 2, True)
    clock = clock[clock > time[-1] / 2]
    if clock.size < 2:
        raise ValueError("too few strobe clock edges in the run's last half")
    offsets = (clock - pad - phase) % period
    return float(offsets.min()), float((period - offsets).min())


def probe(vdd, code, hold, folder):
    """CK's phase and the strobe margins of one code from a short run with the data held."""
    folder = Path(folder)
    ngspice.run(deck_text(vdd, code, hold, PROBE_STOP, WORD), folder, "probe")
    waves = ngspice.read_wrdata(folder / WAVES)
    return clock_phase(waves, vdd), strobe_margins(waves, vdd, code >= trim.CODES // 2)


def run_code(vdd, code, hold, folder):
    """A short run with the data held finds CK's phase, then the full run with data on it."""
    folder = Path(folder)
    (pad, ck_delay), _ = probe(vdd, code, hold, folder / "probe")
    stop = SETTLE + (WORDS + 2) * WORD
    word_delay, data_delay, bits = timing(pad, ck_delay, stop)
    ngspice.run(deck_text(vdd, code, hold, stop, word_delay, bits, data_delay), folder, "handoff")
    figures = analyse(ngspice.read_wrdata(folder / WAVES), upper=code >= trim.CODES // 2)
    figures["ck_delay_ps"] = 1e12 * ck_delay
    return figures


# ANALYSIS
def crossings(time, volts, level, rising):
    """Times at which the waveform crosses 'level' in one direction, linearly interpolated."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise ValueError("time and voltage must be equal one-dimensional arrays")
    if not numpy.all(numpy.diff(time) > 0) or not numpy.all(numpy.isfinite(volts)):
        raise ValueError("time must rise strictly and every voltage must be finite")
    above = volts >= level
    found = numpy.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    fraction = (level - volts[found]) / (volts[found + 1] - volts[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def margins(edges, changes):
    """Least setup and hold of data changes about the given clock edges.

    Every edge needs a change on each side, otherwise the margin is not measured and this raises.
    """
    edges = numpy.sort(numpy.asarray(edges, float))
    changes = numpy.sort(numpy.asarray(changes, float))
    if edges.size == 0 or changes.size == 0:
        raise ValueError("need clock edges and data changes")
    before = numpy.searchsorted(changes, edges, side="right") - 1
    after = numpy.searchsorted(changes, edges, side="left")
    if before.min() < 0 or after.max() >= changes.size:
        raise ValueError("a clock edge has no data change before or after it")
    return float((edges - changes[before]).min()), float((changes[after] - edges).min())


def inner_margins(edges, changes):
    """Least setup and hold over the clock edges that lie between the first and last data change."""
    edges, changes = numpy.asarray(edges, float), numpy.asarray(changes, float)
    if changes.size < 2:
        raise ValueError("need two data changes or more")
    inside = edges[(edges > changes.min()) & (edges < changes.max())]
    if inside.size < 2:
        raise ValueError("fewer than two clock edges between the data changes")
    return margins(inside, changes)


def last_before(times, instants):
    """For each instant, the latest of 'times' strictly before it (raises if there is none)."""
    times = numpy.sort(numpy.asarray(times, float))
    index = numpy.searchsorted(times, instants, side="left") - 1
    if numpy.size(index) == 0 or numpy.min(index) < 0:
        raise ValueError("an instant has no earlier edge")
    return times[index]


def decisions(time, signal, instants, threshold):
    """Bits of the input at the sampling instants, refusing any instant too near the threshold."""
    level = numpy.interp(instants, time, signal) - threshold
    if numpy.abs(level).min() < GUARD:
        raise ValueError("an input sample lies within the guard of its threshold: the data phase is wrong")
    return (level > 0).astype(int)


def shifts(word_edges, bit_edges):
    """The four bit-clock edges before each word edge, oldest first, one row a word."""
    bit_edges = numpy.sort(numpy.asarray(bit_edges, float))
    rows = []
    for edge in word_edges:
        before = bit_edges[bit_edges < edge][-4:]
        if before.size < 4:
            raise ValueError("fewer than four bit-clock edges before a word edge")
        rows.append(before)
    return numpy.array(rows)


def changes_of(time, waves, names, level):
    return numpy.concatenate([crossings(time, waves[name], level, rising) for name in names for rising in (True, False)])


def analyse(waves, upper, settle=SETTLE):
    """Margins of every register on the word path and the words captured by ck250, from the bench's columns.

    The strobe margin is that of the flop on CK in the upper half of the trim codes ('upper') and of
    the flop on CKB in the lower half.

    The captured words are those at ck250's rising edges between the first word load after 'settle'
    and the last load. The even and error bits shifted in at a bit-clock edge were sampled at the CK edge
    before it. The odd bit was sampled at the CKB edge before that CK edge, because the retime
    latch holds it for half a cycle, so each word pairs even bit k with odd bit k-1.
    """
    time = waves["time"]
    half = 0.5 * float(numpy.median(waves["v(vdd)"]))
    signal = waves["v(inp)"] - waves["v(inn)"]
    ck = crossings(time, waves["v(ck)"], half, True)
    ckb = crossings(time, waves["v(ckb)"], half, True)
    load = crossings(time, waves["v(wclk)"], half, True)
    load = load[load > settle]
    if load.size < 2:
        raise ValueError("fewer than two word loads after the start")
    capture = crossings(time, waves["v(ck250)"], half, True)
    capture = capture[(capture > load[0]) & (capture < load[-1])]
    if capture.size == 0:
        raise ValueError("no ck250 edge between word loads")
    sampled = {"even": (lambda edges: last_before(ck, edges), 0.0),
               "error": (lambda edges: last_before(ck, edges), VSW),
               "odd": (lambda edges: last_before(ckb, last_before(ck, edges)), 0.0)}

    # strobe: ck250 at the selected sampling flop, its output at the next flop, and the load enable
    # against the clock that it gates
    strobe = crossings(time, waves["v(xload.lclkb)" if upper else "v(xload.lclk)"], half, True)
    figures = dict(zip(("strobe_setup", "strobe_hold"),
                       inner_margins(strobe[strobe > settle], changes_of(time, waves, ["v(ck250)"], half))))
    rising = crossings(time, waves["v(xload.lclk)"], half, True)
    rising = rising[rising > settle]
    figures.update(zip(("select_setup", "select_hold"),
                       inner_margins(rising, changes_of(time, waves, ["v(xload.s1)"], half))))
    enable = changes_of(time, waves, ["v(xload.enb)"], half)
    falling = crossings(time, waves["v(xload.lclk)"], half, False)
    figures["gate_setup"] = inner_margins(falling[falling > settle], enable)[0]
    figures["gate_hold"] = inner_margins(rising, enable)[1]

    found = {name: [] for name in ("setup", "hold", "load_setup", "load_hold", "shift_setup", "shift_hold")}
    errors, compared = 0, 0
    for stream, (instance, outputs, source) in STREAMS.items():
        bit_clock = crossings(time, waves[f"v({instance}.bitclk)"], half, True)
        output_names = [f"v({outputs}{k})" for k in range(4)]

        # margins at the shift register, the word register and the capture
        pairs = [(bit_clock[bit_clock > settle], [f"v({source})"], "shift"),
                 (load, [f"v({instance}.sh{k})" for k in range(4)], "load"),
                 (capture, output_names, "")]
        for edges, names, prefix in pairs:
            setup, hold = inner_margins(edges, changes_of(time, waves, names, half))
            found[f"{prefix}_setup".lstrip("_")].append(setup)
            found[f"{prefix}_hold".lstrip("_")].append(hold)

        # captured words against the input
        instants, threshold = sampled[stream]
        loaded = last_before(load, capture)
        expected = numpy.array([decisions(time, signal, instants(row), threshold) for row in shifts(loaded, bit_clock)])
        got = numpy.array([numpy.interp(capture, time, waves[name]) > half for name in output_names]).T.astype(int)
        errors += int((got != expected).sum())
        compared += got.size

    figures.update({name: min(values) for name, values in found.items()})
    result = {f"{name}_ps": 1e12 * value for name, value in figures.items()}
    return dict(result, word_errors=errors, bits_compared=compared)


# BENCH
def end_codes():
    return {"first": 0, "last": trim.CODES - 1}


def switch_codes():
    """The codes either side of the top bit's change, where the strobe flops sample nearest ck250's edges."""
    return {"below": trim.CODES // 2 - 1, "above": trim.CODES // 2}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("$SIGNOFF_DIR is not set: run this under signoff")
    folder = Path(folder).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not numpy.isfinite(vdd):
        raise RuntimeError("$SIGNOFF_VDD is not set: run this under signoff")
    ngspice.header(), ngspice.netlist()

    (vctrl, hold), lock_cpu = ngspice.timed(lane.own_lock, vdd, folder / "lock")
    with ProcessPoolExecutor(2) as pool:
        jobs = {name: pool.submit(ngspice.timed, run_code, vdd, code, hold, folder / name)
                for name, code in end_codes().items()}
        probes = {name: pool.submit(ngspice.timed, probe, vdd, code, hold, folder / name)
                  for name, code in switch_codes().items()}
        results = {name: job.result() for name, job in jobs.items()}
        switched = {name: job.result() for name, job in probes.items()}

    figures = {}
    for name, (((_, ck_delay), (setup, hold_margin)), cpu) in switched.items():
        figures.update({f"strobe_setup_{name}_ps": 1e12 * setup, f"strobe_hold_{name}_ps": 1e12 * hold_margin,
                        f"ck_delay_{name}_ps": 1e12 * ck_delay, f"{name}_cpu_s": cpu})
    for name, (result, cpu) in results.items():
        for key in ("setup", "hold", "strobe_setup", "strobe_hold", "select_setup", "select_hold", "gate_setup",
                    "gate_hold", "load_setup", "load_hold", "shift_setup", "shift_hold", "ck_delay"):
            figures[f"{key}_{name}_ps"] = result[f"{key}_ps"]
        figures[f"{name}_cpu_s"] = cpu
    figures["word_errors"] = sum(result["word_errors"] for result, _ in results.values())
    figures["bits_compared"] = sum(result["bits_compared"] for result, _ in results.values())
    figures.update(vctrl_v=vctrl, lock_cpu_s=lock_cpu, cpu_s=ngspice.cpu_seconds())
    print(f"note: words checked at trim codes {', '.join(str(code) for code in end_codes().values())} of {trim.CODES}; "
          f"strobe alone at codes {', '.join(str(code) for code in switch_codes().values())}, against ck250's "
          f"source phase")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
