import os
import sys
from pathlib import Path

import numpy
import scipy.interpolate
import scipy.optimize

from koltap import channel, deck, fir, ngspice, prbs, write

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["delay_section", "clock_section", "rx_bit", "tx_bit"]
UI = 500e-12
EDGE = 80e-12  # DRAM bench driver
DRIVER_OHM = 40.0
TERMINATION_OHM = 60.0  # aggressors' near ends, as in the lane
FAR_PAD = 250e-15
NEAR_PAD = 200e-15  # aggressors only: the victim's pad is inside the driver legs
PERIOD_BITS = 127
SAMPLES_PER_UI = 100
RECORD_BITS = 2 * PERIOD_BITS
CODE_MAX = 63
SIDE_SUM_LIMIT = 2  # pre + post at most twice main
WINDOW = 0.5  # UI

# AC SWEEPS
SCAN_POINTS = 5
SCAN_TOP = 500e6
SEARCH_START = 0.65  # of vdd, near the lock at tt
SEARCH_STEP = 0.05
SEARCH_STEPS = 20
AC_POINTS = 400
AC_TOP = 12.5e9
LOCK_DELAY = 500e-12


# RESPONSE TABLES
def read_complex(path, names):
    """Complex columns of a wrdata file that holds frequency and a real and an imaginary column per name."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    table = fir.read_table(path, ["frequency", *columns])
    for name, values in table.items():
        if not numpy.all(numpy.isfinite(values)):
            raise RuntimeError(f"{path}: column {name} holds a value that is not finite")
    result = {"frequency": table["frequency"]}
    for name in names:
        result[name] = table[f"{name}_re"] + 1j * table[f"{name}_im"]
    return result


def phase_delay(frequency, response, at):
    """Phase delay at 'at' from a sweep that starts near DC, taking out an inversion."""
    frequency = numpy.asarray(frequency, float)
    response = numpy.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 2:
        raise ValueError("frequency and response must be equal one-dimensional arrays")
    if not frequency[0] < at <= frequency[-1] or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError(f"{at:.3g} Hz is not inside a rising sweep")
    if numpy.any(response == 0) or not numpy.all(numpy.isfinite(response)):
        raise ValueError("the response must be finite and nowhere zero")
    phase = numpy.unwrap(numpy.angle(response))
    # The first point is close to DC, where the phase is a whole number of half turns
    phase -= numpy.pi * numpy.round(phase[0] / numpy.pi)
    return float(-numpy.interp(at, frequency, phase) / (2 * numpy.pi * at))


def lock_vctrl(vctrls, delays, target=LOCK_DELAY):
    """Control voltage at which the delay crosses the target, interpolated on a scan."""
    vctrls, delays = numpy.asarray(vctrls, float), numpy.asarray(delays, float)
    if vctrls.ndim != 1 or vctrls.shape != delays.shape or vctrls.size < 2 or not numpy.all(numpy.isfinite(delays)):
        raise ValueError("need equal one-dimensional scans of two points or more")
    order = numpy.argsort(vctrls)
    vctrls, delays = vctrls[order], delays[order]
    # The pfet varactors make the curve steep near their threshold, so a monotone cubic is used over the scan
    curve = scipy.interpolate.PchipInterpolator(vctrls, delays - target)
    for index in range(vctrls.size - 1):
        low, high = delays[index] - target, delays[index + 1] - target
        if low == 0:
            return float(vctrls[index])
        if low * high < 0:
            return float(scipy.optimize.brentq(curve, vctrls[index], vctrls[index + 1], xtol=1e-5))
    raise ValueError(f"the delay never crosses {target * 1e12:.0f} ps: {delays.min() * 1e12:.0f} "
                     f"to {delays.max() * 1e12:.0f} ps over the scan")


def resample(frequency, response, grid):
    """A response measured from near DC, on a new grid, by magnitude and unwrapped phase; zero above the sweep."""
    frequency = numpy.asarray(frequency, float)
    response = numpy.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 2:
        raise ValueError("frequency and response must be equal one-dimensional arrays")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0) or not numpy.all(numpy.isfinite(response)):
        raise ValueError("the sweep must rise from above 0 Hz and be finite")
    # DC is the lowest point with its phase taken back to 0 or 180 degrees
    phase = numpy.unwrap(numpy.angle(response))
    dc_phase = numpy.pi * numpy.round(phase[0] / numpy.pi)
    frequency = numpy.concatenate([[0.0], frequency])
    magnitude = numpy.concatenate([[abs(response[0])], numpy.abs(response)])
    phase = numpy.concatenate([[dc_phase], phase])
    grid = numpy.asarray(grid, float)
    inside = grid <= frequency[-1]
    result = numpy.zeros(grid.shape, complex)
    result[inside] = (numpy.interp(grid[inside], frequency, magnitude)
                      * numpy.exp(1j * numpy.interp(grid[inside], frequency, phase)))
    return result


# CHANNEL
def chain_admittance(chain):
    """Admittance matrix of a 2N-port from its chain matrix, near ports first, currents into the ports."""
    conductors = chain.shape[-1] // 2
    a, b = chain[..., :conductors, :conductors], chain[..., :conductors, conductors:]
    c, d = chain[..., conductors:, :conductors], chain[..., conductors:, conductors:]
    b_inverse = numpy.linalg.inv(b)
    return numpy.block([[d @ b_inverse, c - d @ b_inverse @ a], [-b_inverse, b_inverse @ a]])


SOURCES = {"aggressor_a": 3, "victim": 4, "aggressor_b": 5}  # far-end ports of the three conductors


def channel_transfer(frequency, near_load, board=None, source="victim"):
    """Victim pad voltage at the controller over the source voltage of one DRAM driver, the victim's own
    or an aggressor's.

    The near load is the admittance of the termination, pad and receiver, measured in place. The far ends
    are the 40 ohm drivers with their pads and the aggressors' near ends their 60 ohm terminations."""
    frequency = numpy.asarray(frequency, float)
    near_load = numpy.asarray(near_load, complex)
    if frequency.shape != near_load.shape or frequency.ndim != 1 or numpy.any(frequency <= 0):
        raise ValueError("the near load needs one value at each frequency above 0 Hz")
    if source not in SOURCES:
        raise ValueError(f"no DRAM source {source!r}: one of {', '.join(SOURCES)}")
    board = board or channel.board_for_loss()
    admittance = chain_admittance(channel.model_chain(frequency, 3, board, pads=False))
    omega = 2 * numpy.pi * frequency
    near_aggressor = 1 / TERMINATION_OHM + 1j * omega * NEAR_PAD
    far = 1 / DRIVER_OHM + 1j * omega * FAR_PAD
    terminations = numpy.stack([near_aggressor, near_load, near_aggressor, far, far, far], axis=-1)
    system = admittance + terminations[:, :, None] * numpy.eye(6)
    drive = numpy.zeros((frequency.size, 6), complex)
    drive[:, SOURCES[source]] = 1 / DRIVER_OHM
    return numpy.linalg.solve(system, drive[..., None])[:, 1, 0]


