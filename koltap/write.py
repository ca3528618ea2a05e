"""PRBS write through the serialiser, driver and channel, read at the DRAM pad."""

import os
import re
import sys
from pathlib import Path

import numpy

from koltap import measure, ngspice, prbs
from koltap.deck import CHANNEL

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
WORD = 8
START = 1e-9  # first rising edge of every bench clock
EDGE = 40e-12  # bench clock and data edges
LAUNCH = 2.1e-9  # words change just after the falling edge of ck250
LATENCY = 1.5e-9  # from the first rising edge of ck250 to the first bit at the serialiser output
DRAM_PAD = 250e-15
DRAM_TERMINATION = 60.0
PREFIX = 17  # bits of the pattern's own tail sent first, so every compared bit has a full history
AGGRESSOR_SHIFTS = (42, 85)  # the neighbours carry the same PRBS7 on other phases, as in the read
AGGRESSOR_EDGE = 60e-12
FLIGHT = 9.5e-9  # serialiser to DRAM pad and half a UI, so the last compared bit has arrived
LEG_COUNTS = {"pod_leg_pd": 6, "pod_leg_pu": 4}


def pattern(count=127, prefix=PREFIX):
    """PRBS7 with a cyclic prefix, padded with its own start to whole words."""
    core = prbs.prbs7(count)
    bits = core[-prefix:] + core if prefix else list(core)
    while len(bits) % WORD:
        bits.append(core[len(bits) - prefix - count])
    return bits


def merged_cell(netlist, cell, count):
    """The subcircuit 'cell' from a netlist with every element scaled by m=count, named cell_m<count>."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    body, logical = [], []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    else:
        raise ValueError(f"subcircuit {cell} has no .ends")
    for line in logical:
        text = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not text or text[0].lower() not in "xrcm":
            body.append(line)
            continue
        for key in ("m", "mult") if "sky130_fd_pr__" in text else ("m",):
            found = re.search(rf"\b{key}\s*=\s*(\S+)", text)
            if found:
                text = text[:found.start(1)] + f"{{({found.group(1).strip('{}')})*{count}}}" + text[found.end(1):]
            else:
                text += f" {key}={count}"
        body.append(text)
    ports = lines[start].split()[2:]
    return "\n".join([f".subckt {cell}_m{count} {' '.join(ports)}", *body, ".ends"]) + "\n"


def merged_legs(netlist):
    return "".join(merged_cell(netlist, cell, count) for cell, count in LEG_COUNTS.items())


def inverter(name, source, node, vdd="vdd", wn=2, wp=4):
    return (f"x{name}n {node} {source} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29 * wn:.3g} as={0.29 * wn:.3g} "
            f"pd={2 * wn + 0.58:.3g} ps={2 * wn + 0.58:.3g}\n"
            f"x{name}p {node} {source} {vdd} {vdd} sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29 * wp:.3g} "
            f"as={0.29 * wp:.3g} pd={2 * wp + 0.58:.3g} ps={2 * wp + 0.58:.3g}\n")


def clock(name, period, vdd, inverted=False):
    # The source drives the complement, and a kit inverter gives the clock its edges
    high, low = (vdd, 0) if not inverted else (0, vdd)
    return (f"vsrc_{name} src_{name} 0 PULSE({high} {low} {START - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{period / 2 - EDGE:.4e} {period:.4e})\n" + inverter(f"buf_{name}", f"src_{name}", name))


def build_deck(bits, codes, vdd, channel_spice, stop=None):
    """Deck body: the caller puts the title, the kit header and the cell and level includes first."""
    bits = list(bits)
    if not bits or len(bits) % WORD or {*bits} - {0, 1}:
        raise ValueError("bits must be whole 8-bit words of 0 and 1")
    if set(codes) != {"pd", "pu"} or any(not 0 <= codes[key] < 64 for key in codes):
        raise ValueError("codes needs 'pd' and 'pu', each 0 to 63")
    channel_spice = Path(channel_spice)
    if not channel_spice.is_file():
        raise FileNotFoundError(f"no channel netlist {channel_spice}")
    words = len(bits) // WORD
    stop = stop or START + LATENCY + len(bits) * UI + FLIGHT

    deck = [".option klu", f".include {channel_spice}", "", "* SUPPLIES",
            f"vsup vdd 0 {vdd}", f"vdram vddq 0 {vdd}", f"vwen wen 0 {vdd}", "vodt odt 0 0", ""]

    deck.append("* CLOCKS")
    deck.append(clock("ck1g", 1e-9, vdd) + clock("ck1gb", 1e-9, vdd, inverted=True)
                + clock("ck500", 2e-9, vdd) + clock("ck250", 4e-9, vdd))

    deck.append("* DATA WORDS")
    for lane in range(WORD):
        lane_bits = [bits[word * WORD + lane] for word in range(words)]
        # Word 0 is present from the start and taken at the first rising edge of ck250
        source = prbs.pwl(lane_bits, 4e-9, EDGE, vdd, 0.0, START + LAUNCH - 4e-9)
        deck.append(f"vsrc_d{lane} src_d{lane} 0 {source}")
        deck.append(inverter(f"buf_d{lane}", f"src_d{lane}", f"d{lane}", wn=0.42, wp=0.84))

    pd = " ".join("vdd" if codes["pd"] >> bit & 1 else "0" for bit in range(6))
    pu = " ".join("vdd" if codes["pu"] >> bit & 1 else "0" for bit in range(6))
    deck += ["* TRANSMIT BIT", f"xtx d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck250 pad wen odt {pd} {pu} vdd 0 tx_bit", ""]

    # The neighbours' drivers are bench sources of 40 ohm with their bit edges on the victim's
    deck.append("* AGGRESSORS")
    for name, shift in zip("ab", AGGRESSOR_SHIFTS):
        neighbour = bits[shift:] + bits[:shift]
        source = prbs.pwl(neighbour, UI, AGGRESSOR_EDGE, 0.0, vdd, START + LATENCY)
        deck += [f"vagg_{name} agg_{name}_src 0 {source}", f"ragg_{name}_near agg_{name}_src agg_{name}_near 40",
                 f"cagg_{name}_near agg_{name}_near 0 200f"]
    deck += ["", "* CHANNEL AND DRAM END", "xch agg_a_near pad agg_b_near agg_a_far dram agg_b_far channel_dq",
             f"ragg_a_far agg_a_far vddq {DRAM_TERMINATION}", f"ragg_b_far agg_b_far vddq {DRAM_TERMINATION}",
             f"cagg_a_far agg_a_far 0 {DRAM_PAD}", f"cagg_b_far agg_b_far 0 {DRAM_PAD}",
             f"cdram dram 0 {DRAM_PAD}", f"rdram dram vddq {DRAM_TERMINATION}", ""]

    # Only these vectors are kept, since every node at every timepoint would need GBs
    deck += [".save v(dram) v(pad) v(xtx.q) i(vsup)", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"tran 5p {stop:.4e} 0 5p", "wrdata write.txt v(dram) v(pad) v(xtx.q) i(vsup)", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def first_bit(time, volts, bits, start, ui, span):
    """Start time of the first bit, found by correlating bit-centre samples with the bits sent."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    signs = 2 * numpy.asarray(bits, float) - 1
    level = volts - volts.mean()
    candidates = start + numpy.arange(0, span, ui / 20)
    centres = numpy.arange(len(bits)) * ui + ui / 2
    last = time[-1] - centres[-1]
    candidates = candidates[candidates <= last]
    if candidates.size == 0:
        raise ValueError("the waveform ends before the bits could have arrived")
    score = [numpy.dot(signs, numpy.interp(candidate + centres, time, level)) for candidate in candidates]
    return float(candidates[int(numpy.argmax(score))])


