"""Hand-off margins and word check of the receive deserialisers, with their deck lines for the trim sweep."""

import numpy

from koltap import deck, prbs

STREAMS = {"even": ("xdeven", "ev", "qe"), "odd": ("xdodd", "od", "qor"), "error": ("xderror", "er", "qx")}
COLUMNS = ["v(vdd)", "v(wckp)", "v(wckn)", "v(inp)", "v(inn)", "v(ck)", "v(ckb)", "v(ck250)", "v(xload.lclk)",
           "v(xload.lclkb)", "v(xload.s1)", "v(xload.enb)", "v(wclk)", *[f"v({node})" for _, _, node in STREAMS.values()],
           *[f"v({instance}.{node})" for instance, _, _ in STREAMS.values() for node in ("bitclk", "sh0", "sh1", "sh2", "sh3")],
           *[f"v({outputs}{bit})" for _, outputs, _ in STREAMS.values() for bit in range(4)]]
MARGINS = ("setup", "hold", "strobe_setup", "strobe_hold", "select_setup", "select_hold", "gate_setup", "gate_hold",
           "load_setup", "load_hold", "shift_setup", "shift_hold")
WAVES = "handoff.txt"
PERIOD = 1e-9
WORD = 4e-9
SETTLE = 8e-9  # clock path, strobe and registers are settled by then
VSW = 0.02  # error sampler threshold in the bench
SWING = 0.025  # each data input about the common mode
GUARD = 0.005  # least distance of a sampled input from its threshold
APERTURE = 50e-12  # either side of a sampling instant, over which the input must keep clear of the threshold
DATA_EDGE = 60e-12
# The 520 ohm source and the node's 40 fF and three sampler inputs delay the data about 30 ps
DATA_LEAD = 30e-12
DATA_SEED = 0x5A  # the usual seed starts with seven ones, which the held level would hide
# Least share of the sampled bits clear of their threshold, because at a sampling instant on a data
# edge only the bits equal to the one before are clear, about half of them.
LEAST_CLEAR = 0.25


# DECK
def common_mode(vdd):
    """The combiner's output common mode, vdd - 0.40 at ff_cold to vdd - 0.55 at ss_hot."""
    return vdd - 0.40 - (1.89 - vdd) * 0.15 / 0.18