# PULSES
def grid(samples_per_ui=SAMPLES_PER_UI, record_bits=RECORD_BITS, ui=UI):
    step = ui / samples_per_ui
    points = samples_per_ui * record_bits
    return step, points, numpy.fft.rfftfreq(points, step)


def source_pulse_centre(start, ui=UI, edge=EDGE):
    return start + edge / 2 + ui / 2


def pulses(frequency, path_responses, amplitude, step, points, start, ui=UI, edge=EDGE):
    """Pulse responses of each path for one bit of 'amplitude' from the DRAM source, periodic over the record."""
    spectrum = amplitude * channel.trapezoid_spectrum(frequency, ui, edge, start)
    time = numpy.arange(points) * step
    return time, {name: numpy.fft.irfft(spectrum * response, points) / step for name, response in path_responses.items()}


# EYE
def cursors(time, volts, reference, offsets, ui=UI, period_bits=PERIOD_BITS):
    """Cursor k at each offset, the pulse at reference + offset + k UI, folded over one PRBS period.

    The pulse is periodic over its record, which must hold a whole number of periods."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 4:
        raise ValueError("time and pulse must be equal one-dimensional arrays")
    if not numpy.all(numpy.isfinite(volts)):
        raise ValueError("the pulse holds a value that is not finite")
    step = time[1] - time[0]
    if not numpy.allclose(numpy.diff(time), step, rtol=1e-6, atol=0) or step <= 0:
        raise ValueError("the pulse must be on a uniform rising time grid")
    record = step * time.size
    bits = record / ui
    if abs(bits - round(bits)) > 1e-6 or round(bits) % period_bits:
        raise ValueError(f"the record holds {bits:.3f} UI, not a whole number of {period_bits}-bit periods")
    bits = int(round(bits))
    offsets = numpy.asarray(offsets, float)
    instants = reference + offsets[None, :] + ui * numpy.arange(bits)[:, None]
    sampled = numpy.interp(instants.ravel(), time, volts, period=record).reshape(instants.shape)
    return sampled.reshape(bits // period_bits, period_bits, offsets.size).sum(axis=0)


def prbs_levels(folded, bits):
    """Level of each bit of the periodic pattern at each offset: sum over k of cursor k times bit n - k."""
    folded, bits = numpy.asarray(folded, float), numpy.asarray(bits, float)
    if folded.ndim < 2 or folded.shape[-2] != bits.size:
        raise ValueError(f"{folded.shape[-2] if folded.ndim >= 2 else 0} cursors for a pattern of {bits.size} bits")
    spectrum = numpy.fft.fft(bits)[:, None] * numpy.fft.fft(folded, axis=-2)
    return numpy.fft.ifft(spectrum, axis=-2).real


def openings(levels, bits):
    """Least one less greatest zero, at each offset."""
    bits = numpy.asarray(bits)
    if set(numpy.unique(bits)) - {0, 1} or not (bits == 1).any() or not (bits == 0).any():
        raise ValueError("the pattern needs both ones and zeros")
    ones = numpy.compress(bits == 1, levels, axis=-2).min(axis=-2)
    zeros = numpy.compress(bits == 0, levels, axis=-2).max(axis=-2)
    return ones - zeros


def window_minimum(profile, width):
    """Least value over every window of 'width' points, along the last axis."""
    profile = numpy.asarray(profile, float)
    if width < 1 or width > profile.shape[-1]:
        raise ValueError(f"a window of {width} points does not fit {profile.shape[-1]}")
    return numpy.lib.stride_tricks.sliding_window_view(profile, width, axis=-1).min(axis=-1)


def offsets_for(samples_per_ui=SAMPLES_PER_UI, ui=UI):
    """Offsets from one UI before to one UI after the reference, so every centre within half a UI has its window."""
    return ui * numpy.arange(-samples_per_ui, samples_per_ui + 1) / samples_per_ui


def best_eye(levels, bits, offsets, window=WINDOW, ui=UI):
    """Greatest least opening over a window, with the window's centre offset, for levels at every offset."""
    offsets = numpy.asarray(offsets, float)
    step = offsets[1] - offsets[0]
    width = int(round(window * ui / step)) + 1
    profile = window_minimum(openings(levels, bits), width)
    centres = offsets[(width - 1) // 2: (width - 1) // 2 + profile.shape[-1]]
    return profile, centres


def code_faces(limit=CODE_MAX, side_sum=SIDE_SUM_LIMIT):
    """Every code triple with one code at full scale, since a linear eye only grows when all codes scale up.

    Main is positive and pre + post stays at or below side_sum times main."""
    triples = set()
    for first in range(limit + 1):
        for second in range(limit + 1):
            triples.update({(first, limit, second), (limit, first, second), (first, second, limit)})
    return numpy.array(sorted((pre, main, post) for pre, main, post in triples
                              if main > 0 and pre + post <= side_sum * main))


def search(time, tap_pulses, reference, ui=UI, bits=None, codes=None, chunk=512):
    """Codes with the widest least opening over the window, from the pulses of each tap path at full code.

    The pulses carry their own signs, so the side taps come out negative as the combiner builds them."""
    bits = numpy.asarray(prbs.prbs7(PERIOD_BITS) if bits is None else bits)
    samples_per_ui = int(round(ui / (time[1] - time[0])))
    offsets = offsets_for(samples_per_ui, ui)
    levels = {name: prbs_levels(cursors(time, tap_pulses[name], reference, offsets, ui, bits.size), bits)
              for name in ("pre", "main", "post")}
    codes = code_faces() if codes is None else numpy.asarray(codes)
    stacked = numpy.stack([levels["pre"], levels["main"], levels["post"]])
    best = None
    for first in range(0, len(codes), chunk):
        part = codes[first:first + chunk] / CODE_MAX
        combined = numpy.tensordot(part, stacked, axes=(1, 0))
        profile, centres = best_eye(combined, bits, offsets, ui=ui)
        index = numpy.unravel_index(numpy.argmax(profile), profile.shape)
        if best is None or profile[index] > best[0]:
            best = (float(profile[index]), tuple(int(code) for code in part[index[0]] * CODE_MAX + 0.5),
                    float(centres[index[1]]))
    height, (pre, main, post), centre = best
    return {"pre": pre, "main": main, "post": post, "eye_v": height, "centre_s": centre}


# RECEIVE BENCH
def _alter_codes(vdd, settings):
    return [f"alter v{name}{bit} dc = {vdd if settings[name] >> bit & 1 else 0}"
            for name in ("cpre", "cmain", "cpost") for bit in range(6)]


def bench_lines(vdd, vctrl, start=None, codes=None):
    """The receive bit in place behind the lane's termination, DQ at its mid level through a current sense."""
    return [
        ngspice.header(),
        ngspice.netlist(),
        write.merged_legs(ngspice.netlist()),
        *[f".include {ROOT / 'circuits' / 'top' / level}.sp" for level in LEVELS],
        "",
        *fir.receive_bit(vdd, vctrl, {"cmain": CODE_MAX} if codes is None else codes, "pad", start),
        "",
        "* TERMINATION",
        *deck.code_lines("pdc", deck.CODES["pd"]),
        *deck.code_lines("puc", deck.CODES["pu"]),
        "vtxq txq 0 0",
        "vwen wen 0 0",
        "vodt odt 0 {vdd}",
        f"xtx txq pad wen odt {deck.ports('pdc')} {deck.ports('puc')} vdd 0 tx_driver",
        "",
        "* DQ",
        # Half of VDDQ behind 40 ohm puts the pad at the mid level, where the preamp balances
        f"vdq dq_src 0 dc {0.5 * vdd:.4f} ac 1",
        f"rdq dq_src dq_sense {DRIVER_OHM:g}",
        "vsense dq_sense pad 0",
    ]


def starting_point(vdd, vctrl, folder):
    """Whole operating point of the bench as a .nodeset line, accepting the varactor's cosh reports only
    when gmin or source stepping completes."""
    lines = ["eye estimate: operating point", *bench_lines(vdd, vctrl), "",
             ".control", "op", "print all", ".endc", ".end"]
    try:
        log = ngspice.run("\n".join(lines) + "\n", folder, "start")
    except RuntimeError:
        log = (Path(folder) / "start.log").read_text()
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        if not errors or any("out of range for cosh" not in line for line in errors):
            raise
        if "gmin stepping completed" not in log and "Source stepping completed" not in log:
            raise
    voltages = fir.node_voltages(log)
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in voltages.items())


