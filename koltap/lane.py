import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from koltap import delay_loop, measure, ngspice, prbs, write

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "build" / "channel" / "channel.sp"
UI = 500e-12
BITS = 127
LEAD = 12                      # bits sent ahead of the compared window while the channel and chain fill
TAIL = 20                      # bits after it, so the last word reaches the deserialiser outputs
AGGRESSOR_SHIFTS = (42, 85)    # the neighbours carry the same PRBS7 on other phases
DRAM_START = 1e-9              # first DQ edge at the DRAM bench
EDGE = 80e-12
READ_LEVELS = ["delay_section", "clock_section", "delay_loop", "rx_bit", "tx_bit"]
OPTIONS = ".option klu"

# CODES AT TT
# Preset from block runs at tt (see the datasheet); the logic's adapted codes replace them.
CODES = {"pre": 12, "main": 63, "post": 20, "offset": 0, "swing": 24, "pd": 13, "pu": 19}

# DIVIDED CLOCKS
# The bench's 500 MHz and 250 MHz clocks for the deserialisers, one phase at every corner, set so that
# the word registers sit half way between the shift-register changes at tt.
DESER_PHASE = 0.27e-9


def code_lines(prefix, value, bits=6):
    if not 0 <= value < 2 ** bits:
        raise ValueError(f"code {prefix}={value} does not fit {bits} bits")
    return [f"v{prefix}{bit} {prefix}{bit} 0 " + ("{vdd}" if value >> bit & 1 else "0") for bit in range(bits)]


def offset_code(value):
    """Signed offset trim in the combiner's two's-complement port."""
    if not -32 <= value <= 31:
        raise ValueError(f"offset trim {value} is outside -32..31")
    return value & 63


def ports(prefix, count=6):
    return " ".join(f"{prefix}{bit}" for bit in range(count))


def pod_source(name, node, bits, delay, load="250f"):
    """A DRAM bench driver: 0 or VDDQ behind 40 ohm with 80 ps edges, so a zero reads 0.72 V at 60 ohm."""
    waveform = prbs.pwl(bits, UI, EDGE, 0.0, 1.0, delay)
    words = waveform[4:-1].split()
    points = " ".join(f"{words[i]} {{vdd*{words[i + 1]}}}" for i in range(0, len(words), 2))
    return [f"v{name} {name}_src 0 PWL({points})", f"r{name} {name}_src {node} 40", f"c{name} {node} 0 {load}"]


def bench_clock(name, period, delay, edge=50e-12):
    """A bench clock with real edges, through a 100 ohm source."""
    return [f"v{name} {name}_src 0 PULSE(0 {{vdd}} {delay:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})",
            f"r{name} {name}_src {name} 100"]


def delay_loop_clock():
    """The bench's 500 MHz clock at POD levels, as the delay-loop bench drives it."""
    return [f"vck ck_src 0 PULSE(0 {{vdd}} 0.3n 50p 50p {delay_loop.PERIOD / 2 - 50e-12:.4g} {delay_loop.PERIOD:.4g})",
            "rck_src ck_src ck500 40", "rck_term vdd ck500 60", "cck_pad ck500 0 200f"]


def cml_nodeset(instance, level, vdd):
    text = (ROOT / "circuits" / "top" / f"{level}.sp").read_text()
    nodes = sorted({word for line in text.splitlines() if line.split() and line.split()[-1] == "delay_cell"
                    for word in line.split()[1:5] if word not in ("inp", "inn", "outp", "outn")})
    if not nodes:
        raise RuntimeError(f"{level} holds no delay_cell")
    return ".nodeset " + " ".join(f"v({instance}.{node})={vdd - 0.4:.3f}" for node in nodes)


def read_stream():
    return prbs.prbs7(LEAD + BITS + TAIL)


