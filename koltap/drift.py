import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

from koltap import delay_loop, lane, measure, ngspice, prbs, trim, write
from koltap.deck import CODES, UI, ckb_loads, clock_path, cml_nodeset, code_lines, offset_code, pod_source, ports

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = {"cold": -40.0, "hot": 125.0}
LEVELS = ["delay_line", "clock_section", "tx_bit"]
OPTIONS = ".option klu"
JOBS = 2                     # one worker for each temperature
PERIOD = 2 * UI              # WCK
DRAM_START = 0.3e-9
BITS = 40
FIRST_BIT = 88               # a stretch of the PRBS7 with 19 changes in its measured part
SETTLE = 6e-9                # bias, held vctrl and both paths settle before the measured window
LATENCY = 1.5e-9             # DQ pad to combiner output, with margin
LEAST_CYCLES = 8
SETTLED = 10e-12             # largest spread of the CK delay over the measured window
LEAST_CROSSINGS = 8
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")

# CODES
# The trim code is held at the middle of its range at both temperatures, as a trained code would be.
# The tap codes are the delay loop bench's tap loads of a trained read. The lane's searched codes
# differ from corner to corner, while this figure is a difference at one set of codes.
TRIM_CODE = trim.CODES // 2
TRIM_BITS = (trim.CODES - 1).bit_length()
TAPS = {"pre": delay_loop.CODES["cpre"], "main": delay_loop.CODES["cmain"], "post": delay_loop.CODES["cpost"]}


