import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from koltap import deck, measure_delay, ngspice, prbs

ROOT = Path(__file__).resolve().parents[1]
SECTION = ROOT / "circuits/delay_section.sp"
LEVELS = [ROOT / "circuits/top/delay_line.sp", ROOT / "circuits/top/delay_loop.sp"]

UI = 500e-12
PERIOD = 2e-9
CHOP_DIVIDE = 8  # 62.5 MHz, about 15 times the loop bandwidth
CHOP_DELAY = 200e-12  # after the bench clock's rising edge, as a divider flip-flop would switch
RELEASE = 25e-9  # the mixer filter needs about 5 time constants to leave its power-up state
LOCK_STOP = 250e-9
STOPPED_STOP = 200e-9
LOCK_BAND = 10e-3  # vctrl within 10 mV of its final value, under 2 ps of section delay near the lock
FINAL_WINDOW = 40e-9
SETTLE = 30e-9
BITS = 127
STEP = "20p"
LOCK_STEP = "20p"  # the locked vctrl moves 0.4 mV at tt against a 10 ps step
BENCH_LOCK_STEP = "40p"


@dataclass(frozen=True)
class Schedule:
    lock_stop: float
    final_window: float
    settle: float
    bits: int
    step: str
    lock_step: str


# SCHEDULES
# The full schedule locks at 40 ps and runs the PRBS at 20 ps. Against a 20 ps lock and a 10 ps
# PRBS, both spacings moved by under 1 ps at every corner (ss_cold: vctrl 2.8 mV, spacings 0.15
# and -0.58 ps) for about 30 % less CPU. The lane's lock keeps LOCK_STEP.
# A mismatch sample runs a shorter lock and a short PRBS. At tt without mismatch it reads both
# spacings about 2 ps longer than the full schedule, because vctrl is still 3 mV short of its
# lock. A 150 ns lock read 5 ps long. Its lock stays at 20 ps, because on the shorter lock a
# 40 ps step moved the spacings of samples 2 and 3 by 2 to 4 ps.
FULL = Schedule(LOCK_STOP, FINAL_WINDOW, SETTLE, BITS, STEP, BENCH_LOCK_STEP)
SAMPLE = Schedule(200e-9, 20e-9, 5e-9, 47, STEP, LOCK_STEP)
CODES = {"cpre": 8, "cmain": 63, "cpost": 24, "coff": 0}  # tap loads as in a trained read

# READ DRIVE
# The main line takes its PRBS as a read delivers it, from the DRAM bench driver through the DQ
# channel with both aggressors, because the sections' delay follows the swing that they carry.
LEAD = 10  # bits sent ahead of the measured ones, for their ISI history

# VCTRL LOAD
# The lane carries two main-line sections, the replica and the clock path on vctrl.
CLOCK_SECTION = ROOT / "circuits/top/clock_section.sp"
MAIN_SECTIONS = 2

# Detector and filter nodes that a later run starts from
STATE_NODES = ["xloop.xpd.op", "xloop.xpd.on", "xloop.xpd.da", "xloop.xpd.db", "xloop.xpd.dn",
               "xloop.xfilter.vz"]


def cell_instances(level):
    """Instance lines, split into words, of the delay cells that a netlist level places. A cell may be
    placed through a subcircuit of the same file that holds exactly one delay_cell, as the clock
    section's clock_cell does."""
    bodies = {}
    name = None
    for line in Path(level).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None and words[0][0].lower() == "x":
            bodies[name].append(words)
    wrappers = {block for block, body in bodies.items() if [words[-1] for words in body].count("delay_cell") == 1}
    placed = {words[-1] for body in bodies.values() for words in body}
    instances = [words for block, body in bodies.items() if block not in placed for words in body
                 if words[-1] == "delay_cell" or words[-1] in wrappers]
    if not instances:
        raise RuntimeError(f"{level} holds no delay_cell")
    return instances


def cells_in(level):
    """The delay cells that a netlist level places."""
    return len(cell_instances(level))


def _cells_per_section():
    return cells_in(SECTION)


def _nodeset(section, outputs, level):
    # The varactor model's charge overflows in the first Newton steps from zero, so every
    # varactor node starts at the common mode.
    cells = _cells_per_section()
    nodes = [f"{section}.{side}{index}" for index in range(1, cells) for side in "ab"] + outputs
    return ".nodeset " + " ".join(f"v({node})={level:.3f}" for node in nodes)