def _difference(node):
    return f"(v(xrx.{node}p) - v(xrx.{node}n))"


def search_lines(vdd, steps=SEARCH_STEPS):
    """Control lines that step vctrl from its start towards 500 ps until the mean section delay crosses it.

    Each step writes its own table, and the steps after the crossing do nothing."""
    lines = ["setplot const", f"let vc = {SEARCH_START * vdd:.4f}", "let prev = 0", "let count = 0", "let done = 0"]
    for index in range(steps):
        lines += [
            "if done = 0",
            "alter vctl dc = $&vc",
            f"ac lin {SCAN_POINTS} {SCAN_TOP / SCAN_POINTS:.6g} {SCAN_TOP:.6g}",
            f"let first = {_difference('main')} / {_difference('pre')}",
            f"let second = {_difference('post')} / {_difference('main')}",
            "let first_re = real(first)", "let first_im = imag(first)",
            "let second_re = real(second)", "let second_im = imag(second)",
            "let vctrl_re = real(first) * 0 + vc", "let vctrl_im = imag(first) * 0",
            f"wrdata scan{index}.txt vctrl_re vctrl_im first_re first_im second_re second_im",
            "let phase = cph(first) + cph(second)",
            f"let mean = -phase[{SCAN_POINTS - 1}] / (4 * pi * {SCAN_TOP:.6g})",
            "set pl = $curplot",
            "setplot const",
            "let d = {$pl}.mean",
            "destroy $pl",
            "if count gt 0",
            f"if (d - {LOCK_DELAY:.4g}) * (prev - {LOCK_DELAY:.4g}) le 0",
            "let done = 1",
            "end",
            "end",
            "let prev = d",
            # A longer delay needs a higher vctrl
            f"if d gt {LOCK_DELAY:.4g}",
            f"let vc = vc + {SEARCH_STEP:.4g}",
            "else",
            f"let vc = vc - {SEARCH_STEP:.4g}",
            "end",
            "if vc lt 0",
            "let done = 1",
            "end",
            f"if vc gt {vdd:.4f}",
            "let done = 1",
            "end",
            "let count = count + 1",
            "end",
        ]
    return lines


