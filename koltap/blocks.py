import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

from koltap import channel, deck, eye, ngspice, prbs, trim

UI = eye.UI
STEP = 5e-12
SAMPLES_PER_UI = int(round(UI / STEP))
CODE_MAX = 63
TAPS = ("pre", "main", "post")
JOBS = 2

# CHANNEL PULSES
PULSE_START = 1e-9
AC_POINTS = 400
AC_TOP = 12.5e9

# CODE SWEEP
# At tt the taps' gain per code droops smoothly, by about 6 % from code 16 to 63, and the swing
# DAC is linear to 0.1 %, so a few codes of each are simulated and the rest interpolated.
GAIN_CODES = {"pre": [16, 32, 48, 63], "main": [16, 32, 48, 63], "post": [16, 32, 40, 48, 63]}
SWING_CODES = [0, 21, 42, 63]
OFFSET_CODES = (15, -16)
GAIN_FREQUENCY = 1e6

# PRBS TRANSIENT
FIT_CODES = {"pre": 16, "main": 63, "post": 40}
PRBS_BITS = 62
# WCK runs through the PRBS transient as in a read, so the samplers load the combiner as they do there.
# With WCK held the combiner's fit led the read's combiner output by 11 ps at tt (the design failures,
# Model at the read's clocking). The trim code sits in the middle of the range where training lands
# (26 to 43 over the corners); at tt, codes 26, 35 and 43 moved the model's eye by 7 mV.
PRBS_TRIM_CODE = 32
WCK_PERIOD = trim.PERIOD
WCK_EDGE = deck.EDGE  # the DRAM bench driver's edges
WCK_PAD = 200e-15     # the WCK pads, as in a read
PWL_SAMPLES = 5
MAX_STEP = 10e-12
FIR_TAPS = {"preamp": 80, "section1": 300, "section2": 300, "combiner": 40}
RIDGES = [0.0, *10.0 ** numpy.arange(-8, 0)]
HELD_OUT = 0.25
DELAY_FREQUENCY = 500e6  # the loop's own frequency
RIDGE_TOLERANCE = 0.1