def read_deck(bits, codes, loop_lines, folder, stop, vdd):
    aggressors = [bits[shift:] + bits[:shift] for shift in AGGRESSOR_SHIFTS]
    wck = [index % 2 for index in range(len(bits) + 4)]
    deck = ["koltap read lane", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            *[f'.include "{ROOT / "circuits" / "top" / level}.sp"' for level in READ_LEVELS], f'.include "{CHANNEL}"', OPTIONS]

    # SUPPLIES
    # The receiver, clock path and loop have their own source, so their energy is read apart from the termination.
    deck += ["vrx vdd 0 {vdd}", "vtx vddtx 0 {vdd}"]

    # DRAM BENCH
    deck += pod_source("dq", "dram_v", bits, DRAM_START)
    deck += pod_source("agga", "dram_a", aggressors[0], DRAM_START)
    deck += pod_source("aggb", "dram_b", aggressors[1], DRAM_START)
    # WCK edges sit at the centre of each bit
    deck += pod_source("wckt", "wck_far_p", wck, DRAM_START + UI / 2)
    deck += pod_source("wckc", "wck_far_n", [1 - bit for bit in wck], DRAM_START + UI / 2)

    # CHANNEL
    deck += ["xdq agg_a pad agg_b dram_a dram_v dram_b channel_dq", "xwck wckp wckn wck_far_p wck_far_n channel_wck"]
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
    deck += [f"ib{name} vdd ib_{name} 20u" for name in ("pre", "crx", "comb", "sw", "dly")]
    deck += ["vcal cal 0 0"]
    # DELAY LOOP
    # The replica loop runs through the read, started where the lane's own lock left it.
    deck += delay_loop_clock()
    deck += loop_lines
    deck += bench_clock("dck500", 2e-9, DRAM_START + DESER_PHASE) + bench_clock("dck250", 4e-9, DRAM_START + DESER_PHASE)
    deck += ["xrx pad wckp wckn vref vctrl nbias cal", f"+ {ports('cpre')} {ports('cmain')}", f"+ {ports('cpost')} {ports('coff')}",
             f"+ {ports('csw')} dck500 dck250", f"+ {ports('ev', 4)} {ports('od', 4)} {ports('er', 4)}",
             "+ ib_pre ib_crx ib_comb ib_sw ib_dly vdd 0 rx_bit"]

    # The varactor model overflows in the first Newton steps from zero, so the CML nodes start at their common mode
    deck += [cml_nodeset(instance, level, vdd) for instance, level in
             (("xrx.xline.xsec1", "delay_section"), ("xrx.xline.xsec2", "delay_section"), ("xrx.xcsec", "clock_section"))]
    deck += [".nodeset " + " ".join(f"v(xrx.{node})=" + "{vdd-0.4}" for node in
                                    ("prep", "pren", "mainp", "mainn", "postp", "postn", "crxp", "crxn", "csecp", "csecn"))]

    saved = ["v(xrx.combp)", "v(xrx.combn)", "v(xrx.ck)", "v(xrx.ckb)", "v(dck250)", "v(vctrl)", "v(dll_lock)", "v(pad)",
             *[f"v({stream}{bit})" for stream in ("ev", "od", "er") for bit in range(4)],
             "v(xrx.qe)", "v(xrx.qo)", "v(xrx.qor)", "v(xrx.qx)",
             *[f"v(xrx.{tap}{side})" for tap in ("pre", "main", "post") for side in "pn"],
             *[f"v(xrx.{deser}.{node})" for deser in ("xdeven", "xdodd") for node in ("sh0", "sh1", "sh2", "sh3", "wordclk")]]
    # Only these vectors are kept, since every node of this deck at every timepoint would need several GB
    deck += [".save " + " ".join(saved) + " i(vrx)"]
    # The analysis is started from the control block alone, because a .tran card there as well runs it twice in batch mode
    deck += [f".meas tran qrx integ i(vrx) from={DRAM_START:.4e} to={stop:.4e}",
             ".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {stop:.4e}", "rusage all",
             f"wrdata {folder / 'read.txt'} {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(deck) + "\n"


# READ ANALYSIS
APERTURE = 25e-12   # sampler aperture delay at tt, from the sampler's own bench
ALIGN_BITS = 64     # received bits that set the latency


def sampling_instants(columns, vdd):
    rising = [measure.crossings(columns["time"], columns[name], vdd / 2) for name in ("v(xrx.ck)", "v(xrx.ckb)")]
    return numpy.sort(numpy.concatenate(rising)) + APERTURE


def read_words(columns, vdd, after):
    """Bits from the deserialiser outputs in time order, read at the middle of each word."""
    edges = measure.crossings(columns["time"], columns["v(dck250)"], vdd / 2)
    edges = edges[edges > after]
    if edges.size < 2:
        raise ValueError("fewer than two word clocks after the chain filled")
    bits = []
    for edge in edges[:-1] + 2e-9:
        # The odd stream is retimed onto CK, so at each CK edge the pair is (even k, odd k-1)
        for index in range(4):
            for stream in ("od", "ev"):
                level = numpy.interp(edge, columns["time"], columns[f"v({stream}{index})"])
                bits.append(int(level > vdd / 2))
    return bits


def analyse_read(folder, sent, vdd):
    columns = ngspice.read_wrdata(Path(folder) / "read.txt")
    window = sent[LEAD:LEAD + BITS]
    figures = {}

    # deserialiser outputs
    # Latency from the last bits, since the first words hold the chain's start-up
    received = read_words(columns, vdd, after=DRAM_START)
    if len(received) < ALIGN_BITS:
        raise ValueError(f"the deserialisers gave only {len(received)} bits")
    shift, _ = measure.align(received[-ALIGN_BITS:], sent)
    start = LEAD - shift + len(received) - ALIGN_BITS
    if start < 0 or start + BITS > len(received):
        raise ValueError(f"the deserialisers gave {len(received)} bits, which do not cover the compared window")
    figures["read_errors"], figures["read_bits_compared"] = measure.compare_bits(window, received[start:start + BITS])

    # combiner eye at the tracked sampling instants
    instants = sampling_instants(columns, vdd)
    difference = columns["v(xrx.combp)"] - columns["v(xrx.combn)"]
    instants = instants[(instants > DRAM_START + 8e-9) & (instants < columns["time"][-1] - UI)]
    decided = [int(level > 0) for level in numpy.interp(instants, columns["time"], difference)]
    shift, _ = measure.align(decided, sent)
    chosen = [index for index in range(len(decided)) if LEAD <= index + shift < LEAD + BITS]
    bits = [sent[index + shift] for index in chosen]
    figures["combiner_eye_mvppd"] = 1e3 * measure.eye_at_instants(columns["time"], difference, instants[chosen], bits, UI / 4)

    # tracked instant against the eye's own centre
    offsets = numpy.linspace(-0.5, 0.5, 41) * UI
    heights = [measure.eye_at_instants(columns["time"], difference, instants[chosen] + offset, bits, UI / 4)
               for offset in offsets]
    best = numpy.flatnonzero(numpy.isclose(heights, max(heights), rtol=0, atol=1e-3))
    figures["sampling_offset_ui"] = float(offsets[best].mean() / UI)

    # hand-off from the shift registers to the word registers
    margins = [measure.handoff_margins(columns["time"], [columns[f"v(xrx.{deser}.sh{bit})"] for bit in range(4)],
                                       columns[f"v(xrx.{deser}.wordclk)"], vdd / 2) for deser in ("xdeven", "xdodd")]
    figures["handoff_setup_ps"] = 1e12 * min(setup for setup, _ in margins)
    figures["handoff_hold_ps"] = 1e12 * min(hold for _, hold in margins)
    return figures


# LANE
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m koltap.lane")
    parser.parse_args(arguments)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not numpy.isfinite(vdd):
        raise SystemExit("SIGNOFF_VDD is not set: run this under signoff")
    ngspice.header(), ngspice.netlist()
    if not CHANNEL.is_file():
        raise SystemExit(f"no channel netlist {CHANNEL}: run make channel")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # own delay-loop lock from the fixed start
    vctrl, loop_text = delay_loop.lane_lock(folder / "lock")
    lock_cpu = cpu_seconds()

    # write and read side by side
    read_bits = read_stream()
    stop = DRAM_START + len(read_bits) * UI + 9e-9
    read_text = read_deck(read_bits, CODES, loop_text.split("\n"), folder / "read", stop, vdd)
    write_bits = write.pattern()
    write_text = write.deck_head("koltap write lane", "tx_bit.sp") + write.build_deck(
        write_bits, {"pd": CODES["pd"], "pu": CODES["pu"]}, vdd, CHANNEL)
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(ngspice.run, read_text, folder / "read", "read"),
                pool.submit(ngspice.run, write_text, folder / "write", "write")]
        read_log = jobs[0].result()
        jobs[1].result()

    read = analyse_read(folder / "read", read_bits, vdd)
    written = write.analyse(folder / "write", write_bits, vdd=vdd)
    energy = -ngspice.values(read_log)["qrx"] * vdd / ((stop - DRAM_START) / UI)

    figures = {
        "bit_errors": written["write_errors"] + read["read_errors"],
        "write_errors": written["write_errors"],
        "read_errors": read["read_errors"],
        "bits_compared": written["write_bits_compared"] + read["read_bits_compared"],
        "write_eye_mv": written["write_eye_mv"],
        "combiner_eye_mvppd": read["combiner_eye_mvppd"],
        "read_energy_pj_per_bit": 1e12 * energy,
        "sampling_offset_ui": read["sampling_offset_ui"],
        "handoff_setup_ps": read["handoff_setup_ps"],
        "handoff_hold_ps": read["handoff_hold_ps"],
        "vctrl_v": vctrl,
        "lock_cpu_s": lock_cpu,
        "cpu_s": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