# DECK
def deck(vdd, header, hold, folder):
    """Clock path and data path of the receive bit from one DRAM bench, with vctrl held at a lock."""
    core = prbs.prbs7(127)
    bits = [core[(FIRST_BIT + index) % len(core)] for index in range(BITS)]
    wck = [index % 2 for index in range(BITS + 4)]
    stop = DRAM_START + BITS * UI + LATENCY
    lines = ["koltap drift of the sampling instant", f'.include "{header}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             "* driver legs merged by koltap.write.merged_legs from the cells above", write.merged_legs(ngspice.netlist()),
             *[f'.include "{ROOT / "circuits" / "top" / level}.sp"' for level in LEVELS], OPTIONS]

    # SUPPLIES AND BIAS
    # The reference currents and the codes are ideal sources.
    lines += [f"vdd vdd 0 {vdd:.4f}", *[f"ib{name} vdd ib_{name} 20u" for name in ("pre", "crx", "comb", "sw", "dly")],
              "xvref vref vdd 0 vref_gen", "xbias nbias ib_dly vdd 0 cgm_bias", "vcal cal 0 0"]
    lines += code_lines("cpre", TAPS["pre"]) + code_lines("cmain", TAPS["main"]) + code_lines("cpost", TAPS["post"])
    lines += code_lines("coff", offset_code(CODES["offset"])) + code_lines("csw", CODES["swing"])
    lines += code_lines("ph", TRIM_CODE, bits=TRIM_BITS) + code_lines("pdc", CODES["pd"]) + code_lines("puc", CODES["pu"])

    # DRAM BENCH
    # There is no channel, because the figure is a difference between two temperatures on the same bench.
    # The DRAM's 250 fF therefore sits on the controller's pad node. WCK edges sit at the centre of each bit.
    lines += pod_source("dq", "pad", bits, DRAM_START)
    lines += pod_source("wckt", "wckp", wck, DRAM_START + UI / 2)
    lines += pod_source("wckc", "wckn", [1 - bit for bit in wck], DRAM_START + UI / 2)

    # DRIVER IN READ MODE
    # The pull-up legs are the 60 ohm termination, and the driver carries the DQ pad's 200 fF.
    lines += ["vtxq txq 0 0", "vwen wen 0 0", "vodt odt 0 {vdd}",
              f"xtx txq pad wen odt {ports('pdc')} {ports('puc')} vdd 0 tx_driver"]

    # DATA PATH
    lines += ["xpre pad vref prep pren ib_pre cal vdd 0 preamp",
              "xline prep pren mainp mainn postp postn vctrl nbias vdd 0 delay_line",
              f"xcomb prep pren mainp mainn postp postn {ports('cpre')} {ports('cmain')} {ports('cpost')} {ports('coff')} "
              "combp combn ib_comb vdd 0 combiner",
              f"xswing {ports('csw')} combp combn refp refn refcm ib_sw vdd 0 swing_ref"]

    # CLOCK PATH
    lines += clock_path(TRIM_BITS, bias="ib_crx")

    # SAMPLERS
    lines += ["xeven combp combn refcm refcm ck qe qeb vdd 0 sampler", "xodd combp combn refcm refcm ckb qo qob vdd 0 sampler",
              "xerror combp combn refp refn ck qx qxb vdd 0 sampler", "xretime qo ck qor vdd 0 retime_latch"]

    # DESERIALISER CLOCK LOADS
    # The deserialisers and their load cell are each one CKB input inverter and its load, which leaves
    # out about 300 devices that load neither path.
    lines += ckb_loads()

    # WIRES
    lines += [f"cw_{node}{side} {node}{side} 0 {load}" for node, load in
              (("pre", "30f"), ("main", "15f"), ("post", "5f"), ("comb", "12f")) for side in "pn"]
    lines += ["cw_vctrl vctrl 0 20f"]

    # VCTRL HOLD
    # Vctrl sits on the filter capacitor at this temperature's own lock, as in the lane's read.
    lines += hold.splitlines()

    # The varactor model overflows in the first Newton steps from zero, so the CML nodes start at their common mode
    lines += [cml_nodeset(instance, level, vdd) for instance, level in
              (("xline.xsec1", delay_loop.SECTION), ("xline.xsec2", delay_loop.SECTION), ("xcsec", delay_loop.CLOCK_SECTION))]
    lines += [".nodeset " + " ".join(f"v({node})={vdd - 0.4:.3f}" for node in
                                     ("prep", "pren", "mainp", "mainn", "postp", "postn", "crxp", "crxn", "csecp", "csecn"))]

    saved = ["v(wckp)", "v(wckn)", "v(csecp)", "v(csecn)", "v(ck)", "v(ckb)", "v(combp)", "v(combn)", "v(vctrl)"]
    lines += [".save " + " ".join(saved), ".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {stop:.4e}",
              f"wrdata {Path(folder) / 'drift.txt'} {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def header_at(temperature, folder):
    """The corner's header with the bench's own temperature after the corner's .temp card."""
    # ngspice takes the last .temp card, so this one overrides the corner's. The corner gives the process
    # and supply, and both ends of the junction range are run at each, because a code trained at one end
    # must still hold at the other.
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ngspice.header().rstrip("\n") + f"\n.temp {temperature:g}\n")
    return path


# TEMPERATURE CHECK
def check_temperature(log, temperature):
    """Raise unless every analysis in an ngspice log ran at 'temperature'."""
    used = [float(value) for value in TEMPERATURE.findall(log)]
    if not used:
        raise RuntimeError("the ngspice log names no analysis temperature")
    wrong = [value for value in used if abs(value - temperature) > 1e-6]
    if wrong:
        raise RuntimeError(f"ngspice ran at {wrong[0]:g} C where {temperature:g} C was set")
    return used


# ANALYSIS
def _columns(columns, names):
    missing = [name for name in ("time", *names) if name not in columns]
    if missing:
        raise RuntimeError(f"the waveform lacks {', '.join(missing)}")
    time = numpy.asarray(columns["time"], float)
    if time.ndim != 1 or time.size < 3 or numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time must be one-dimensional and rise")
    waves = {}
    for name in names:
        wave = numpy.asarray(columns[name], float)
        if wave.shape != time.shape or not numpy.all(numpy.isfinite(wave)):
            raise ValueError(f"{name} is not a finite waveform on the time axis")
        waves[name] = wave
    return time, waves