def edge_jitter(time, volts, threshold, ui=UI, after=0.0):
    """Peak-to-peak deviation of the threshold crossings from the best-fitting grid of whole UIs."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2 or not numpy.all(numpy.isfinite(volts)):
        raise ValueError("time and voltage must be equal finite arrays")
    above = volts > threshold
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    index = index[time[index] >= after]
    if index.size < 4:
        raise ValueError("fewer than four edges to time")
    fraction = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    slots = numpy.round((crossings - crossings[0]) / ui)
    offset = numpy.mean(crossings - slots * ui)
    residual = crossings - slots * ui - offset
    return float(residual.max() - residual.min())


def analyse(folder, bits, skip=PREFIX, ui=UI, start=START + LATENCY, span=20e-9, vdd=None):
    """Errors and eye at the DRAM pad, bits[skip:] being those compared."""
    data = ngspice.read_wrdata(Path(folder) / "write.txt")
    if "v(dram)" not in data:
        raise RuntimeError("the write waveform has no v(dram)")
    time, volts = data["time"], data["v(dram)"]
    bits = list(bits)
    if skip < 0 or skip >= len(bits):
        raise ValueError("nothing left to compare")
    compared = bits[skip:]

    # alignment and mid level
    first = first_bit(time, volts, bits, start, ui, span) + skip * ui
    centre, _ = measure.best_centre(time, volts, compared, first, ui, window=0.5)
    starts = first + ui * numpy.arange(len(compared)) + centre
    sampled = numpy.interp(starts, time, volts)
    ones, zeros = sampled[numpy.array(compared) == 1], sampled[numpy.array(compared) == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("the compared bits need both ones and zeros")
    mid = (ones.mean() + zeros.mean()) / 2

    got = measure.decide(time, volts, len(compared), first, ui, centre, threshold=mid)
    errors, count = measure.compare_bits(compared, got)
    height = measure.eye_height(time, volts, compared, first, ui, centre, window=0.5)
    figures = {"write_errors": errors, "write_bits_compared": count, "write_eye_mv": 1e3 * height,
               "write_mid_v": mid, "write_high_v": float(ones.mean()), "write_low_v": float(zeros.mean()),
               "write_delay_ns": 1e9 * (first - skip * ui + centre - ui / 2 - start)}

    if vdd is not None and "v(xtx.q)" in data:
        figures["serialiser_jitter_ps"] = 1e12 * edge_jitter(time, data["v(xtx.q)"], vdd / 2, ui, after=first - 10e-9)

    if vdd is not None and "i(vsup)" in data:
        window = (time >= first) & (time <= first + len(compared) * ui)
        current = -numpy.trapezoid(data["i(vsup)"][window], time[window]) / (len(compared) * ui)
        figures["write_energy_pj_per_bit"] = 1e12 * current * vdd * ui
    return figures


def serialiser_deck(bits, vdd):
    """ser8 on its own supply, loaded by the data inputs of six pull-down and four pull-up legs held idle,
    each set of legs one merged instance (merged_legs), which deck_head places with legs=True."""
    bits = list(bits)
    if not bits or len(bits) % WORD or {*bits} - {0, 1}:
        raise ValueError("bits must be whole 8-bit words of 0 and 1")
    words = len(bits) // WORD
    deck = ["* SUPPLIES", f"vsup vdd 0 {vdd}", f"vser vser 0 {vdd}", "ven en 0 0", "", "* CLOCKS",
            clock("ck1g", 1e-9, vdd) + clock("ck1gb", 1e-9, vdd, inverted=True)
            + clock("ck500", 2e-9, vdd) + clock("ck250", 4e-9, vdd), "* DATA WORDS"]
    for lane in range(WORD):
        lane_bits = [bits[word * WORD + lane] for word in range(words)]
        deck.append(f"vsrc_d{lane} src_d{lane} 0 {prbs.pwl(lane_bits, 4e-9, EDGE, vdd, 0.0, START + LAUNCH - 4e-9)}")
        deck.append(inverter(f"buf_d{lane}", f"src_d{lane}", f"d{lane}", wn=0.42, wp=0.84))
    deck += ["* SERIALISER AND LEG INPUTS", "xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck250 q vser 0 ser8",
             "cw_q q 0 30f"]
    deck += [f"xpd idle q en 0 0 0 0 0 0 vdd 0 pod_leg_pd_m{LEG_COUNTS['pod_leg_pd']}",
             f"xpu idle q en 0 0 0 0 0 0 0 vdd 0 pod_leg_pu_m{LEG_COUNTS['pod_leg_pu']}"]
    stop = START + LATENCY + len(bits) * UI + 2e-9
    deck += ["ridle idle 0 1k", "", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"tran 5p {stop:.4e} 0 5p", "wrdata serialiser.txt v(q) i(vser)", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def serialiser_figures(folder, bits, vdd, ui=UI):
    data = ngspice.read_wrdata(Path(folder) / "serialiser.txt")
    if "v(q)" not in data or "i(vser)" not in data:
        raise RuntimeError("the serialiser waveform needs v(q) and i(vser)")
    time, volts = data["time"], data["v(q)"]
    first = first_bit(time, volts, bits, START + LATENCY, ui, 2e-9)
    centre, _ = measure.best_centre(time, volts, bits, first, ui)
    errors, count = measure.compare_bits(bits, measure.decide(time, volts, len(bits), first, ui, centre, vdd / 2))
    window = (time >= first) & (time <= first + len(bits) * ui)
    power = -numpy.trapezoid(data["i(vser)"][window], time[window]) / (time[window][-1] - time[window][0]) * vdd
    return {"serialiser_errors": errors, "serialiser_bits": count,
            "serialiser_jitter_ps": 1e12 * edge_jitter(time, volts, vdd / 2, ui, after=first + 2 * ui),
            "serialiser_latency_ps": 1e12 * (first - START), "serialiser_power_mw": 1e3 * power}


def deck_head(title, *levels, legs=False):
    """Title, kit header, cells, the merged driver legs where tx_bit is placed or 'legs' asks for them,
    and the levels above."""
    ngspice.header()
    lines = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    if legs or "tx_bit.sp" in levels:
        lines.append("* driver legs merged by koltap.write.merged_legs from the cells above\n"
                     + merged_legs(ngspice.netlist()).rstrip())
    return "\n".join(lines + [f".include {ROOT / 'circuits' / 'top' / level}" for level in levels]) + "\n"


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("write", "serialiser"):
        raise SystemExit("usage: python -m koltap.write write|serialiser")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not numpy.isfinite(vdd):
        raise SystemExit("SIGNOFF_VDD is not set: run this under signoff")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    if arguments[0] == "serialiser":
        # Ten words are enough to show every transition the final mux makes
        bits = pattern()[:80]
        ngspice.run(deck_head("serialiser jitter and power", legs=True) + serialiser_deck(bits, vdd), folder, "serialiser")
        figures = serialiser_figures(folder, bits, vdd)
    else:
        from koltap import impedance
        codes = impedance.calibrate(folder / "zq", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
        bits = pattern()
        chosen = {"pd": int(codes["pd_code"]), "pu": int(codes["pu_code"])}
        body = build_deck(bits, chosen, vdd, CHANNEL)
        ngspice.run(deck_head("write path PRBS7 at 2 Gb/s", "tx_bit.sp") + body, folder, "write")
        figures = analyse(folder, bits, vdd=vdd) | {"write_pd_code": chosen["pd"], "write_pu_code": chosen["pu"]}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
