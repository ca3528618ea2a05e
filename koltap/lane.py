import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

from koltap import blocks, delay_loop, impedance, logic, measure, measure_delay, model, ngspice, prbs, trim, window, write
from koltap.deck import (AGGRESSOR_SHIFTS, BENCH_CLOCK_EDGE, CHANNEL, FLIGHT, UI, WORD_PHASE, bench_clock, cml_nodeset,
                         code_lines, offset_code, pod_source, ports)

ROOT = Path(__file__).resolve().parent.parent
BITS = 127
HALVES = ((0, 64), (64, BITS - 64))  # first compared bit and count of each read deck
# Ten lead bits: at ss_hot with six the first CK edges and the first bits reached the deserialisers
# together, and the word path lost the first compared bits of the second deck.
LEAD = 10                      # bits ahead of a deck's compared bits, for their ISI history
TAIL = 2                       # bits after them, for the pre-cursor of the last ones
WCK_SOURCE_RISE = trim.WCK_RISE  # middle of the first rising WCK_T edge in the trim run
CHAIN = 8.5e-9                 # end of a bit at the DQ pad to the word clock edge that takes it, slowest corner
DRAM_START = 0.3e-9            # first DQ edge at the DRAM bench
READ_LEVELS = ["delay_line", "clock_section", "rx_bit", "tx_bit"]
OPTIONS = ".option klu"
JOBS = 6                       # the lock, then the four trim parts beside the block and aperture runs or the ZQ search
# In bench model the trim parts are the longest runs after the lock, so its block runs yield the CPU to
# them. The lane's read decks wait for the block runs, so the lane keeps them at full priority.
MODEL_NICENESS = 5

# CODES
# Each bench runs the logic from reset on its own model at its corner and takes the codes it reached. Bench
# model draws the samplers' raw offsets with the model's seed; bench lane gives the model the offsets of the
# transistor bit it simulates, which carries no random mismatch, so the logic's offset codes correct what
# the transistors carry. The lane's driver and termination codes come from the logic's ZQ search against
# the transistor comparator at the corner.
CODE_SOURCE = "tap, swing, offset and trim codes adapted and trained by the logic from reset on the model at this corner"
DRIVER_SOURCE = "driver and termination codes from the logic's ZQ search against the transistor comparator at this corner"
TRAIN_WORDS = 60000
# Two adaptation windows after done show that the codes stay put, as a run to TRAIN_WORDS did in the whole
# run on commit dfdb837 at every corner: done at words 15,377 to 15,713, no code moving by more than one after it.
AFTER_DONE = 8192
TRAIN_SEED = 7
LANE_BIT = 0  # the bit of the byte lane that the read decks simulate
ASSUMPTIONS = (f"model estimates at BER {model.TARGET_BER:g} with {model.JITTER_RMS * 1e12:g} ps rms clock jitter, "
               f"{model.NOISE_RMS * 1e3:g} mV rms noise at DQ against VREF, the {model.SLICER_OFFSET * 1e3:g} mV raw 3 sigma "
               f"slicer offset in the worse direction and offsets drawn with seed {model.OFFSET_SEED}")
TT_TRIM_CODE = 35  # the code that the model trained at tt

# DIVIDED CLOCKS
WCK_RISE = DRAM_START + 1.5 * UI  # middle of the first rising WCK_T edge at the DRAM bench
# The hand-off is measured from one word after the first compared bit reaches the pad, because the
# strobe's flops start from the operating point and may load once out of turn while CK starts.
HANDOFF_AFTER = DRAM_START + FLIGHT + LEAD * UI + 4e-9


# SPLIT READ
def read_plan(lead=LEAD, tail=TAIL):
    """Bits each read deck sends, cut cyclically from one PRBS7 period, and where its compared bits sit."""
    core = prbs.prbs7(BITS)
    plan = []
    for first, count in HALVES:
        stream = [core[(first - lead + index) % BITS] for index in range(lead + count + tail)]
        plan.append({"first": first, "count": count, "lead": lead, "stream": stream})
    return plan


def window_of(received, part):
    """The compared bits of one deck out of everything its deserialisers gave, at the best latency."""
    received, stream = list(received), part["stream"]
    lead, count = part["lead"], part["count"]
    best = None
    for latency in range(len(received) - lead - count + 1):
        errors = sum(received[latency + lead + index] != stream[lead + index] for index in range(count))
        if best is None or errors < best[0]:
            best = (errors, latency)
    if best is None:
        raise ValueError(f"the deserialisers gave {len(received)} bits, too few for {lead + count}")
    return received[best[1] + lead:best[1] + lead + count]


def stitch(received_parts, plan):
    """The 127 read bits in order, from the deserialiser bits of each deck."""
    if len(received_parts) != len(plan):
        raise ValueError(f"{len(received_parts)} read results for {len(plan)} decks")
    bits = []
    for received, part in zip(received_parts, plan):
        bits += window_of(received, part)
    return bits