def _codes(vdd):
    lines = []
    for name, code in CODES.items():
        lines += [f"v{name}{bit} {name}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)]
    return "\n".join(lines)


def _bus(name):
    return " ".join(f"{name}{bit}" for bit in range(6))


def _pod_source(name, node, wave):
    # Bench driver: 40 ohm to the source, 60 ohm termination to VDDQ, pad capacitance
    return (f"v{name} {name}_src 0 {wave}\nr{name}_src {name}_src {node} 40\n"
            f"r{name}_term vdd {node} 60\nc{name}_pad {node} 0 200f")


def _logic_source(name, wave):
    # Bench stand-in for a logic output: real edges through 100 ohm
    return f"v{name} {name}_src 0 {wave}\nr{name}_src {name}_src {name} 100"


def clock(vdd, period=PERIOD):
    return f"pulse(0 {vdd} 0.3n 50p 50p {period / 2 - 50e-12:.4g} {period:.4g})"


def chop(vdd):
    # Stands in for a divide-by-8 of the bench clock
    period = CHOP_DIVIDE * PERIOD
    return f"pulse(0 {vdd} {0.3e-9 + CHOP_DELAY:.4g} 50p 50p {period / 2 - 50e-12:.4g} {period:.4g})"


def preset(vdd, release=RELEASE):
    """The logic's preset: high from the start, released at 'release', or held for good with None."""
    if release is None:
        return f"dc {vdd}"
    if release <= 0:
        return "dc 0"
    return f"pwl(0 {vdd} {release:.4g} {vdd} {release + 100e-12:.4g} 0)"


def held_vctrl_lines(vctrl, instance="xhold"):
    """Lines of a read deck that hold vctrl at a locked value on the loop filter's own capacitor,
    with the preset released, for a deck that holds vdd and the sections on net vctrl."""
    if not math.isfinite(vctrl) or vctrl <= 0:
        raise ValueError(f"no locked vctrl to hold: {vctrl}")
    return [
        f"v{instance}_preset {instance}_preset 0 0",
        f"{instance} vctrl {instance}_preset vdd 0 loop_filter",
        f".ic v(vctrl)={vctrl:.5f} v({instance}.vz)={vctrl:.5f}",
    ]


def replica_text(vdd, instance="xloop"):
    """Instance lines of the replica loop for a deck that already holds vref, nbias, vdd, the bench
    clock at node ck500, the chop clock at node chop and the preset at node preset."""
    nets = {name: f"{instance}_{name}" for name in ("refp", "refn", "dlyp", "dlyn")}
    ibias = {name: f"{instance}_ibias_{name}" for name in ("pre", "pd", "tap")}
    lines = [f"i{instance}_{name} vdd {node} 20u" for name, node in ibias.items()]
    lines += [
        f"{instance} ck500 vref chop preset {nets['refp']} {nets['refn']} {nets['dlyp']} {nets['dlyn']} vctrl dll_lock "
        f"nbias {ibias['pre']} {ibias['pd']} {ibias['tap']} vdd 0 dll_replica",
        _nodeset(f"{instance}.xsec", list(nets.values()), vdd - 0.4),
    ]
    return "\n".join(lines)


def _deck(vdd, ck, chop_wave, preset_wave, stop, main_line=None, start=None, step=STEP):
    common_mode = vdd - 0.4
    load = cells_in(CLOCK_SECTION) + (0 if main_line else MAIN_SECTIONS * _cells_per_section())
    lines = [
        "delay loop",
        ngspice.header(),
        ngspice.netlist(),
        *[f".include {level}" for level in LEVELS],
        # The kit varactor's charge overflows cosh when gmin stepping swings a node by
        # kilovolts, so the operating point gets more Newton steps before it falls back.
        ".option itl1=500",
        "",
        "* SUPPLY AND REFERENCES",
        "vsup vdd 0 {vdd}",
        "xvref vref vdd 0 vref_gen",
        "ibias vdd ibias_bias 20u",
        "xbias nbias ibias_bias vdd 0 cgm_bias",
        "",
        "* CLOCKS AND PRESET",
        _pod_source("ck", "ck500", ck),
        _logic_source("chop", chop_wave),
        _logic_source("preset", preset_wave),
        "",
        "* REPLICA LOOP",
        replica_text(vdd),
        "",
        "* VCTRL LOAD",
        f"xload vctrl nbias vdd 0 vctrl_load cells={load}",
        f".nodeset v(xload.outp)={common_mode:.3f} v(xload.outn)={common_mode:.3f}",
    ]
    if start:
        # Starts vctrl, the filter and the detector's amplifier where the lock left them, so the
        # main-line run does not begin with a kick on vctrl.
        lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in start.items()))
    probes = "v(vctrl) v(dll_lock) v(xloop.xpd.large) v(xloop.xpd.boost) " + " ".join(f"v({node})" for node in STATE_NODES)
    if main_line:
        lines += [
            "",
            "* MAIN LINE",
            _codes(vdd),
            *main_line,
            "ipre vdd ibias_pre 20u",
            "icomb vdd ibias_comb 20u",
            "xpre dq vref prep pren ibias_pre 0 vdd 0 preamp",
            "xline prep pren mainp mainn postp postn vctrl nbias vdd 0 delay_line",
            f"xcomb prep pren mainp mainn postp postn {_bus('cpre')} {_bus('cmain')} {_bus('cpost')} {_bus('coff')} "
            "combp combn ibias_comb vdd 0 combiner",
            _nodeset("xline.xsec1", ["prep", "pren", "mainp", "mainn"], common_mode),
            _nodeset("xline.xsec2", ["postp", "postn"], common_mode),
            # tap wires as in the receive bit
            *[f"cw_{tap}{side} {tap}{side} 0 {load}" for tap, load in (("pre", "30f"), ("main", "15f"), ("post", "5f"))
              for side in "pn"],
        ]
        probes += " v(prep) v(pren) v(mainp) v(mainn) v(postp) v(postn)"
    lines += [
        "",
        f".save {probes}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step} {stop:.4g}",
        f"wrdata wave.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _run(deck, folder, name):
    ngspice.run(deck, folder, name)
    return ngspice.read_wrdata(Path(folder) / "wave.txt")


def lock(vdd, folder, stop=LOCK_STOP, name="lock", step=LOCK_STEP, final_window=FINAL_WINDOW):
    """Locks the replica loop from the preset. Returns the settled vctrl, the settling time after
    release, the final state of vctrl and the filter nodes, and the dll_lock level at the end."""
    wave = _run(_deck(vdd, clock(vdd), chop(vdd), preset(vdd), stop, step=step), folder, name)
    settle, final = measure_delay.settle_time(wave["time"], wave["v(vctrl)"], LOCK_BAND, final_window)
    tail = wave["time"] >= wave["time"][-1] - final_window
    state = {"vctrl": final}
    state.update({node: float(wave[f"v({node})"][tail].mean()) for node in STATE_NODES})
    return final, max(settle - RELEASE, 0.0), state, float(wave["v(dll_lock)"][tail].min())


def lane_lock(folder):
    """A short lock from the preset at the corner of signoff's header and netlist. Returns the
    locked vctrl and the read deck's lines that hold it on the loop filter, as one text."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    vctrl = lock(vdd, folder)[0]
    return vctrl, "\n".join(held_vctrl_lines(vctrl))


def read_drive(bits, arrival):
    """DRAM sources, channel and pads that put 'bits' on the DQ pad from about 'arrival', with
    the last LEAD bits of the pattern sent ahead of them. The termination stands in for the
    bit's calibrated pull-up legs, and the neighbours' pads are terminated as in a read."""
    sent = bits[-LEAD:] + bits
    start = arrival - deck.FLIGHT - LEAD * UI
    lines = [f'.include "{deck.CHANNEL}"']
    lines += deck.pod_source("dq", "dram_v", sent, start)
    for name, shift in zip(("a", "b"), deck.AGGRESSOR_SHIFTS):
        shift %= len(sent)
        lines += deck.pod_source(f"agg{name}", f"dram_{name}", sent[shift:] + sent[:shift], start)
    lines += ["xdq agg_a dq agg_b dram_a dram_v dram_b channel_dq",
              "rterm_dq dq vdd 60", "cpad_dq dq 0 200f",
              "rterm_a agg_a vdd 60", "cpad_a agg_a 0 200f", "rterm_b agg_b vdd 60", "cpad_b agg_b 0 200f"]
    return lines


def spacing(vdd, folder, state, schedule=FULL):
    """PRBS7 read through the DQ channel into the main line, with the loop running on from its
    locked state."""
    if not deck.CHANNEL.is_file():
        raise RuntimeError(f"no channel netlist {deck.CHANNEL}: run make channel")
    bits = prbs.prbs7(schedule.bits)
    arrival = max(schedule.settle, deck.FLIGHT + LEAD * UI + deck.EDGE)
    main_line = read_drive(bits, arrival)
    stop = arrival + (schedule.bits + 3) * UI
    # The boost latch has no preset in this run, so it starts cleared as the lock left it
    start = dict(state, **{"xloop.xpd.boost": 0.0, "xloop.xpd.boostb": vdd})
    data = _run(_deck(vdd, clock(vdd), chop(vdd), preset(vdd, 0.0), stop, main_line=main_line, start=start,
                      step=schedule.step), folder, "spacing")
    t = data["time"]
    pre = data["v(prep)"] - data["v(pren)"]
    main = data["v(mainp)"] - data["v(mainn)"]
    post = data["v(postp)"] - data["v(postn)"]
    start, end = arrival + 2 * UI, arrival + schedule.bits * UI
    window = (t >= start) & (t <= end)
    figures = {}

    # A spacing whose edges close before the next tap prints no figure, so its row fails
    for name, first, second, shift in (("pre_main", pre, main, 0.0), ("main_post", main, post, 1e-9)):
        try:
            found = measure_delay.tap_spacing(t, first, second, start + shift, end + shift, 0.95e-9)
        except ValueError as error:
            print(f"note: no {name}_ps: {error}")
            continue
        figures[f"{name}_ps"] = found[0] * 1e12
        if name == "pre_main":
            figures["pre_main_rise_fall_ps"], figures["edges"] = (found[1] - found[2]) * 1e12, found[3]
    figures["vctrl_v"] = float(data["v(vctrl)"][window].mean())
    figures["vctrl_ripple_mv"] = measure_delay.ripple_pp(t, data["v(vctrl)"], start, end) * 1e3
    figures["dll_lock_min_v"] = float(data["v(dll_lock)"][window].min())
    return figures




def stopped(vdd, folder):
    # The chop clock is held too, since its divider stops with the bench clock
    figures = {}
    held = f"dc {vdd}"
    wave = _run(_deck(vdd, held, held, preset(vdd), STOPPED_STOP, step=LOCK_STEP), folder, "stopped")
    figures["dll_lock_max_v"] = float(wave["v(dll_lock)"].max())
    figures["vctrl_end_v"] = float(wave["v(vctrl)"][-1])

    # At 250 MHz the replica at the preset is near 45 degrees from quadrature, while the preset,
    # held for the whole run, keeps vctrl inside the window.
    wave = _run(_deck(vdd, clock(vdd, 2 * PERIOD), chop(vdd), preset(vdd, None), STOPPED_STOP, step=LOCK_STEP),
                folder, "phase_error")
    late = wave["time"] >= STOPPED_STOP / 2
    figures["dll_lock_error_max_v"] = float(wave["v(dll_lock)"].max())
    figures["vctrl_preset_v"] = float(wave["v(vctrl)"][late].mean())
    return figures


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".") / "delay_loop"
    vdd = float(os.environ["SIGNOFF_VDD"])

    # STOPPED CLOCK AND PHASE ERROR
    if arguments == ["stopped"]:
        figures = stopped(vdd, folder)
    elif arguments not in ([], ["sample"]):
        raise SystemExit("usage: python -m koltap.delay_loop [stopped | sample]")

    # LOCK, THEN TAP SPACING
    else:
        schedule = SAMPLE if arguments or os.environ.get("SIGNOFF_SEED") else FULL
        vctrl, settle, state, lock_level = lock(vdd, folder, schedule.lock_stop, step=schedule.lock_step,
                                                   final_window=schedule.final_window)
        figures = {"lock_time_ns": settle * 1e9, "vctrl_lock_v": vctrl, "dll_lock_end_v": lock_level}
        figures.update(spacing(vdd, folder, state, schedule))
        figures["dll_lock"] = 1.0 if figures["dll_lock_min_v"] > vdd / 2 else 0.0

    figures["cpu_s"] = ngspice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
