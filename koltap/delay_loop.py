import os
import resource
import sys
from pathlib import Path

from koltap import measure_delay, ngspice, prbs

ROOT = Path(__file__).resolve().parents[1]
LEVELS = [ROOT / "circuits/top/delay_section.sp", ROOT / "circuits/top/delay_loop.sp"]

UI = 500e-12
PERIOD = 2e-9
TYPICAL_VCTRL = 1.165  # lock point at tt, start of mismatch samples and of the lane's own lock
LOCK_BAND = 5e-3  # vctrl within 5 mV of its final value, about 5 ps of section delay
FINAL_WINDOW = 40e-9
CODES = {"cpre": 8, "cmain": 63, "cpost": 24, "coff": 0}  # tap loads as in a trained read
DISCHARGED_STOP = 800e-9
PRESET_STOP = 350e-9
STOPPED_STOP = 300e-9
SETTLE = 30e-9
BITS = 127
STEP = "10p"


def _cells_per_section():
    text = LEVELS[0].read_text()
    count = sum(1 for line in text.splitlines() if line.split() and line.split()[-1] == "delay_cell")
    if not count:
        raise RuntimeError(f"{LEVELS[0]} holds no delay_cell")
    return count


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


def replica_text(vctrl_start, vdd, instance="xloop"):
    """Instance lines of the replica loop for a deck that already holds vref, nbias, vdd and
    the bench clock at node ck500, with vctrl preset. Its own nets take the instance's name."""
    nets = {name: f"{instance}_{name}" for name in ("refp", "refn", "dlyp", "dlyn", "tapp", "tapn")}
    ibias = {name: f"{instance}_ibias_{name}" for name in ("pre", "pd", "tap")}
    lines = [f"i{instance}_{name} vdd {node} 20u" for name, node in ibias.items()]
    lines += [
        f"{instance} ck500 vref {nets['refp']} {nets['refn']} {nets['dlyp']} {nets['dlyn']} vctrl dll_lock nbias "
        f"{ibias['pre']} {ibias['pd']} vdd 0 dll_replica",
        # A copy of the combiner carries the main-tap load on the replica output
        f"{instance}_tap {nets['refp']} {nets['refn']} {nets['dlyp']} {nets['dlyn']} {nets['refp']} {nets['refn']} "
        f"{_bus('cpre')} {_bus('cmain')} {_bus('cpost')} {_bus('coff')} {nets['tapp']} {nets['tapn']} {ibias['tap']} vdd 0 combiner",
        f".ic v(vctrl)={vctrl_start:.4f} v({instance}.xpd.vz)={vctrl_start:.4f}",
        _nodeset(f"{instance}.xsec", [nets[name] for name in ("refp", "refn", "dlyp", "dlyn")], vdd - 0.4),
    ]
    return "\n".join(lines)


FILTER_NODES = ["xloop.xpd.op", "xloop.xpd.on", "xloop.xpd.da", "xloop.xpd.db", "xloop.xpd.dn"]