def last_arrival(part):
    return DRAM_START + FLIGHT + (part["lead"] + part["count"]) * UI + CHAIN


def word_delay(part, flight):
    """Delay of the bench's divided clocks: ck250 rises WORD_PHASE after a rising WCK crossing at the
    pad, WCK_RISE plus the WCK line's 'flight', and whole WCK periods more so that a word edge soon
    follows the last bit."""
    phase = (WCK_RISE + flight + WORD_PHASE - BENCH_CLOCK_EDGE / 2 - DRAM_START) % 1e-9
    periods = numpy.ceil((last_arrival(part) - DRAM_START - phase) / 1e-9)
    return DRAM_START + phase + (periods % 4) * 1e-9


def read_stop(part, flight):
    """The end of the first word clock edge after the last compared bit, which captures the last word."""
    edges = word_delay(part, flight) + 4e-9 * numpy.arange(64)
    return float(edges[edges > last_arrival(part)][0] + BENCH_CLOCK_EDGE)


def read_deck(part, codes, hold, folder, vdd, flight):
    bits = part["stream"]
    stop = read_stop(part, flight)
    aggressors = [bits[shift:] + bits[:shift] for shift in AGGRESSOR_SHIFTS]
    # WCK runs to the end, because the last word is loaded on CK
    wck = [index % 2 for index in range(int(numpy.ceil((stop - DRAM_START) / UI)) + 1)]
    deck = ["koltap read lane", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            "* driver legs merged by koltap.write.merged_legs from the cells above", write.merged_legs(ngspice.netlist()),
            *[f'.include "{ROOT / "circuits" / "top" / level}.sp"' for level in READ_LEVELS], f'.include "{CHANNEL}"', OPTIONS]

    # SUPPLIES
    # The receiver and clock path have their own source, so their energy is read apart from the termination.
    deck += ["vrx vdd 0 {vdd}", "vtx vddtx 0 {vdd}"]

    # DRAM BENCH
    # Every source starts at mid level. WCK edges sit at the centre of each bit.
    deck += pod_source("dq", "dram_v", bits, DRAM_START)
    deck += pod_source("agga", "dram_a", aggressors[0], DRAM_START)
    deck += pod_source("aggb", "dram_b", aggressors[1], DRAM_START)
    deck += pod_source("wckt", "wck_far_p", wck, DRAM_START + UI / 2)
    deck += pod_source("wckc", "wck_far_n", [1 - bit for bit in wck], DRAM_START + UI / 2)

    # CHANNEL
    deck += ["xdq agg_a pad agg_b dram_a dram_v dram_b channel_dq", "xwck wckp wckn wck_far_p wck_far_n channel_wck"]
    deck += ["cwck_pad_p wckp 0 200f", "cwck_pad_n wckn 0 200f"]
    # neighbours' terminations and pads
    deck += ["rterm_a agg_a vddtx 60", "cpad_a agg_a 0 200f", "rterm_b agg_b vddtx 60", "cpad_b agg_b 0 200f"]

    # DRIVER IN READ MODE
    # The pull-up legs are the 60 ohm termination. The serialiser is idle and off the read path, so only the legs are placed.
    deck += code_lines("pdc", codes["pd"]) + code_lines("puc", codes["pu"])
    deck += ["vtxq txq 0 0", "vwen wen 0 0", "vodt odt 0 {vdd}",
             f"xtx txq pad wen odt {ports('pdc')} {ports('puc')} vddtx 0 tx_driver"]

    # RECEIVE BIT
    deck += code_lines("cpre", codes["pre"]) + code_lines("cmain", codes["main"]) + code_lines("cpost", codes["post"])
    deck += code_lines("coff", offset_code(codes["offset"])) + code_lines("csw", codes["swing"])
    deck += code_lines("ph", codes["trim"], bits=trim.BITS)
    deck += [f"ib{name} vdd ib_{name} 20u" for name in ("pre", "crx", "comb", "sw", "dly")]
    deck += ["vcal cal 0 0"]
    words = word_delay(part, flight)
    deck += bench_clock("dck500", 2e-9, words) + bench_clock("dck250", 4e-9, words)
    deck += ["xrx pad wckp wckn vref vctrl nbias cal", f"+ {ports('cpre')} {ports('cmain')}", f"+ {ports('cpost')} {ports('coff')}",
             f"+ {ports('csw')} {ports('ph', trim.BITS)} dck500 dck250", f"+ {ports('ev', 4)} {ports('od', 4)} {ports('er', 4)}",
             "+ ib_pre ib_crx ib_comb ib_sw ib_dly vdd 0 rx_bit"]

    # VCTRL HOLD
    # The loop is far slower than one read deck, so Vctrl sits on the filter capacitor at the lane's own lock.
    deck += hold.splitlines()

    # The varactor model overflows in the first Newton steps from zero, so the CML nodes start at their common mode
    deck += [cml_nodeset(instance, level, vdd) for instance, level in
             (("xrx.xline.xsec1", delay_loop.SECTION), ("xrx.xline.xsec2", delay_loop.SECTION),
              ("xrx.xcsec", delay_loop.CLOCK_SECTION))]
    deck += [".nodeset " + " ".join(f"v(xrx.{node})=" + "{vdd-0.4}" for node in
                                    ("prep", "pren", "mainp", "mainn", "postp", "postn", "crxp", "crxn", "csecp", "csecn"))]

    saved = ["v(xrx.combp)", "v(xrx.combn)", "v(xrx.refcm)", "v(xrx.ck)", "v(xrx.ckb)", "v(dck250)", "v(vctrl)", "v(pad)",
             *[f"v({stream}{bit})" for stream in ("ev", "od", "er") for bit in range(4)],
             *[f"v(xrx.{tap}{side})" for tap in ("pre", "main", "post") for side in "pn"]]
    # Only these vectors are kept, since every node of this deck at every timepoint would need several GB
    deck += [".save " + " ".join(saved) + " i(vrx)"]
    # The analysis is started from the control block alone, because a .tran card there as well runs it twice in batch mode
    deck += [f".meas tran qrx integ i(vrx) from={DRAM_START:.4e} to={stop:.4e}",
             ".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {stop:.4e}",
             f"wrdata {Path(folder) / 'read.txt'} {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(deck) + "\n"


# SAMPLER APERTURE
APERTURE_SLIDE = numpy.arange(-30, 31, 3) * 1e-12  # input crossing less the nominal CK edge, one per cycle
APERTURE_FIRST_EDGE = 2e-9
CK_EDGE = 40e-12


def aperture_deck(vdd):
    """One sampler clocked at 1 GHz, its 50 mV input step crossing a little later each cycle."""
    common = vdd - 0.4
    points = [(0.0, -1)]
    for cycle, slide in enumerate(APERTURE_SLIDE):
        edge = APERTURE_FIRST_EDGE + cycle * 1e-9
        points += [(edge + slide - 30e-12, -1), (edge + slide + 30e-12, 1), (edge + 470e-12, 1), (edge + 530e-12, -1)]
    stop = APERTURE_FIRST_EDGE + len(APERTURE_SLIDE) * 1e-9
    positive = " ".join(f"{time:.5e} {common + 0.0125 * sign:.5f}" for time, sign in points)
    negative = " ".join(f"{time:.5e} {common - 0.0125 * sign:.5f}" for time, sign in points)
    start = APERTURE_FIRST_EDGE - CK_EDGE / 2
    deck = ["* SUPPLIES", f"vsup vdd 0 {vdd}", "",
            "* CLOCK",
            f"vck ck_src 0 PULSE(0 {vdd} {start:.4e} {CK_EDGE:.3e} {CK_EDGE:.3e} {0.5e-9 - CK_EDGE:.4e} 1n)",
            "rck ck_src ck 100", "cw_ck ck 0 20f",
            write.inverter("ckb", "ck", "ckb").rstrip(), "",
            "* INPUT",
            # Output resistance of the combiner and the wire to three samplers, as in the sampler's own bench
            f"vip datap 0 PWL({positive})", f"vin datan 0 PWL({negative})", f"vth thref 0 {common:.4f}",
            "rip datap inp 445", "rin datan inn 445", "rth thref refcm 445", "cinp inp 0 40f", "cinn inn 0 40f", "",
            "* SAMPLER AND ITS DESERIALISER",
            "xdut inp inn refcm refcm ck q qb vdd 0 sampler",
            "xdeser q ckb 0 0 w0 w1 w2 w3 vdd 0 deser4", "",
            ".save v(ck) v(q)", ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 5p {stop:.4e}", "wrdata aperture.txt v(ck) v(q)", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def aperture_from(columns, vdd):
    """Input crossing less the CK edge (at VDD/2) where the sampler's decision flips from one to zero."""
    if "v(ck)" not in columns or "v(q)" not in columns:
        raise RuntimeError("the aperture waveform needs v(ck) and v(q)")
    edges = measure.crossings(columns["time"], columns["v(ck)"], vdd / 2)
    edges = edges[edges > APERTURE_FIRST_EDGE - 0.25e-9]
    if edges.size < APERTURE_SLIDE.size:
        raise ValueError(f"{edges.size} clock edges for {APERTURE_SLIDE.size} input steps")
    edges = edges[:APERTURE_SLIDE.size]
    crossing = APERTURE_FIRST_EDGE + 1e-9 * numpy.arange(APERTURE_SLIDE.size) + APERTURE_SLIDE - edges
    decided = numpy.interp(edges + 900e-12, columns["time"], columns["v(q)"]) > vdd / 2
    flips = numpy.flatnonzero(decided[1:] != decided[:-1])
    if flips.size != 1 or not decided[0]:
        raise ValueError(f"the decisions do not flip once from one to zero: {decided.astype(int).tolist()}")
    return float((crossing[flips[0]] + crossing[flips[0] + 1]) / 2)


# TRIM CODE
def wck_flight(columns, vdd):
    """WCK source to pad in the trim run, from its late rising crossings, whose source edges are
    trim.PERIOD apart from WCK_SOURCE_RISE."""
    if "v(wckp)" not in columns or "v(wckn)" not in columns:
        raise RuntimeError("the trim waveform needs v(wckp) and v(wckn)")
    pad = measure.crossings(columns["time"], columns["v(wckp)"] - columns["v(wckn)"], 0.0)
    pad = pad[pad > columns["time"][-1] / 2]
    if pad.size < 2:
        raise ValueError("fewer than two WCK crossings at the pad in the trim run's second half")
    # The WCK line is as long as the DQ line, which fixes the whole periods in its flight
    flight = (pad - WCK_SOURCE_RISE) % trim.PERIOD
    if numpy.ptp(flight) > 3e-12:
        raise ValueError("the WCK pad crossings do not follow the source edges")
    flight = float(flight.mean())
    return flight + trim.PERIOD * round((FLIGHT - flight) / trim.PERIOD)


# READ ANALYSIS
SCAN = numpy.linspace(-0.75, 0.75, 151) * UI   # offsets from the tracked instants


def sampling_instants(columns, vdd, aperture=0.0):
    rising = [measure.crossings(columns["time"], columns[name], vdd / 2) for name in ("v(xrx.ck)", "v(xrx.ckb)")]
    return numpy.sort(numpy.concatenate(rising)) + aperture


def read_words(columns, vdd, after):
    """Bits from the deserialiser outputs in time order, as each 250 MHz edge captures them."""
    edges = measure.crossings(columns["time"], columns["v(dck250)"], vdd / 2)
    edges = edges[(edges > after) & (edges <= columns["time"][-1] + 1e-12)]
    if edges.size < 2:
        raise ValueError("fewer than two word clocks after the chain filled")
    bits = []
    for edge in edges:
        # The odd stream is retimed onto CK, so at each CK edge the pair is (even k, odd k-1)
        for index in range(4):
            for stream in ("od", "ev"):
                level = numpy.interp(edge, columns["time"], columns[f"v({stream}{index})"])
                bits.append(int(level > vdd / 2))
    return bits


def decided_instants(columns, part, vdd, aperture):
    """Tracked instants of one deck that decide its compared bits, with those bits."""
    difference = columns["v(xrx.combp)"] - columns["v(xrx.combn)"]
    instants = sampling_instants(columns, vdd, aperture)
    instants = instants[(instants > DRAM_START + FLIGHT + UI) & (instants < columns["time"][-1] - UI)]
    decided = [int(level > 0) for level in numpy.interp(instants, columns["time"], difference)]
    stream, lead, count = part["stream"], part["lead"], part["count"]
    if len(decided) < count:
        raise ValueError(f"{len(decided)} sampling instants for {count} compared bits")
    best = None
    for shift in range(-len(decided) + 1, len(stream)):
        pairs = [(index, index + shift) for index in range(len(decided)) if lead <= index + shift < lead + count]
        if len(pairs) < count:
            continue
        errors = sum(decided[index] != stream[sent] for index, sent in pairs)
        if best is None or errors < best[0]:
            best = (errors, pairs)
    if best is None:
        raise ValueError("the sampling instants do not cover the compared bits")
    return instants[[index for index, _ in best[1]]], [stream[sent] for _, sent in best[1]]


def eye_figures(sampled):
    """Least opening over 0.5 UI about the instants, the instants less the eye centre in UI, and the
    distance in UI from the instants to the nearer edge of the eye.

    Each entry of 'sampled' is (time, combiner output, instants, bits), one per deck.
    """
    lowest_one, highest_zero = numpy.inf, -numpy.inf
    for time, difference, instants, bits in sampled:
        one, zero = measure.opening_profile(time, difference, instants, bits, SCAN)
        lowest_one, highest_zero = numpy.minimum(lowest_one, one), numpy.maximum(highest_zero, zero)
    opening = lowest_one - highest_zero
    height = float(opening[numpy.abs(SCAN) <= UI / 4 + 1e-15].min())

    # The scan is of offsets from the instants, so a centre found at +x means the instants are x early
    return height, -measure.eye_centre(SCAN, opening) / UI, measure.sampling_margin(SCAN, opening) / UI


def window_replay(folder, part, vdd, aperture, moves, margin):
    """Errors at each of window.CODES of one read deck, its samplers replayed on its own recording with
    CK moved by each code's delay and the threshold moved both ways."""
    columns = ngspice.read_wrdata(Path(folder) / "read.txt")
    instants, sent = decided_instants(columns, part, vdd, aperture)
    edges = instants - aperture
    rising = measure.crossings(columns["time"], columns["v(xrx.ck)"], vdd / 2)
    phases = ["e" if numpy.abs(rising - edge).min() < 1e-13 else "o" for edge in edges]
    replay = Path(folder) / "window"
    cut, start = window.cropped(columns, edges, moves)
    ngspice.run(window.replay_deck(cut, moves, margin, vdd, replay), replay, "replay")
    return window.errors(ngspice.read_wrdata(replay / "replay.txt"), edges - start, phases, sent, moves, vdd)


def handoff(columns, vdd, after=HANDOFF_AFTER):
    """Least setup and hold of every deserialiser's word outputs about the 250 MHz capture edges after 'after'."""
    names = ["time", "v(dck250)", *[f"v({stream}{bit})" for stream in ("ev", "od", "er") for bit in range(4)]]
    missing = [name for name in names if name not in columns]
    if missing:
        raise RuntimeError(f"the read waveform lacks {', '.join(missing)}")
    return measure.handoff_margins(columns["time"], [columns[name] for name in names[2:]], columns["v(dck250)"],
                                   vdd / 2, after=after)


def analyse_read(folders, plan, vdd, aperture):
    runs = [ngspice.read_wrdata(Path(folder) / "read.txt") for folder in folders]
    figures = {}

    # deserialiser outputs
    received = [read_words(columns, vdd, after=DRAM_START) for columns in runs]
    bits = stitch(received, plan)
    figures["read_errors"], figures["read_bits_compared"] = measure.compare_bits(prbs.prbs7(BITS), bits)

    # combiner eye about the tracked instants, both decks together
    sampled = []
    for columns, part in zip(runs, plan):
        instants, sent = decided_instants(columns, part, vdd, aperture)
        sampled.append((columns["time"], columns["v(xrx.combp)"] - columns["v(xrx.combn)"], instants, sent))
    height, offset, margin = eye_figures(sampled)
    figures["combiner_eye_mvppd"], figures["sampling_offset_ui"], figures["sampling_margin_ui"] = 1e3 * height, offset, margin

    # compared instants against each deck's settled clock phase
    decks = [(columns, instants) for columns, (_, _, instants, _) in zip(runs, sampled)]
    figures["ck_settle_ui"] = measure.ck_settle(decks, ("v(xrx.ck)", "v(xrx.ckb)"), vdd / 2, 1e-9, aperture) / UI

    # word outputs at the 250 MHz capture
    margins = [handoff(columns, vdd) for columns in runs]
    figures["handoff_setup_ps"] = 1e12 * min(setup for setup, _ in margins)
    figures["handoff_hold_ps"] = 1e12 * min(hold for _, hold in margins)

    # tap spacing on the read's own data edges
    figures.update(read_spacing(runs, plan))
    return figures


def read_spacing(runs, plan):
    """Mean delay of the compared bits' edges from pre to main and main to post tap, both decks pooled.
    A spacing whose edges close before the next tap is left out with a note, since no row reads it."""
    spacings = {}
    for first, second, name in (("pre", "main", "read_pre_main_ps"), ("main", "post", "read_main_post_ps")):
        total, edges = 0.0, 0
        try:
            for columns, part in zip(runs, plan):
                start = DRAM_START + FLIGHT + part["lead"] * UI + (UI if first == "main" else 0.0)
                taps = [columns[f"v(xrx.{tap}p)"] - columns[f"v(xrx.{tap}n)"] for tap in (first, second)]
                mean, _, _, count = measure_delay.tap_spacing(columns["time"], *taps, start,
                                                              start + part["count"] * UI, 0.95e-9)
                total, edges = total + mean * count, edges + count
        except ValueError as error:
            print(f"note: no {name}: {error}")
            continue
        spacings[name] = 1e12 * total / edges
    return spacings


# LANE
def own_lock(vdd, folder):
    """The loop's short lock from the preset, or a run twice as long where Vctrl has not settled in it."""
    try:
        return delay_loop.lane_lock(folder)
    except ValueError:
        vctrl = delay_loop.lock(vdd, folder, stop=2 * delay_loop.LOCK_STOP, name="long_lock")[0]
        return vctrl, "\n".join(delay_loop.held_vctrl_lines(vctrl))


# BLOCK RUNS
# Each of benches lane and model makes its own lock, block, aperture and trim runs at its corner, and
# nothing is kept between runs.
RUNS_NOTE = "lock, block, aperture and trim runs made by this bench at this corner, each with its CPU seconds below"


def block_runs(vdd, folder, pool, niceness=0):
    """The bench's own lock, then every block run of the model and the whole trim sweep at that vctrl,
    the block runs at the given niceness (blocks.receive_runs).

    Returns the block results that the model reads, the lines that hold vctrl in a read deck,
    the clock path's sweep, the deserialisers' hand-off figures at the trim's end codes and the CPU
    seconds of each run."""
    common = common_runs(vdd, folder, pool, niceness)
    delays, sweep = trim.join(common["trim"])
    handed = trim.handoff_figures(common["trim"])
    results = dict(common["measured"], vdd=vdd, vctrl=common["vctrl"], step=blocks.STEP, aperture=common["aperture"],
                   wck_flight=common["wck_flight"],
                   trim={"codes": list(delays), **{name: [float(value) for value in sweep[name]]
                                                   for name in ("delay", "spacing", "high", "converter")}})
    (folder / "blocks.json").write_text(json.dumps(results))
    return results, common["report"], common["hold"], (delays, sweep), handed, dict(common["cpu"])


def common_runs(vdd, folder, pool, niceness=0):
    """The lock, then the block, aperture and trim runs at its vctrl, side by side. The trim sweep
    takes every code in trim.PARTS transients, the first and last with the deserialisers' hand-off."""
    cpu = {}
    (vctrl, hold), cpu["lock"] = pool.submit(ngspice.timed, own_lock, vdd, folder / "lock").result()
    trim_jobs = [pool.submit(ngspice.timed, trim.measure_part, vdd, vctrl, folder / f"trim{index}", part)
                 for index, part in enumerate(trim.parts())]
    receive_job = pool.submit(ngspice.timed, receive, vdd, vctrl, folder / "blocks", niceness)
    aperture_text = write.deck_head("koltap sampler aperture") + aperture_deck(vdd)
    aperture_job = pool.submit(ngspice.timed, ngspice.run, aperture_text, folder / "aperture", "aperture")
    _, cpu["aperture"] = aperture_job.result()
    (measured, report), cpu["blocks"] = receive_job.result()
    trim_runs = [job.result() for job in trim_jobs]
    cpu["trim"] = sum(seconds for _, seconds in trim_runs)
    cpu["trim_part_max"] = max(seconds for _, seconds in trim_runs)
    aperture = aperture_from(ngspice.read_wrdata(folder / "aperture" / "aperture.txt"), vdd)
    flight = wck_flight(ngspice.read_wrdata(folder / "trim0" / "trim.txt"), vdd)
    return {"vctrl": vctrl, "hold": hold, "measured": measured, "report": report, "aperture": aperture,
            "wck_flight": flight, "trim": [run for run, _ in trim_runs], "cpu": cpu}


def receive(vdd, vctrl, folder, niceness=0):
    report = {}
    return blocks.receive_runs(vdd, vctrl, folder, report, niceness), report


# LOGIC ON THE MODEL
def train(results, folder, raw):
    """The logic from reset on this corner's model until AFTER_DONE words after done or fail, at most
    TRAIN_WORDS words; its trace and the codes it reached."""
    return logic.train_on_model(results, words=TRAIN_WORDS, raw=raw, seed=TRAIN_SEED, after_done=AFTER_DONE,
                                out_json=folder / "logic" / "trace.json", run_folder=folder / "logic")


def training_note(trained):
    """What the sequence ended in. A failed training keeps the codes it reached, and the rows judge them."""
    final = trained["final"]
    if final["train_done"] and not final["train_fail"]:
        return f"the logic's training on the model ended done at word {trained['done_word']}"
    return (f"the logic's training on the model did not end done (done {final['train_done']}, fail "
            f"{final['train_fail']} at word {trained['fail_word']}); the figures use the codes it reached")


def lane_codes(final):
    """Every bit's codes and the shared trim code from the logic's final codes."""
    codes = {name: [int(final[f"{name}{bit}"]) for bit in range(model.LANE_BITS)]
             for name in ("pre", "main", "post", "swing", "offset")}
    codes["trim"] = int(final["trim"])
    return codes


def bit_codes(codes, bit=LANE_BIT):
    return {**{name: codes[name][bit] for name in ("pre", "main", "post", "swing", "offset")}, "trim": codes["trim"]}


def logic_figures(trained, codes):
    """The logic's settling time and its codes: the simulated bit's, and the spread over the byte lane."""
    final = trained["final"]
    figures = {"adapt_word_clocks": trained["adapt_word_clocks"],
               "train_done": int(bool(final["train_done"]) and not final["train_fail"]), "trim_code": codes["trim"]}
    for name in ("pre", "main", "post", "swing", "offset"):
        figures[f"{name}_code"] = codes[name][LANE_BIT]
        figures[f"{name}_code_min"] = min(codes[name])
        figures[f"{name}_code_max"] = max(codes[name])
    figures["logic_cpu_s"] = trained["cpu_s"]
    return figures


def model_figures(results, corner, codes, raw=None):
    """The model's read figures at the logic's codes, and the searched codes that the eye estimate uses."""
    evaluated = corner.evaluate(lane_codes=codes, raw=raw)
    estimate, eye = evaluated["figures"], evaluated["eye"]
    searched = evaluated["search"]
    figures = {
        "read_eye_width_ui": estimate["read_eye_width_ui"],
        "sampling_margin_ui": estimate["sampling_margin_ui"],
        "eye_estimate_mvppd": 1e3 * searched["eye_v"],
        "searched_pre_code": searched["pre"],
        "searched_main_code": searched["main"],
        "searched_post_code": searched["post"],
        "searched_trim_code": corner.trained_code(eye["nominal_centre_s"]),
        "eye_centre_ns": 1e9 * eye["instant_s"],
        "chain_offset_mv": 1e3 * corner.chain_offset(bit_codes(codes)),
        "wck_flight_ns": 1e9 * results["wck_flight"],
        "sampler_aperture_ps": 1e12 * results["aperture"],
        "vctrl_v": results["vctrl"],
    }
    return figures, evaluated


def print_figures(notes, figures):
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# MODEL BENCH
def model_bench(vdd, folder, jobs):
    """Block runs with the whole trim sweep, then the logic on the model and the model's figures."""
    with ProcessPoolExecutor(jobs) as pool:
        results, report, _, (delays, sweep), handed, cpu = block_runs(vdd, folder, pool, niceness=MODEL_NICENESS)
    corner = model.Corner(results)
    trained = train(results, folder, "seeded")
    codes = lane_codes(trained["final"])
    figures, evaluated = model_figures(results, corner, codes)
    figures.update(logic_figures(trained, codes))
    figures["stream_cpu_s_per_kword"] = model.stream_cpu_s_per_kword(corner)
    figures.update(blocks.figures(results, report))
    figures.update(trim.sweep_figures(delays, sweep))
    figures.update(handed)
    figures.update({f"{name}_cpu_s": seconds for name, seconds in cpu.items()}, cpu_s=ngspice.cpu_seconds())
    worst = evaluated["figures"]
    print_figures([CODE_SOURCE, training_note(trained), ASSUMPTIONS, RUNS_NOTE,
                   f"codes of bit {LANE_BIT} printed, with the least and greatest over the eight bits",
                   f"narrowest eye: bit {worst['narrowest'][0]}, {worst['narrowest'][1]} sampler; "
                   f"least margin: bit {worst['closest'][0]}, {worst['closest'][1]} sampler"], figures)


# LANE BENCH
def lane_bench(vdd, folder, jobs):
    """Block runs, the logic on the model and the ZQ search, then the write and the two read decks on
    transistors, and the comparison."""
    cpu = {}
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    with ProcessPoolExecutor(jobs) as pool:
        # The ZQ search runs beside the block runs, and the write, which needs its codes, beside the read decks
        zq_job = pool.submit(ngspice.timed, impedance.logic_codes, folder / "zq", header, netlist, vdd)
        results, _, hold, (delays, _), _, block_cpu = block_runs(vdd, folder, pool)
        cpu.update(block_cpu)
        zq, cpu["zq"] = zq_job.result()
        driver = {"pd": int(zq["pd"]), "pu": int(zq["pu"])}
        write_bits = write.pattern()
        write_text = write.deck_head("koltap write lane", "tx_bit.sp") + write.build_deck(write_bits, driver, vdd, CHANNEL)
        write_job = pool.submit(ngspice.timed, ngspice.run, write_text, folder / "write", "write")

        corner = model.Corner(results)
        trained = train(results, folder, "zero")
        codes = lane_codes(trained["final"])
        chosen = dict(bit_codes(codes), **driver)

        plan = read_plan()
        read_folders = [folder / f"read{index}" for index in range(len(plan))]
        flight = results["wck_flight"]
        read_jobs = [pool.submit(ngspice.timed, ngspice.run, read_deck(part, chosen, hold, path, vdd, flight), path, "read")
                     for part, path in zip(plan, read_folders)]
        read_logs = []
        for index, job in enumerate(read_jobs):
            log, cpu[f"read{index}"] = job.result()
            read_logs.append(log)

        # The training's check at the trim's end codes, on each deck's own recording
        moves = window.shifts(delays, chosen["trim"])
        margin = window.MARGIN * abs(results["combiner"]["offset_lsb"])
        window_jobs = [pool.submit(ngspice.timed, window_replay, path, part, vdd, results["aperture"], moves, margin)
                       for part, path in zip(plan, read_folders)]
        replayed = []
        for index, job in enumerate(window_jobs):
            found, cpu[f"window{index}"] = job.result()
            replayed.append(found)
        _, cpu["write"] = write_job.result()

    aperture = results["aperture"]
    read = analyse_read(read_folders, plan, vdd, aperture)
    written = write.analyse(folder / "write", write_bits, vdd=vdd)
    charge = sum(ngspice.values(log)["qrx"] for log in read_logs)
    span = sum(read_stop(part, flight) - DRAM_START for part in plan)
    energy = -charge * vdd / (span / UI)

    # The tt code's instant comes from this corner's trim sweep, not from a read run at that code
    tt_offset = read["sampling_offset_ui"] + (delays[TT_TRIM_CODE] - delays[chosen["trim"]]) / UI

    # model against transistors, noise-free on the same PRBS7, codes and instants as the simulated bit
    compared = corner.noise_free({tap: chosen[tap] for tap in model.TAPS}, chosen["trim"])
    model_eye_mvppd = 1e3 * compared["eye_v"]
    modelled, _ = model_figures(results, corner, codes, raw=numpy.zeros((model.LANE_BITS, 2)))

    figures = {
        "bit_errors": written["write_errors"] + read["read_errors"],
        "write_errors": written["write_errors"],
        "read_errors": read["read_errors"],
        "bits_compared": written["write_bits_compared"] + read["read_bits_compared"],
        "write_eye_mv": written["write_eye_mv"],
        "combiner_eye_mvppd": read["combiner_eye_mvppd"],
        "read_energy_pj_per_bit": 1e12 * energy,
        "sampling_offset_ui": read["sampling_offset_ui"],
        "sampling_offset_tt_code_ui": tt_offset,
        "sampling_margin_ui": read["sampling_margin_ui"],
        "ck_settle_ui": read["ck_settle_ui"],
        "handoff_setup_ps": read["handoff_setup_ps"],
        "handoff_hold_ps": read["handoff_hold_ps"],
        **{f"window_errors_{code}": sum(found[code] for found in replayed) for code in window.CODES},
        "window_margin_mv": 1e3 * margin,
        **{name: read[name] for name in ("read_pre_main_ps", "read_main_post_ps") if name in read},
        "model_eye_mvppd": model_eye_mvppd,
        "model_margin_ui": compared["margin_ui"],
        "model_eye_error_pct": percent_error(model_eye_mvppd, read["combiner_eye_mvppd"]),
        "model_margin_error_pct": percent_error(compared["margin_ui"], read["sampling_margin_ui"]),
        **logic_figures(trained, codes),
        "pd_code": driver["pd"],
        "pu_code": driver["pu"],
        **{name: modelled[name] for name in ("searched_pre_code", "searched_main_code", "searched_post_code",
                                             "searched_trim_code", "eye_centre_ns", "chain_offset_mv",
                                             "wck_flight_ns", "sampler_aperture_ps", "vctrl_v", "eye_estimate_mvppd")},
        **{f"{name}_cpu_s": seconds for name, seconds in cpu.items()},
        "cpu_s": ngspice.cpu_seconds(),
    }
    print_figures([CODE_SOURCE, training_note(trained), DRIVER_SOURCE, RUNS_NOTE, f"the read decks simulate bit {LANE_BIT} at its own codes",
                   "model figures here are noise-free, on the same 127-bit PRBS7, codes and trim code",
                   f"window errors: decisions of samplers replayed on each read deck's recorded combiner output, "
                   f"clocked by its CK moved by the trim sweep's delay to each code, with the threshold moved by plus "
                   f"and then minus {window.MARGIN} offset LSBs, wrong ones out of {2 * BITS}"],
                  figures)


def percent_error(modelled, measured):
    """Model less transistors as a share of the transistors' figure, in per cent."""
    if not (numpy.isfinite(modelled) and numpy.isfinite(measured)) or measured == 0:
        raise ValueError(f"no error of {modelled} against {measured}")
    return float(100 * abs(modelled - measured) / abs(measured))


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m koltap.lane")
    parser.add_argument("bench", nargs="?", choices=("lane", "model"), default="lane")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    options = parser.parse_args(arguments)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not numpy.isfinite(vdd):
        raise SystemExit("SIGNOFF_VDD is not set: run this under signoff")
    ngspice.header(), ngspice.netlist()
    if not CHANNEL.is_file():
        raise SystemExit(f"no channel netlist {CHANNEL}: run make channel")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    (model_bench if options.bench == "model" else lane_bench)(vdd, folder, options.jobs)


if __name__ == "__main__":
    main(sys.argv[1:])