def search_delays(vdd, folder, start):
    """Phase delay of each main-line section at 500 MHz at the control voltages that the search visited."""
    lines = ["eye estimate: vctrl search", *bench_lines(vdd, SEARCH_START * vdd, start), "",
             ".control", "set wr_singlescale", "set wr_vecnames", *search_lines(vdd), ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "search")
    points = []
    for index in range(SEARCH_STEPS):
        path = Path(folder) / f"scan{index}.txt"
        if not path.is_file():
            break
        table = read_complex(path, ["vctrl", "first", "second"])
        points.append([table["vctrl"][0].real,
                       *[phase_delay(table["frequency"], table[name], SCAN_TOP) for name in ("first", "second")]])
    if len(points) < 2:
        raise RuntimeError(f"the vctrl search in {folder} wrote {len(points)} tables")
    return numpy.array(points)


TAP_SETTINGS = {"pre": {"cpre": CODE_MAX, "cmain": 0, "cpost": 0},
                "main": {"cpre": 0, "cmain": CODE_MAX, "cpost": 0},
                "post": {"cpre": 0, "cmain": 0, "cpost": CODE_MAX}}


def receiver_responses(vdd, vctrl, folder, start):
    """Each tap path from the pad to the combiner output at full code, the tap inputs and the pad's load."""
    names = ["out", "pre", "main", "post", "load"]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for tap, settings in TAP_SETTINGS.items():
        control += _alter_codes(vdd, settings)
        control += [f"ac lin {AC_POINTS} {AC_TOP / AC_POINTS:.6g} {AC_TOP:.6g}",
                    f"let out = {_difference('comb')} / v(pad)",
                    *[f"let {node} = {_difference(node)} / v(pad)" for node in ("pre", "main", "post")],
                    "let load = i(vsense) / v(pad)",
                    *[f"let {name}_re = real({name})" for name in names],
                    *[f"let {name}_im = imag({name})" for name in names],
                    f"wrdata {tap}.txt " + " ".join(f"{name}_{part}" for name in names for part in ("re", "im"))]
    lines = ["eye estimate: receive AC", *bench_lines(vdd, vctrl, start), "", *control, ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "responses")
    return {tap: read_complex(Path(folder) / f"{tap}.txt", names) for tap in TAP_SETTINGS}