def _deck(vdd, vctrl_start, clock, stop, main_line=None, preset=None):
    common_mode = vdd - 0.4
    lines = [
        "delay loop",
        ngspice.header(),
        ngspice.netlist(),
        *[f".include {level}" for level in LEVELS],
        # The kit varactor's charge overflows cosh when gmin stepping swings a node by
        # kilovolts, so the operating point gets more Newton steps before it falls back.
        # Source stepping is avoided here because it drops the preset vctrl.
        ".option itl1=500",
        "",
        "* SUPPLY AND REFERENCES",
        "vsup vdd 0 {vdd}",
        "xvref vref vdd 0 vref_gen",
        "ibias vdd ibias_bias 20u",
        "xbias nbias ibias_bias vdd 0 cgm_bias",
        _codes(vdd),
        "",
        "* CLOCK AND REPLICA LOOP",
        _pod_source("ck", "ck500", clock),
        replica_text(vctrl_start, vdd),
    ]
    if preset:
        # Starts the detector's filter and amplifier where the lock left them, so the main line
        # run does not begin with a kick on vctrl.
        lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in preset.items()))
    probes = "v(vctrl) v(dll_lock) " + " ".join(f"v({node})" for node in FILTER_NODES)
    if main_line:
        lines += [
            "",
            "* MAIN LINE",
            _pod_source("dq", "dq", main_line),
            "ipre vdd ibias_pre 20u",
            "icomb vdd ibias_comb 20u",
            "xpre dq vref prep pren ibias_pre 0 vdd 0 preamp",
            "xline prep pren mainp mainn postp postn vctrl nbias vdd 0 delay_line",
            f"xcomb prep pren mainp mainn postp postn {_bus('cpre')} {_bus('cmain')} {_bus('cpost')} {_bus('coff')} "
            "combp combn ibias_comb vdd 0 combiner",
            _nodeset("xline.xsec1", ["prep", "pren", "mainp", "mainn"], common_mode),
            _nodeset("xline.xsec2", ["postp", "postn"], common_mode),
        ]
        probes += " v(prep) v(pren) v(mainp) v(mainn) v(postp) v(postn)"
    lines += [
        "",
        f".save {probes}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP} {stop:.4g}",
        f"wrdata wave.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _clock(vdd):
    return f"pulse(0 {vdd} 0.3n 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})"


def _run(deck, folder, name):
    ngspice.run(deck, folder, name)
    return ngspice.read_wrdata(Path(folder) / "wave.txt")


def lock(vdd, folder, vctrl_start=TYPICAL_VCTRL, stop=PRESET_STOP, name="lock"):
    """Locks the replica loop alone from vctrl_start. Returns the settled vctrl, the settling
    time and the final state of the detector's filter nodes."""
    wave = _run(_deck(vdd, vctrl_start, _clock(vdd), stop), folder, name)
    settle, final = measure_delay.settle_time(wave["time"], wave["v(vctrl)"], LOCK_BAND, FINAL_WINDOW)
    tail = wave["time"] >= wave["time"][-1] - FINAL_WINDOW
    state = {node: float(wave[f"v({node})"][tail].mean()) for node in FILTER_NODES}
    return final, settle, state


def lane_lock(folder):
    """For the lane script: locks from the fixed start under signoff's header and netlist, and
    returns the settled vctrl with the replica loop text for the read deck, preset to it."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    vctrl, _, state = lock(vdd, folder)
    preset = " ".join(f"v({node})={value:.5f}" for node, value in state.items())
    return vctrl, replica_text(vctrl, vdd) + "\n.ic " + preset


def spacing(vdd, folder, vctrl_start, state):
    """PRBS7 through the main line with the loop running from vctrl_start and the detector's
    filter state."""
    bits = prbs.prbs7(BITS)
    wave = prbs.pwl(bits, UI, 80e-12, 0.0, vdd, delay=SETTLE)
    stop = SETTLE + (BITS + 3) * UI
    data = _run(_deck(vdd, vctrl_start, _clock(vdd), stop, main_line=wave, preset=state), folder, "spacing")
    t = data["time"]
    pre = data["v(prep)"] - data["v(pren)"]
    main = data["v(mainp)"] - data["v(mainn)"]
    post = data["v(postp)"] - data["v(postn)"]
    start, end = SETTLE + 2 * UI, SETTLE + BITS * UI
    pre_main = measure_delay.tap_spacing(t, pre, main, start, end, 0.95e-9)
    main_post = measure_delay.tap_spacing(t, main, post, start + 1e-9, end + 1e-9, 0.95e-9)
    window = (t >= start) & (t <= end)
    return {
        "pre_main_ps": pre_main[0] * 1e12,
        "main_post_ps": main_post[0] * 1e12,
        "pre_main_rise_fall_ps": (pre_main[1] - pre_main[2]) * 1e12,
        "edges": pre_main[3],
        "vctrl_v": float(data["v(vctrl)"][window].mean()),
        "vctrl_ripple_mv": measure_delay.ripple_pp(t, data["v(vctrl)"], start, end) * 1e3,
        "dll_lock_min_v": float(data["v(dll_lock)"][window].min()),
    }


def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".") / "delay_loop"
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = {}

    # STOPPED CLOCK
    if arguments == ["stopped"]:
        held = str(vdd)
        wave = _run(_deck(vdd, 0.0, held, STOPPED_STOP), folder, "stopped_discharged")
        figures["dll_lock_max_v"] = float(wave["v(dll_lock)"].max())
        # From the lock point dll_lock is high until vctrl leaves the window, so only the
        # second half of that run counts.
        wave = _run(_deck(vdd, TYPICAL_VCTRL, held, STOPPED_STOP), folder, "stopped_from_lock")
        late = wave["time"] >= STOPPED_STOP / 2
        figures["dll_lock_max_v"] = max(figures["dll_lock_max_v"], float(wave["v(dll_lock)"][late].max()))
        figures["vctrl_end_v"] = float(wave["v(vctrl)"][-1])
        figures["cpu_s"] = _cpu()
    elif arguments:
        raise SystemExit("usage: python -m koltap.delay_loop [stopped]")

    # LOCK, THEN TAP SPACING
    else:
        if os.environ.get("SIGNOFF_SEED"):
            vctrl, settle, state = lock(vdd, folder, TYPICAL_VCTRL, PRESET_STOP)
        else:
            vctrl, settle, state = lock(vdd, folder, 0.0, DISCHARGED_STOP, "lock_discharged")
        figures["lock_time_ns"] = settle * 1e9
        result = spacing(vdd, folder, vctrl, state)
        figures.update(result)
        figures["dll_lock"] = 1.0 if result["dll_lock_min_v"] > vdd / 2 else 0.0
        figures["cpu_s"] = _cpu()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