def data_wave(windows, stop):
    """Time and level (+1 or -1) of NRZ data that holds a one except in the windows, each given as
    (start, end, centre): PRBS7 bits from the first bit boundary after 'start' to the last before
    'end', with bit centres at 'centre' modulo a UI. Edges are straight ramps of DATA_EDGE."""
    points, level = [(0.0, 1.0)], 1.0
    for start, end, centre in sorted(windows):
        first = centre + deck.UI / 2 + deck.UI * numpy.ceil((start - centre - deck.UI / 2) / deck.UI)
        count = int((end - first) // deck.UI)
        if first < points[-1][0] + deck.UI or count < 1 or end > stop:
            raise ValueError(f"data window {start:.4e} to {end:.4e} s does not fit")
        bits = prbs.prbs7(count, DATA_SEED) + [1]
        for index, bit in enumerate(bits):
            new = 1.0 if bit else -1.0
            if new != level:
                boundary = first + index * deck.UI
                points += [(boundary - DATA_EDGE / 2, level), (boundary + DATA_EDGE / 2, new)]
                level = new
    points.append((stop, level))
    return points


def data_lines(vdd, windows, stop):
    """The data pair at the combiner output behind its 520 ohm load, and the sampler thresholds."""
    vcm = common_mode(vdd)
    wave = data_wave(windows, stop)
    sources = []
    for name, sign in (("vip datap", 1), ("vin datan", -1)):
        points = " ".join(f"{time:.5e} {vcm + sign * SWING * level:.4f}" for time, level in wave)
        sources.append(f"{name} 0 PWL({points})")
    return [*sources,
            f"vrefcm thref 0 {vcm:.4f}",
            f"vrefp swp 0 {vcm + VSW / 2:.4f}",
            f"vrefn swn 0 {vcm - VSW / 2:.4f}",
            "rip datap inp 520",
            "rin datan inn 520",
            "rth thref refcm 445",
            "rsw1 swp refp 445",
            "rsw2 swn refn 445",
            "csrcp inp 0 40f",
            "csrcn inn 0 40f"]


def back_end(msb):
    """Samplers, retime latch, deserialisers and their load cell on CK and CKB as in the receive bit."""
    return ["xeven inp inn refcm refcm ck qe qeb vdd 0 sampler",
            "xodd inp inn refcm refcm ckb qo qob vdd 0 sampler",
            "xerror inp inn refp refn ck qx qxb vdd 0 sampler",
            "xretime qo ck qor vdd 0 retime_latch",
            f"xload ckb ck250 {msb} wclk wclkb vdd 0 deser_load",
            "xdeven qe ckb wclk wclkb ev0 ev1 ev2 ev3 vdd 0 deser4",
            "xdodd qor ckb wclk wclkb od0 od1 od2 od3 vdd 0 deser4",
            "xderror qx ckb wclk wclkb er0 er1 er2 er3 vdd 0 deser4"]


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


def word_phase(waves, start, stop, period=PERIOD):
    """Mean delay of ck250's rising crossings from the WCK pad's rising crossing before each, between
    'start' and 'stop'."""
    time = waves["time"]
    half = 0.5 * float(numpy.median(waves["v(vdd)"]))
    pad = crossings(time, waves["v(wckp)"] - waves["v(wckn)"], 0.0, True)
    capture = crossings(time, waves["v(ck250)"], half, True)
    capture = capture[(capture > start) & (capture < stop)]
    if capture.size == 0:
        raise ValueError("no ck250 edge in the window")
    delays = capture - last_before(pad, capture)
    if numpy.ptp(delays) > 2e-12 or delays.max() >= period:
        raise ValueError("ck250 does not keep one phase to the WCK pad")
    return float(delays.mean())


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
    bits, clear = clear_decisions(time, signal, instants, threshold)
    if not clear.all():
        raise ValueError("an input sample lies within the guard of its threshold: the data phase is wrong")
    return bits


def clear_decisions(time, signal, instants, threshold):
    """Bits of the input at the sampling instants, and which of them keep outside the guard of the
    threshold, on the same side, over the aperture about the instant."""
    instants = numpy.asarray(instants, float)
    offsets = numpy.linspace(-APERTURE, APERTURE, 11)
    level = numpy.interp(instants[:, None] + offsets, time, signal) - threshold
    bits = level[:, offsets.size // 2] > 0
    clear = numpy.all(numpy.where(bits[:, None], level, -level) >= GUARD, axis=1)
    return bits.astype(int), clear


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


def analyse(waves, upper, settle=SETTLE, stop=None):
    """Margins of every register on the word path and the words captured by ck250, from the bench's
    columns, over the clock edges between 'settle' and 'stop' (the run's end by default).

    The strobe margin is that of the flop on CK in the upper half of the trim codes ('upper') and of
    the flop on CKB in the lower half.

    The captured words are those at ck250's rising edges between the first and the last word load of
    that span. The even and error bits shifted in at a bit-clock edge were sampled at the CK edge
    before it. The odd bit was sampled at the CKB edge before that CK edge, because the retime
    latch holds it for half a cycle, so each word pairs even bit k with odd bit k-1. A bit whose
    input lay within GUARD of its threshold at the sampling instant is left out of the word check
    and counted in bits_unclear; fewer than LEAST_CLEAR of the bits clear raises.
    """
    time = waves["time"]
    stop = time[-1] if stop is None else stop
    half = 0.5 * float(numpy.median(waves["v(vdd)"]))

    def within(edges):
        return edges[(edges > settle) & (edges < stop)]

    signal = waves["v(inp)"] - waves["v(inn)"]
    ck = crossings(time, waves["v(ck)"], half, True)
    ckb = crossings(time, waves["v(ckb)"], half, True)
    load = within(crossings(time, waves["v(wclk)"], half, True))
    if load.size < 2:
        raise ValueError("fewer than two word loads in the span")
    capture = crossings(time, waves["v(ck250)"], half, True)
    capture = capture[(capture > load[0]) & (capture < load[-1])]
    if capture.size == 0:
        raise ValueError("no ck250 edge between word loads")
    sampled = {"even": (lambda edges: last_before(ck, edges), 0.0),
               "error": (lambda edges: last_before(ck, edges), VSW),
               "odd": (lambda edges: last_before(ckb, last_before(ck, edges)), 0.0)}

    # strobe: ck250 at the selected sampling flop, its output at the next flop, and the load enable
    # against the clock that it gates
    strobe = within(crossings(time, waves["v(xload.lclkb)" if upper else "v(xload.lclk)"], half, True))
    figures = dict(zip(("strobe_setup", "strobe_hold"), inner_margins(strobe, changes_of(time, waves, ["v(ck250)"], half))))
    rising = within(crossings(time, waves["v(xload.lclk)"], half, True))
    figures.update(zip(("select_setup", "select_hold"), inner_margins(rising, changes_of(time, waves, ["v(xload.s1)"], half))))
    enable = changes_of(time, waves, ["v(xload.enb)"], half)
    falling = within(crossings(time, waves["v(xload.lclk)"], half, False))
    figures["gate_setup"] = inner_margins(falling, enable)[0]
    figures["gate_hold"] = inner_margins(rising, enable)[1]

    found = {name: [] for name in ("setup", "hold", "load_setup", "load_hold", "shift_setup", "shift_hold")}
    errors, compared, unclear = 0, 0, 0
    for stream, (instance, outputs, source) in STREAMS.items():
        bit_clock = crossings(time, waves[f"v({instance}.bitclk)"], half, True)
        output_names = [f"v({outputs}{k})" for k in range(4)]

        # margins at the shift register, the word register and the capture
        pairs = [(within(bit_clock), [f"v({source})"], "shift"),
                 (load, [f"v({instance}.sh{k})" for k in range(4)], "load"),
                 (capture, output_names, "")]
        for edges, names, prefix in pairs:
            setup, hold = inner_margins(edges, changes_of(time, waves, names, half))
            found[f"{prefix}_setup".lstrip("_")].append(setup)
            found[f"{prefix}_hold".lstrip("_")].append(hold)

        # captured words against the input
        instants, threshold = sampled[stream]
        rows = shifts(last_before(load, capture), bit_clock)
        expected, clear = zip(*[clear_decisions(time, signal, instants(row), threshold) for row in rows])
        expected, clear = numpy.array(expected), numpy.array(clear)
        got = numpy.array([numpy.interp(capture, time, waves[name]) > half for name in output_names]).T.astype(int)
        errors += int((got != expected)[clear].sum())
        compared += int(clear.sum())
        unclear += int((~clear).sum())

    if compared < LEAST_CLEAR * (compared + unclear):
        raise ValueError(f"only {compared} of {compared + unclear} sampled bits lie clear of their threshold")
    figures.update({name: min(values) for name, values in found.items()})
    result = {f"{name}_ps": 1e12 * value for name, value in figures.items()}
    return dict(result, word_errors=errors, bits_compared=compared, bits_unclear=unclear)