# FIR FITS
def _signal(values, name):
    try:
        signal = numpy.asarray(values, float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a sequence of numbers") from error
    if signal.ndim != 1 or signal.size < 2:
        raise ValueError(f"{name} must be one-dimensional with two samples or more")
    if not numpy.all(numpy.isfinite(signal)):
        raise ValueError(f"{name} holds a value that is not finite")
    return signal


def lagged(signal, taps):
    """Columns of signal delayed by 0 to taps - 1 samples, the first sample held before the record.

    Holding the first sample matches a deck that starts from its operating point, where every
    block has sat at its first input for ever."""
    signal = numpy.asarray(signal, float)
    padded = numpy.concatenate([numpy.full(taps - 1, signal[0]), signal])
    return numpy.lib.stride_tricks.sliding_window_view(padded, taps)[:, ::-1]


def _design(inputs, output, taps):
    if inputs is None or output is None:
        raise ValueError("inputs and output are both needed")
    if isinstance(inputs, numpy.ndarray) and inputs.ndim == 1:
        inputs = [inputs]
    inputs = [_signal(values, f"input {index}") for index, values in enumerate(inputs)]
    output = _signal(output, "output")
    taps = [taps] * len(inputs) if numpy.isscalar(taps) else list(taps)
    if not inputs or len(taps) != len(inputs):
        raise ValueError(f"{len(taps)} tap counts for {len(inputs)} inputs")
    if any(not isinstance(count, (int, numpy.integer)) or count < 1 for count in taps):
        raise ValueError(f"tap counts must be whole numbers of one or more: {taps}")
    if any(signal.size != output.size for signal in inputs):
        raise ValueError(f"inputs of {[signal.size for signal in inputs]} samples against an output of {output.size}")
    if output.size < 2 * (sum(taps) + 1):
        raise ValueError(f"{output.size} samples cannot fit {sum(taps)} taps")
    columns = [lagged(signal, count) for signal, count in zip(inputs, taps)]
    return numpy.hstack(columns + [numpy.ones((output.size, 1))]), output, taps


def _constraints(taps, dc_ratio):
    """Rows that hold the FIRs' sums in the proportions of dc_ratio, one value per input."""
    if dc_ratio is None:
        return None
    if len(dc_ratio) != len(taps) or len(taps) < 2:
        raise ValueError(f"{len(dc_ratio)} DC proportions for {len(taps)} inputs")
    if not all(numpy.isfinite(value) and value != 0 for value in dc_ratio):
        raise ValueError(f"DC proportions must be finite and not zero: {list(dc_ratio)}")
    edges = numpy.cumsum([0, *taps])
    rows = numpy.zeros((len(taps) - 1, edges[-1] + 1))
    for index in range(1, len(taps)):
        rows[index - 1, edges[0]:edges[1]] = 1 / dc_ratio[0]
        rows[index - 1, edges[index]:edges[index + 1]] = -1 / dc_ratio[index]
    return rows, numpy.zeros(len(taps) - 1)


def _solve(matrix, output, ridge, constraints=None):
    columns = matrix.shape[1]
    # Scaled by the mean input power, so the ridge is a share of the data and not a unit
    scale = ridge * numpy.mean(numpy.sum(matrix[:, :-1] ** 2, axis=0))
    if constraints is None:
        if ridge:
            penalty = numpy.zeros((columns - 1, columns))
            penalty[:, :-1] = numpy.sqrt(scale) * numpy.eye(columns - 1)
            matrix = numpy.vstack([matrix, penalty])
            output = numpy.concatenate([output, numpy.zeros(columns - 1)])
        solution, _, rank, _ = numpy.linalg.lstsq(matrix, output, rcond=None)
        if rank < columns:
            raise ValueError(f"the inputs determine {rank} of {columns} coefficients: give a ridge or richer inputs")
        return solution

    # Least squares with the FIR sums tied, through the Lagrange conditions
    rows, values = constraints
    penalty = scale * numpy.eye(columns)
    penalty[-1, -1] = 0
    system = numpy.block([[matrix.T @ matrix + penalty, rows.T], [rows, numpy.zeros((len(rows), len(rows)))]])
    if numpy.linalg.matrix_rank(system) < system.shape[0]:
        raise ValueError("the inputs and DC gains do not determine the FIRs: give a ridge or richer inputs")
    solution = numpy.linalg.solve(system, numpy.concatenate([matrix.T @ output, values]))
    return solution[:columns]


def fit_fir(inputs, output, taps, ridge=0.0, dc_ratio=None):
    """Least-squares FIRs from each input to the output, with an intercept.

    The output is the sum of each FIR convolved with its input, plus the intercept. With
    dc_ratio, one number per input, the FIRs' sums are held in those proportions. Returns the FIRs
    (one per input), the intercept and the rms error of the fit."""
    ridge = float(ridge)
    if not numpy.isfinite(ridge) or ridge < 0:
        raise ValueError(f"the ridge must be finite and not negative: {ridge}")
    matrix, output, taps = _design(inputs, output, taps)
    solution = _solve(matrix, output, ridge, _constraints(taps, dc_ratio))
    edges = numpy.cumsum([0, *taps])
    residual = output - matrix @ solution
    return {"fir": [solution[start:end] for start, end in zip(edges[:-1], edges[1:])],
            "intercept": float(solution[-1]),
            "rms_error": float(numpy.sqrt(numpy.mean(residual ** 2)))}


def choose_ridge(inputs, output, taps, candidates=RIDGES, held_out=HELD_OUT, tolerance=RIDGE_TOLERANCE,
                 dc_ratio=None):
    """The largest candidate ridge whose fit to the first part of the record predicts the held-out
    rest within 'tolerance' of the best candidate's error.

    The records are noise-free and band-limited, so the held-out error hardly moves over many
    decades of ridge while the coefficients above the data's band swing by orders of magnitude."""
    if not 0 < held_out < 1 or not len(candidates) or tolerance < 0:
        raise ValueError("need candidates, a held-out share between 0 and 1 and a tolerance of 0 or more")
    matrix, output, taps = _design(inputs, output, taps)
    constraints = _constraints(taps, dc_ratio)
    split = int(round(output.size * (1 - held_out)))
    errors = {}
    for ridge in sorted(candidates):
        try:
            solution = _solve(matrix[:split], output[:split], ridge, constraints)
        except (ValueError, numpy.linalg.LinAlgError):
            continue
        errors[float(ridge)] = float(numpy.sqrt(numpy.mean((output[split:] - matrix[split:] @ solution) ** 2)))
    if not errors:
        raise ValueError("no candidate ridge gives a fit")
    least = min(errors.values())
    ridge = max(ridge for ridge, error in errors.items() if error <= (1 + tolerance) * least)
    return ridge, errors[ridge]


def predict(firs, inputs, intercept=0.0):
    """Sum of each FIR convolved with its input, the first sample held before the record, plus the intercept."""
    if len(firs) != len(inputs):
        raise ValueError(f"{len(firs)} FIRs for {len(inputs)} inputs")
    total = numpy.full(len(inputs[0]), float(intercept))
    for taps, signal in zip(firs, inputs):
        total += lagged(_signal(signal, "input"), len(taps)) @ numpy.asarray(taps, float)
    return total


def pulse_peak(taps, step=STEP, ui=UI):
    """DC gain of a FIR, and the time from a one-UI input pulse's centre to the peak of its response."""
    taps = _signal(taps, "FIR")
    width = int(round(ui / step))
    response = numpy.convolve(taps, numpy.ones(width))
    gain = float(taps.sum())
    if gain == 0:
        raise ValueError("a FIR of zero DC gain has no pulse peak")
    shaped = response * numpy.sign(gain)
    index = int(numpy.argmax(shaped))
    offset = 0.0
    if 0 < index < shaped.size - 1:
        left, middle, right = shaped[index - 1: index + 2]
        curvature = left - 2 * middle + right
        if curvature < 0:
            offset = 0.5 * (left - right) / curvature
    return gain, ((index + offset) - (width - 1) / 2) * step


def phase_delay(taps, at=DELAY_FREQUENCY, step=STEP, points=100):
    """Phase delay of a FIR at 'at', its phase followed up from near DC.

    Unlike the pulse peak, it rests on the band that the PRBS fills, so the ridge hardly moves it."""
    taps = _signal(taps, "FIR")
    frequency = numpy.linspace(at / points, at, points)
    response = numpy.exp(-2j * numpy.pi * step * numpy.outer(frequency, numpy.arange(taps.size))) @ taps
    return eye.phase_delay(frequency, response, at)


# DAC TABLES
def code_table(measured, top=CODE_MAX):
    """Every code from 0 to top, interpolated linearly between the measured codes, which must
    include both ends."""
    if not measured or 0 not in measured or top not in measured:
        raise ValueError(f"need codes 0 and {top}, got {sorted(measured or [])}")
    codes = numpy.array(sorted(measured))
    values = numpy.array([float(measured[code]) for code in codes])
    if not numpy.all(numpy.isfinite(values)) or codes[0] < 0 or codes[-1] > top:
        raise ValueError(f"measured codes must lie in 0..{top} with finite values")
    return numpy.interp(numpy.arange(top + 1), codes, values)


# DECKS
def _deck(title, lines, control):
    return "\n".join([title, *lines, "", ".control", "set wr_singlescale", "set wr_vecnames", *control,
                      ".endc", ".end"]) + "\n"


def _differences():
    return [f"let {tap} = v(xrx.{tap}p) - v(xrx.{tap}n)" for tap in ("pre", "main", "post", "comb")]


def _klu(lines):
    """The deck's lines for the KLU solver, with no nodeset on a node that a source ties to ground.

    KLU cannot place a nodeset on such a node and stops. At tt and ff_cold it gave the PRBS record of
    Sparse within 0.3 nV and the code tables within 1e-9, and the PRBS run fell from 83 to 54 CPU s at tt."""
    driven = {words[1].lower() for element in lines for words in map(str.split, element.split("\n"))
              if len(words) > 2 and words[0][0].lower() in "vb" and words[2] == "0"}
    kept = []
    for line in lines:
        if line.startswith(".nodeset"):
            words = line.split()
            line = " ".join([words[0], *[word for word in words[1:] if word[2:word.index(")")].lower() not in driven]])
        kept.append(line)
    return [*kept, ".options klu"]


def levels_deck(vdd, vctrl, start):
    """Load admittance at the pad at its mid level, VREF, and the pad with the DQ source at 0 and at VDD.

    VREF is read at the AC analysis's own operating point (keepopinfo), which spares an operating point.
    With KLU as well, the levels and the pad load matched the old run within 5e-11 of each value at tt,
    ff_cold and ss_cold, and the run fell from 13.5 to 9.1 CPU s at tt."""
    control = [
        "option keepopinfo",
        f"ac lin {AC_POINTS} {AC_TOP / AC_POINTS:.6g} {AC_TOP:.6g}",
        "let load = i(vsense) / v(pad)", "let load_re = real(load)", "let load_im = imag(load)",
        "wrdata load.txt load_re load_im",
        "setplot previous", "let vref_level = v(vref)", "print vref_level",
        "alter vdq dc = 0", "op", "let pad_low = v(pad)", "print pad_low",
        f"alter vdq dc = {vdd:.4f}", "op", "let pad_high = v(pad)", "print pad_high",
    ]
    return _deck("block runs: pad load and levels", _klu(eye.bench_lines(vdd, vctrl, start)), control)


def code_settings():
    """Every setting of the code run: the taps at zero with each pair of swing and offset codes, then
    each tap code alone.

    Every setting costs an operating point, so the levels ride on settings that the gains need anyway.
    The gains at code 0 share the taps-at-zero setting of swing code 63, and swing code 0 is read at the
    first tap code, whose swing and offset codes are at zero as in every gain setting."""
    zero = {tap: 0 for tap in TAPS}
    levels = [{"taps": zero, "swing": SWING_CODES[-1], "offset": 0, "gains": list(TAPS), "levels": ["swing"]}]
    levels += [{"taps": zero, "swing": swing, "offset": offset, "gains": [], "levels": ["swing", "offset"]}
               for swing, offset in zip(SWING_CODES[1:-1], OFFSET_CODES)]
    gains = [{"taps": {**zero, tap: code}, "swing": SWING_CODES[0], "offset": 0, "gains": [tap], "levels": []}
             for tap in TAPS for code in GAIN_CODES[tap]]
    gains[0]["levels"] = ["swing"]
    return levels + gains


def _code_values(setting):
    codes = {f"c{tap}": code for tap, code in setting["taps"].items()}
    codes["coff"] = setting["offset"] & 63
    codes["csw"] = setting["swing"]
    return codes


def _name(value):
    return f"m{-value}" if value < 0 else str(value)


def setting_figures(setting):
    """Names of the gains and of the levels that a setting of the code run prints."""
    gains = [f"gain_{tap}_{setting['taps'][tap]}" for tap in setting["gains"]]
    levels = [f"swing_{setting['swing']}" if level == "swing" else f"offset_{_name(setting['offset'])}"
              for level in setting["levels"]]
    return gains, levels


# A conductance from every node to ground in the code run alone (ngspice's rshunt), 1 pA a volt. With
# the clocks at rest the samplers' latch nodes and some swing-reference nodes float at DC, and without
# it gmin stepping can leave a singular matrix for an iterate that sends the swing reference's xhigh_po
# resistor out of range, an error line that ends the run (the design failures, Code run at a nudged
# corner). Against the same 20 decks without it, the tables move by at most 9.2e-7 of a gain, 3.0e-8 V
# of swing and 9.3e-9 V of offset step.
CODE_RSHUNT = 1e12


def code_control(vdd, settings):
    """The code run's control lines: the code sources altered bit by bit between settings, an AC
    analysis for each setting with gains and an operating point for the others, and each figure printed.

    An AC analysis keeps its operating point (keepopinfo), where the levels of its setting are read."""
    names = [name for setting in settings for group in setting_figures(setting) for name in group]
    if len(set(names)) != len(names):
        raise ValueError("two settings of the code run print the same figure")
    control = ["option keepopinfo", "option noopiter", f"option rshunt={CODE_RSHUNT:g}"]
    previous = _code_values(settings[0])
    for setting in settings:
        codes = _code_values(setting)
        for name, value in codes.items():
            for bit in range(6):
                if (previous[name] >> bit & 1) != (value >> bit & 1):
                    control.append(f"alter v{name}{bit} dc = {vdd if value >> bit & 1 else 0}")
        previous = codes
        gains, levels = setting_figures(setting)
        if gains:
            control += [f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}", *_differences()]
            control += [f"let {name} = real(comb / {tap})" for name, tap in zip(gains, setting["gains"])]
            control.append(f"print {' '.join(gains)}")
            if levels:
                control.append("setplot previous")
        else:
            control.append("op")
        if levels:
            control += _differences()
            control += [f"let {name} = " + ("v(xrx.refp) - v(xrx.refn)" if name.startswith("swing") else "comb")
                        for name in levels]
            control.append(f"print {' '.join(levels)}")
    return control


def codes_deck(vdd, vctrl, settings):
    """Small-signal gain from each tap to the combiner output at 1 MHz, for each tap code alone,
    and the DC swing and offset at the swing and offset codes.

    Every operating point starts from scratch, with no nodeset. While a nodeset holds, ngspice spends a
    pass over every node for each set node in each Newton step, about 0.3 s a step with the start's
    1,150 nodes, and after a code change the start's values are wrong anyway, so each operating point
    took tens of such steps and then stepped gmin all the same. From scratch, gmin stepping takes 300 to
    850 steps of a few ms. The first plain Newton attempt from zero never converged, so it is skipped.
    A DC sweep through the codes, each setting starting from the last one's solution, did not hold: a
    setting that turns segments off did not converge from the last solution, and after the first fall
    back to gmin stepping no later point converged either.

    On the circuits of commit fa9ba72 the tables matched those of the old run (the start's nodeset, an
    operating point for each of 18 settings) within 1.7e-9 of a gain, 1.8e-10 V of swing and 3.2e-14 V
    of offset step at all four corners, and the run fell from 146 to 28 CPU s at tt, side by side."""
    lines = eye.bench_lines(vdd, vctrl, "* every operating point from scratch", _code_values(settings[0]))
    return _deck("block runs: combiner, offset and swing codes", _klu(lines), code_control(vdd, settings))


def _pwl(time, volts):
    pairs = [f"{moment:.6e}, {level:.6g}" for moment, level in zip(time, volts)]
    rows = ["+ " + ", ".join(pairs[index:index + 8]) + "," for index in range(0, len(pairs), 8)]
    rows[-1] = rows[-1][:-1]
    return "\n".join(rows)


def wck_lines(vdd, rise, trim_code=PRBS_TRIM_CODE):
    """The WCK pair at 1 GHz behind 40 ohm onto the pads' 200 fF, WCK_T rising through mid level at
    'rise' modulo the period, and the trim code's bits.

    The sources are ideal bench drivers with the DRAM bench's edges. WCK_T starts high and WCK_C low,
    as in the held operating point that the transient starts from."""
    fall = (rise - WCK_PERIOD / 2 - WCK_EDGE / 2) % WCK_PERIOD
    high = WCK_PERIOD / 2 - WCK_EDGE
    timing = f"{fall:.5e} {WCK_EDGE:.3g} {WCK_EDGE:.3g} {high:.4g} {WCK_PERIOD:.3g}"
    return [f"vwckp wckp_src 0 PULSE({vdd:.4f} 0 {timing})", f"vwckn wckn_src 0 PULSE(0 {vdd:.4f} {timing})",
            f"cwckp wckp 0 {WCK_PAD:.3g}", f"cwckn wckn 0 {WCK_PAD:.3g}",
            *[f"vph{bit} ph{bit} 0 {vdd if trim_code >> bit & 1 else 0}" for bit in range(6)]]


def prbs_deck(vdd, vctrl, start, source, rise):
    """The PRBS source behind 40 ohm at the combiner codes of the fit, from a waveform sampled every STEP,
    with WCK running (wck_lines) and its rising WCK_T edges at 'rise' modulo the period.

    The source is a behavioural pwl of time, because a PWL source makes every point a breakpoint
    where ngspice cuts its step, which cost 2.7 times the CPU at 25 ps points. Against that run
    over 5 ns at tt, points every 25 ps and steps of at most 10 ps moved the pad by 0.3 mV and the
    taps by under 0.15 mV."""
    time = numpy.arange(source.size) * STEP
    codes = {f"c{tap}": code for tap, code in FIT_CODES.items()}
    held = ("vdq ", "vwckp ", "vwckn ", "vph")
    lines = [line for line in eye.bench_lines(vdd, vctrl, start, codes) if not line.startswith(held)]
    lines += wck_lines(vdd, rise)
    lines += ["bdq dq_src 0 v = pwl(time,", _pwl(time[::PWL_SAMPLES], source[::PWL_SAMPLES]), "+ )"]
    probes = ["v(pad)", "v(vref)", *[f"v(xrx.{tap}{side})" for tap in ("pre", "main", "post", "comb") for side in "pn"]]
    control = [f"tran {STEP:.3g} {time[-1]:.6e} 0 {MAX_STEP:.3g}", *_differences(), "let padv = v(pad)",
               "let vrefv = v(vref)", "wrdata prbs.txt padv vrefv pre main post comb"]
    return _deck("block runs: PRBS at the pad", _klu([*lines, f".save {' '.join(probes)}"]), control)


# CHANNEL AND STIMULUS
def channel_pulses(vdd, frequency, load):
    """Pulses at the victim's pad for one bit of VDD at each DRAM source, into the measured pad load,
    and the pad load on the pulses' frequency grid."""
    step, points, fine = eye.grid(SAMPLES_PER_UI)
    board = channel.board_for_loss()
    inside = fine <= frequency[-1]
    # The line model needs a frequency above 0 Hz, and 1 kHz stands in for DC
    channel_grid = numpy.maximum(fine[inside], 1e3)
    near_load = eye.resample(frequency, load, fine[inside])
    paths = {}
    for source in eye.SOURCES:
        transfer = numpy.zeros(fine.shape, complex)
        transfer[inside] = eye.channel_transfer(channel_grid, near_load, board, source)
        transfer[0] = transfer[0].real
        paths[source] = transfer
    time, pulses = eye.pulses(fine, paths, vdd, step, points, PULSE_START)
    return time, pulses, eye.resample(frequency, load, fine)


def prbs_source(victim, fine_load, bits=PRBS_BITS):
    """DQ source behind 40 ohm that gives the pad the channel's periodic PRBS7 waveform into the pad load.

    The pad increment is the victim pulse convolved with the pattern over the pulse's periodic
    record, and the source is that increment times (1 + 40 ohm x load admittance). The first
    'bits' UI of the source are returned, sampled every STEP."""
    victim = _signal(victim, "victim pulse")
    points = victim.size
    if points % (SAMPLES_PER_UI * eye.PERIOD_BITS):
        raise ValueError(f"a pulse of {points} samples is not whole {eye.PERIOD_BITS}-bit periods")
    if len(fine_load) != points // 2 + 1:
        raise ValueError(f"{len(fine_load)} load values for a record of {points} samples")
    pattern = numpy.array(prbs.prbs7(eye.PERIOD_BITS), float)
    train = numpy.zeros(points)
    train[::SAMPLES_PER_UI] = numpy.tile(pattern, points // (SAMPLES_PER_UI * eye.PERIOD_BITS))
    increment = numpy.fft.rfft(victim) * numpy.fft.rfft(train)
    source = numpy.fft.irfft(increment * (1 + eye.DRIVER_OHM * numpy.asarray(fine_load)), points)
    return source[:bits * SAMPLES_PER_UI + 1]


# RUNS
def _levels(log):
    values = ngspice.values(log)
    missing = {"vref_level", "pad_low", "pad_high"} - set(values)
    if missing:
        raise RuntimeError(f"the levels run printed no {', '.join(sorted(missing))}")
    return {"pad_low": values["pad_low"], "pad_high": values["pad_high"], "vref": values["vref_level"]}


def code_tables(settings, log):
    """Signed combiner gain per tap and code, the offset DAC step and the swing per code, from the
    figures that the code run printed."""
    values = ngspice.values(log)

    def value(name):
        if name not in values:
            raise RuntimeError(f"the code run printed no {name}")
        return values[name]

    gains = {tap: {} for tap in TAPS}
    swing, offset = {}, {}
    for setting in settings:
        for tap in setting["gains"]:
            gains[tap][setting["taps"][tap]] = value(f"gain_{tap}_{setting['taps'][tap]}")
        if "swing" in setting["levels"]:
            swing[setting["swing"]] = value(f"swing_{setting['swing']}")
        if "offset" in setting["levels"]:
            offset[setting["offset"]] = value(f"offset_{_name(setting['offset'])}")
    low, high = OFFSET_CODES
    if low not in offset or high not in offset:
        raise RuntimeError(f"the code run read the offset at codes {sorted(offset)}, not {low} and {high}")
    return {
        "gain": {tap: code_table(gains[tap]) for tap in TAPS},
        "offset_lsb": (offset[low] - offset[high]) / (low - high),
        "swing": code_table(swing),
        "simulated": {**{tap: sorted(gains[tap]) for tap in TAPS}, "swing": sorted(swing)},
    }


def _prbs_record(path, samples):
    wave = ngspice.read_wrdata(path)
    grid = numpy.arange(samples) * STEP
    if wave["time"][-1] < grid[-1] * (1 - 1e-9):
        raise RuntimeError(f"{path} stops at {wave['time'][-1]:.4g} s, short of {grid[-1]:.4g} s")
    return {name: numpy.interp(grid, wave["time"], wave[name]) for name in wave if name != "time"}


def _fit(inputs, output, taps, dc_ratio=None):
    ridge, held_error = choose_ridge(inputs, output, taps, dc_ratio=dc_ratio)
    fitted = fit_fir(inputs, output, taps, ridge, dc_ratio)
    varying = float(numpy.std(output))
    return fitted, {"ridge": ridge, "held_error": held_error, "share": fitted["rms_error"] / varying}


def fit_blocks(record, combiner_gains):
    """Preamp, both sections and the combiner from one PRBS record.

    The three tap waveforms are nearly proportional below a few hundred MHz, so a free fit can
    trade DC gain between the taps. The combiner FIRs' sums are therefore held in the proportions
    of the taps' small-signal DC gains at the fit codes, and only their common scale, which
    carries the combiner's compression at the data's swing, is fitted."""
    fits, quality = {}, {}
    pad = record["padv"] - record["vrefv"]
    for name, inputs, output in (("preamp", [pad], record["pre"]), ("section1", [record["pre"]], record["main"]),
                                 ("section2", [record["main"]], record["post"])):
        fitted, quality[name] = _fit(inputs, output, [FIR_TAPS[name]])
        fits[name] = {"fir": fitted["fir"][0].tolist(), "intercept": fitted["intercept"],
                      "rms_error": fitted["rms_error"]}
    fitted, quality["combiner"] = _fit([record[tap] for tap in TAPS], record["comb"], [FIR_TAPS["combiner"]] * 3,
                                       [combiner_gains[tap] for tap in TAPS])
    fits["combiner"] = {"fir": {tap: taps.tolist() for tap, taps in zip(TAPS, fitted["fir"])},
                        "intercept": fitted["intercept"], "rms_error": fitted["rms_error"]}
    return fits, quality


def chain_error(fits, record):
    """Rms error of the whole fitted chain from the pad to the combiner output against the record,
    as a share of the output's rms about its mean."""
    pad = record["padv"] - record["vrefv"]
    taps = {"pre": predict([fits["preamp"]["fir"]], [pad], fits["preamp"]["intercept"])}
    taps["main"] = predict([fits["section1"]["fir"]], [taps["pre"]], fits["section1"]["intercept"])
    taps["post"] = predict([fits["section2"]["fir"]], [taps["main"]], fits["section2"]["intercept"])
    combiner = fits["combiner"]
    output = predict([combiner["fir"][tap] for tap in TAPS], [taps[tap] for tap in TAPS], combiner["intercept"])
    return float(numpy.sqrt(numpy.mean((output - record["comb"]) ** 2)) / numpy.std(record["comb"]))


def receive_runs(vdd, vctrl, folder, report=None, niceness=0):
    """Block runs of the receive bit at a held vctrl: the channel, levels, preamp, sections,
    combiner and swing of the block results.

    'report', where given, receives each deck's CPU seconds and the fits' quality. 'niceness' lowers
    the scheduling priority of the runs' ngspice processes, so that a longer run beside them gets the
    CPU first; it changes no result."""
    folder = Path(folder)
    report = {} if report is None else report
    settings = code_settings()

    with ProcessPoolExecutor(JOBS, initializer=os.nice, initargs=(niceness,)) as pool:
        codes_job = pool.submit(ngspice.timed, ngspice.run, codes_deck(vdd, vctrl, settings), folder / "codes", "codes")
        start, report["cpu_start_s"] = pool.submit(ngspice.timed, eye.starting_point, vdd, vctrl,
                                                   folder / "start").result()
        levels_job = pool.submit(ngspice.timed, ngspice.run, levels_deck(vdd, vctrl, start), folder / "levels", "levels")

        log, report["cpu_levels_s"] = levels_job.result()
        levels = _levels(log)
        load = eye.read_complex(folder / "levels" / "load.txt", ["load"])
        time, pulses, fine_load = channel_pulses(vdd, load["frequency"], load["load"])
        source = prbs_source(pulses["victim"], fine_load)
        # WCK and DQ lines are equally long, so WCK_T rises at the centres of the bits at the pad
        rise = float(time[numpy.argmax(pulses["victim"])])
        prbs_job = pool.submit(ngspice.timed, ngspice.run, prbs_deck(vdd, vctrl, start, source, rise),
                               folder / "prbs", "prbs")

        code_log, report["cpu_codes_s"] = codes_job.result()
        _, report["cpu_prbs_s"] = prbs_job.result()

    tables = code_tables(settings, code_log)
    record = _prbs_record(folder / "prbs" / "prbs.txt", source.size)
    fits, report["fits"] = fit_blocks(record, {tap: tables["gain"][tap][FIT_CODES[tap]] for tap in TAPS})
    report["chain_share"] = chain_error(fits, record)
    report["simulated_codes"] = tables["simulated"]
    report["pad_swing"] = float(numpy.ptp(record["padv"]))
    fits["combiner"].update({
        "fit_codes": dict(FIT_CODES),
        "gain": {tap: [float(value) for value in tables["gain"][tap]] for tap in TAPS},
        "offset_lsb": float(tables["offset_lsb"]),
    })
    return {
        "channel": {"start": PULSE_START, **{name: pulse.tolist() for name, pulse in pulses.items()}},
        "levels": levels,
        **fits,
        "swing": [float(value) for value in tables["swing"]],
    }


# FIGURES
def figures(results, report):
    found = {"vctrl_v": results["vctrl"]}
    for name in ("preamp", "section1", "section2"):
        gain, delay = pulse_peak(results[name]["fir"])
        found[f"{name}_dc_gain"] = gain
        # A one-UI pulse through the preamp has a flat top, so only the sections give a peak
        if name != "preamp":
            found[f"{name}_delay_ps"] = delay * 1e12
        found[f"{name}_delay_500mhz_ps"] = phase_delay(results[name]["fir"]) * 1e12
    for name in ("preamp", "section1", "section2", "combiner"):
        found[f"{name}_error_mv"] = results[name]["rms_error"] * 1e3
        found[f"{name}_error_pct"] = report["fits"][name]["share"] * 100
        found[f"{name}_ridge"] = report["fits"][name]["ridge"]
    combiner = results["combiner"]
    for tap in TAPS:
        found[f"combiner_gain_{tap}_63"] = combiner["gain"][tap][CODE_MAX]
        found[f"combiner_gain_{tap}_fit_code"] = combiner["gain"][tap][FIT_CODES[tap]]
        found[f"combiner_fir_gain_{tap}"] = float(numpy.sum(combiner["fir"][tap]))
    found["chain_error_pct"] = report["chain_share"] * 100
    found["offset_lsb_mv"] = combiner["offset_lsb"] * 1e3
    found["swing_max_mv"] = results["swing"][CODE_MAX] * 1e3
    found.update({f"{name}_v": value for name, value in results["levels"].items()})
    found["pad_swing_v"] = report["pad_swing"]
    found.update({name: value for name, value in report.items() if name.startswith("cpu_")})
    return found