def wrapped(value, ui=UI):
    """A phase difference brought into [-UI/2, UI/2)."""
    return (value + ui / 2) % ui - ui / 2


def clock_instants(columns, vdd, after, period=PERIOD):
    """For every WCK pad rising crossing after 'after': the delay to the next CK rising crossing (VDD/2),
    and the delay from the trim output's last crossing to that CK edge (converter and inverter).

    Returns the WCK crossings, the path delays and the converter delays as arrays."""
    time, waves = _columns(columns, ["v(wckp)", "v(wckn)", "v(csecp)", "v(csecn)", "v(ck)"])
    pad = measure.crossings(time, waves["v(wckp)"] - waves["v(wckn)"], 0.0)
    trim_out = measure.crossings(time, waves["v(csecp)"] - waves["v(csecn)"], 0.0)
    ck = measure.crossings(time, waves["v(ck)"], vdd / 2)
    crossings, delays, converter = [], [], []
    for crossing in pad[(pad >= after) & (pad + period <= time[-1])]:
        following = ck[ck > crossing]
        if not following.size or following[0] - crossing >= period:
            raise ValueError(f"no CK rising edge within a period of the WCK crossing at {crossing:.4e} s")
        edge = following[0]
        entry = trim_out[(trim_out < edge) & (trim_out > edge - period)]
        if not entry.size:
            raise ValueError(f"no trim output crossing within a period before the CK edge at {edge:.4e} s")
        crossings.append(crossing)
        delays.append(edge - crossing)
        converter.append(edge - entry[-1])
    if len(delays) < LEAST_CYCLES:
        raise ValueError(f"{len(delays)} WCK cycles with a CK edge after {after:.3e} s, fewer than {LEAST_CYCLES}")
    if numpy.ptp(delays) > SETTLED:
        raise ValueError(f"the CK delay spreads {numpy.ptp(delays) * 1e12:.1f} ps over the window, so the clock path "
                         "has not settled")
    return numpy.array(crossings), numpy.array(delays), numpy.array(converter)


def eye_centre(time, difference, reference, after, before, ui=UI):
    """Phase of the eye centre after the reference crossings: the circular mean phase of the
    differential signal's zero crossings in (after, before), plus half a UI, in [0, UI).

    Each crossing's phase is taken from the last reference crossing before it, modulo one UI.
    Returns the centre and the crossings' rms spread about their mean phase."""
    time, difference = numpy.asarray(time, float), numpy.asarray(difference, float)
    reference = numpy.sort(numpy.asarray(reference, float))
    if reference.ndim != 1 or reference.size == 0 or not numpy.all(numpy.isfinite(reference)):
        raise ValueError("the eye centre needs finite reference crossings")
    edges = numpy.concatenate([measure.crossings(time, difference, 0.0, rising) for rising in (True, False)])
    edges = edges[(edges > max(after, reference[0])) & (edges < before)]
    if edges.size < LEAST_CROSSINGS:
        raise ValueError(f"{edges.size} data crossings in the window, fewer than {LEAST_CROSSINGS}")
    last = reference[numpy.searchsorted(reference, edges, side="right") - 1]
    angle = 2 * numpy.pi * ((edges - last) % ui) / ui
    resultant = numpy.mean(numpy.exp(1j * angle))

    # A spread near a whole UI leaves no mean phase, which is a closed eye or a wrong reference
    if abs(resultant) < 0.5:
        raise ValueError(f"the data crossings spread over the UI (resultant {abs(resultant):.2f}), so the eye has no centre")
    mean = numpy.angle(resultant) * ui / (2 * numpy.pi)
    spread = float(numpy.sqrt(numpy.mean(wrapped(edges - last - mean, ui) ** 2)))
    return float((mean + ui / 2) % ui), spread