def loss_db(frequency, response, at):
    frequency = numpy.asarray(frequency, float)
    magnitude = numpy.abs(numpy.asarray(response, complex))
    return float(-20 * numpy.log10(numpy.interp(at, frequency, magnitude) / magnitude[0]))


def estimate(folder, vdd):
    """Block responses at this corner, the channel, and the code search; every figure of the bench."""
    folder = Path(folder)
    for stale in folder.glob("scan*.txt"):
        stale.unlink()
    start = starting_point(vdd, SEARCH_START * vdd, folder)
    scan = search_delays(vdd, folder, start)
    vctrl = lock_vctrl(scan[:, 0], scan[:, 1:].mean(axis=1))
    measured = receiver_responses(vdd, vctrl, folder, start)
    frequency = measured["main"]["frequency"]

    step, points, fine = grid()
    pad = measured["main"]["load"]
    # The line model needs a frequency above 0 Hz, and 1 kHz stands in for DC
    inside = fine <= frequency[-1]
    channel_grid = numpy.maximum(fine[inside], 1e3)
    channel_fine = numpy.zeros(fine.shape, complex)
    channel_fine[inside] = channel_transfer(channel_grid, resample(frequency, pad, fine[inside]))
    channel_fine[0] = channel_fine[0].real
    paths = {tap: channel_fine * resample(frequency, measured[tap]["out"], fine) for tap in TAP_SETTINGS}
    start_time = 1e-9
    time, tap_pulses = pulses(fine, paths, vdd, step, points, start_time)
    reference = time[numpy.argmax(tap_pulses["main"])]
    result = search(time, tap_pulses, reference)

    pre_input = measured["main"]["pre"]
    first = measured["main"]["main"] / pre_input
    second = measured["main"]["post"] / measured["main"]["main"]
    figures = {
        "eye_estimate_mvppd": 1e3 * result["eye_v"],
        "pre_code": result["pre"],
        "main_code": result["main"],
        "post_code": result["post"],
        "eye_instant_ns": (reference + result["centre_s"] - source_pulse_centre(start_time)) * 1e9,
        "vctrl_v": vctrl,
        "preamp_gain": abs(pre_input[0]),
        "main_tap_gain": abs(measured["main"]["out"][0] / measured["main"]["main"][0]),
        "dq_to_combiner_gain": abs(measured["main"]["out"][0]),
        "section1_loss_1ghz_db": loss_db(frequency, first, 1e9),
        "section2_loss_1ghz_db": loss_db(frequency, second, 1e9),
        "section1_delay_ps": 1e12 * phase_delay(frequency, first, SCAN_TOP),
        "section2_delay_ps": 1e12 * phase_delay(frequency, second, SCAN_TOP),
        "channel_loss_1ghz_db": loss_db(fine[1:], channel_fine[1:], 1e9),
    }
    return result, figures


def search_codes(folder, vdd):
    """Tap codes for the widest linear eye at this corner, and the eye centre after the DQ bit's centre at
    the DRAM source."""
    result, figures = estimate(folder, vdd)
    return {"pre": result["pre"], "main": result["main"], "post": result["post"],
            "eye_mvppd": figures["eye_estimate_mvppd"], "instant_s": figures["eye_instant_ns"] * 1e-9}




def main(arguments):
    if arguments:
        raise SystemExit("usage: python -m koltap.eye")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".") / "eye"
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, figures = estimate(folder, vdd)
    figures["cpu_s"] = ngspice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
