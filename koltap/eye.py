from pathlib import Path

import numpy

from koltap import channel, deck, fir, ngspice, write

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["delay_line", "clock_section", "rx_bit", "tx_bit"]
UI = deck.UI
EDGE = deck.EDGE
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


# RECEIVE BENCH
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