def temperature_figures(columns, vdd, aperture, after=SETTLE):
    """Path and converter delays, eye centre, and the instant (CK edge plus the sampler's aperture) less
    the eye centre, at one temperature."""
    if not numpy.isfinite(aperture):
        raise ValueError(f"no sampler aperture: {aperture}")
    time, waves = _columns(columns, ["v(combp)", "v(combn)"])
    crossings, delays, converter = clock_instants(columns, vdd, after)
    centre, spread = eye_centre(time, waves["v(combp)"] - waves["v(combn)"], crossings, after, time[-1])
    delay = float(delays.mean())
    instant = delay + aperture
    return {"delay": delay, "delay_spread": float(numpy.ptp(delays)), "converter": float(converter.mean()),
            "aperture": float(aperture), "instant": instant, "centre": centre, "crossing_spread": spread,
            "offset": float(wrapped(instant - centre))}


def drift(cold, hot, ui=UI):
    """Instant less eye centre, hot less cold, in UI. Each argument holds the sampling instant
    ('instant') and the eye centre ('centre') after the same WCK reference, in seconds."""
    for name, entry in (("cold", cold), ("hot", hot)):
        for key in ("instant", "centre"):
            if key not in entry or not numpy.isfinite(entry[key]):
                raise ValueError(f"the {name} figures need a finite {key}")
    return float(wrapped(wrapped(hot["instant"] - hot["centre"], ui) - wrapped(cold["instant"] - cold["centre"], ui), ui) / ui)


# RUNS
def at_temperature(name, vdd, folder):
    """The loop's lock from its preset, then the clock and data deck with vctrl held there and the lane's
    sampler aperture run, at one end of the temperature range. Returns vctrl, the figures and the CPU
    seconds of each run."""
    temperature = TEMPERATURES[name]
    folder = Path(folder) / name
    header = header_at(temperature, folder)
    corner_header = os.environ["SIGNOFF_HEADER"]
    cpu = {}
    os.environ["SIGNOFF_HEADER"] = str(header)
    try:
        (vctrl, hold), cpu["lock"] = ngspice.timed(lane.own_lock, vdd, folder / "lock")
        logs = sorted((folder / "lock").glob("*.log"))
        if not logs:
            raise RuntimeError(f"no lock log in {folder / 'lock'}")
        for path in logs:
            check_temperature(path.read_text(errors="replace"), temperature)
        log, cpu["deck"] = ngspice.timed(ngspice.run, deck(vdd, header, hold, folder / "deck"), folder / "deck", "drift")
        check_temperature(log, temperature)
        aperture_text = write.deck_head("koltap sampler aperture") + lane.aperture_deck(vdd)
        log, cpu["aperture"] = ngspice.timed(ngspice.run, aperture_text, folder / "aperture", "aperture")
        check_temperature(log, temperature)
    finally:
        os.environ["SIGNOFF_HEADER"] = corner_header
    aperture = lane.aperture_from(ngspice.read_wrdata(folder / "aperture" / "aperture.txt"), vdd)
    figures = temperature_figures(ngspice.read_wrdata(folder / "deck" / "drift.txt"), vdd, aperture)
    return vctrl, figures, cpu


def bench(vdd, folder, jobs=JOBS):
    with ProcessPoolExecutor(jobs) as pool:
        runs = {name: pool.submit(at_temperature, name, vdd, folder) for name in TEMPERATURES}
        results = {name: run.result() for name, run in runs.items()}

    figures = {"drift_ui": drift(results["cold"][1], results["hot"][1])}
    for name, (vctrl, measured, cpu) in results.items():
        figures[f"instant_{name}_ui"] = measured["offset"] / UI
        figures[f"path_delay_{name}_ps"] = 1e12 * measured["delay"]
        figures[f"converter_{name}_ps"] = 1e12 * measured["converter"]
        figures[f"aperture_{name}_ps"] = 1e12 * measured["aperture"]
        figures[f"eye_centre_{name}_ps"] = 1e12 * measured["centre"]
        figures[f"ck_spread_{name}_ps"] = 1e12 * measured["delay_spread"]
        figures[f"crossing_spread_{name}_ps"] = 1e12 * measured["crossing_spread"]
        figures[f"vctrl_{name}_v"] = vctrl
        figures.update({f"{run}_{name}_cpu_s": seconds for run, seconds in cpu.items()})
    figures.update(trim_code=TRIM_CODE, trim_bits=TRIM_BITS, cpu_s=ngspice.cpu_seconds())
    notes = [f"temperatures {TEMPERATURES['cold']:g} and {TEMPERATURES['hot']:g} C at this corner's process and supply, "
             f"checked in every ngspice log", f"trim code {TRIM_CODE} of {trim.CODES} held at both temperatures",
             "no channel: the DRAM bench drives the pads through 40 ohm, and the figure is a difference",
             "instants are CK rising edges plus the sampler's aperture at the same temperature"]
    lane.print_figures(notes, figures)


# RECORD
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
RECORDED = ("drift_ui", "instant_cold_ui", "instant_hot_ui", "path_delay_cold_ps", "path_delay_hot_ps",
            "converter_cold_ps", "converter_hot_ps", "aperture_cold_ps", "aperture_hot_ps", "eye_centre_cold_ps",
            "eye_centre_hot_ps", "vctrl_cold_v", "vctrl_hot_v", "cpu_s")


def read_run(log):
    """The figures of one corner's drift run from its command log, or the reason it gave none."""
    log = Path(log)
    if not log.is_file():
        return None, f"no log {log.name}: the run did not start"
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        found = FIGURE_LINE.match(line.strip())
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                figures[found[1]] = numpy.nan
            if not numpy.isfinite(figures[found[1]]):
                return None, f"garbled figure line: {line.strip()}"
    missing = [name for name in RECORDED if name not in figures]
    if missing:
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        return None, f"no {', '.join(missing)}; last line: {lines[-1] if lines else 'none'}"
    return figures, None


def commit_of(root=ROOT):
    """The commit checked out, marked where the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode:
        raise RuntimeError(f"git gave no commit: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def record(runs, corners, commit):
    """The datasheet's drift table in reStructuredText, a column a corner, failed runs with their reason."""
    results = {corner: read_run(Path(runs) / "spec" / "drift" / corner / "command.log") for corner in corners}
    lines = [".. Written by python -m koltap.drift record (make drift) from the runs in build/drift; not edited by hand.",
             "",
             f"Bench ``drift`` ran on commit {commit} at {', '.join(corners)}, on the schematic, outside CI.",
             "", ".. list-table::", "   :header-rows: 1", "", "   * - Figure", *[f"     - {corner}" for corner in corners]]
    for name in RECORDED:
        lines.append(f"   * - ``{name}``")
        lines += [f"     - {figures[name]:.4g}" if figures else "     - failed" for figures, _ in results.values()]
    failures = [f"- {corner}: {reason}" for corner, (_, reason) in results.items() if reason]
    lines += ["", *(["Failed runs:", "", *failures] if failures else ["Every run gave its figures."])]
    return "\n".join(lines) + "\n", bool(failures)


def main(arguments):
    if arguments[:1] == ["record"]:
        parser = argparse.ArgumentParser(prog="python -m koltap.drift record")
        parser.add_argument("runs", type=Path)
        parser.add_argument("--corners", required=True)
        parser.add_argument("--out", type=Path, required=True)
        options = parser.parse_args(arguments[1:])
        text, failed = record(options.runs, options.corners.split(","), commit_of())
        options.out.write_text(text)
        if failed:
            raise SystemExit(f"drift runs failed, recorded in {options.out}")
        return
    if arguments:
        raise SystemExit("usage: python -m koltap.drift [record RUNS --corners C1,C2 --out FILE]")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not numpy.isfinite(vdd):
        raise SystemExit("SIGNOFF_VDD is not set: run this under signoff")
    ngspice.header(), ngspice.netlist()
    bench(vdd, Path(os.environ.get("SIGNOFF_DIR", ".")).resolve())


if __name__ == "__main__":
    main(sys.argv[1:])
