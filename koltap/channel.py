import argparse
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy
import scipy.optimize
import skrf
from skrf.media import DefinedAEpTandZ0
from skrf.tlineFunctions import surface_resistivity

from koltap import ngspice

LIGHT = 299_792_458.0
COPPER = 1.72e-8  # ohm m
PORT_OHM = 40.0
NEAR_PAD = 200e-15  # controller pad and ESD
FAR_PAD = 250e-15  # DRAM pad and ESD
LOSS_TARGET_DB = 10.25

# LINE DATA
@dataclass(frozen=True)
class Line:
    ohm: float  # single-line impedance at the reference frequency
    length: float  # m
    width: float  # m, sets the copper loss
    thickness: float  # m
    coupling: float  # nearest-neighbour coefficient, inductive and capacitive alike
    permittivity: float = 4.0  # at 1 GHz
    loss_tangent: float = 0.02  # at 1 GHz

    @property
    def rdc(self):
        return COPPER / (self.width * self.thickness)

    @property
    def rs(self):
        # Trace faces and return planes together are taken as one strip of the trace width.
        return float(surface_resistivity(1.0, COPPER, 1.0)) / self.width

    @property
    def delay(self):
        return self.length * math.sqrt(self.permittivity) / LIGHT


PACKAGE = Line(ohm=45.0, length=8e-3, width=40e-6, thickness=15e-6, coupling=0.10)
BOARD = Line(ohm=40.0, length=1.0, width=150e-6, thickness=35e-6, coupling=0.03)
BALL_HENRY = 0.4e-9
BALL_FARAD = 0.2e-12


def relative_permittivity(frequencies, line):
    """Djordjevic-Sarkar permittivity over its value at 1 GHz, complex with a negative imaginary part."""
    # scikit-rf divides by zero at 0 Hz, so 1 Hz stands in for DC
    frequency = skrf.Frequency.from_f(numpy.maximum(numpy.asarray(frequencies, float), 1.0), unit="hz")
    medium = DefinedAEpTandZ0(frequency, ep_r=line.permittivity, tanD=line.loss_tangent,
                              f_low=1e3, f_high=1e12, f_ep=1e9, model="djordjevicsvensson")
    return numpy.asarray(medium.ep_r_f) / line.permittivity


def capacitance_matrix(line, conductors):
    """Maxwell capacitance per metre, neighbours coupled by the line's coefficient."""
    self_capacitance = math.sqrt(line.permittivity) / (LIGHT * line.ohm)
    neighbours = numpy.eye(conductors, k=1) + numpy.eye(conductors, k=-1)
    return self_capacitance * (numpy.eye(conductors) - line.coupling * neighbours)


def inductance_matrix(line, conductors):
    # The medium is taken as homogeneous (L C = mu eps at 1 GHz), which leaves second neighbours coupled by
    # about k squared and makes far-end crosstalk vanish in both package and board.
    return line.permittivity / LIGHT**2 * numpy.linalg.inv(capacitance_matrix(line, conductors))


def per_metre(line, conductors, frequencies):
    """Series impedance and shunt admittance matrices per metre at each frequency."""
    omega = 2 * numpy.pi * numpy.asarray(frequencies, float)
    skin = line.rs * numpy.sqrt(numpy.asarray(frequencies, float)) * (1 + 1j)
    unit = numpy.eye(conductors)
    series = ((line.rdc + skin)[:, None, None] * unit
              + 1j * omega[:, None, None] * inductance_matrix(line, conductors))
    permittivity = relative_permittivity(frequencies, line)[:, None, None]
    shunt = 1j * omega[:, None, None] * permittivity * capacitance_matrix(line, conductors)
    return series, shunt


# CHAIN MATRICES
def line_chain(series, shunt, length):
    """Chain matrix of a uniform multiconductor line from the modes of Z Y, with D the transpose of A."""
    product = series @ shunt
    squared, modes = numpy.linalg.eig(product)
    inverse = numpy.linalg.inv(modes)
    gamma = numpy.sqrt(squared)
    cosh = numpy.cosh(gamma * length)
    safe = numpy.where(gamma == 0, 1, gamma)
    sinc = numpy.where(gamma == 0, length, numpy.sinh(gamma * length) / safe)
    a = (modes * cosh[..., None, :]) @ inverse
    function = (modes * sinc[..., None, :]) @ inverse
    conductors = series.shape[-1]
    chain = numpy.empty(series.shape[:-2] + (2 * conductors, 2 * conductors), complex)
    chain[..., :conductors, :conductors] = a
    chain[..., :conductors, conductors:] = function @ series
    chain[..., conductors:, :conductors] = shunt @ function
    chain[..., conductors:, conductors:] = numpy.swapaxes(a, -1, -2)
    return chain


def _unit_chain(matrix):
    size = 2 * matrix.shape[-1]
    return numpy.broadcast_to(numpy.eye(size, dtype=complex), matrix.shape[:-2] + (size, size)).copy()


def series_chain(impedance):
    conductors = impedance.shape[-1]
    chain = _unit_chain(impedance)
    chain[..., :conductors, conductors:] = impedance
    return chain


def shunt_chain(admittance):
    conductors = admittance.shape[-1]
    chain = _unit_chain(admittance)
    chain[..., conductors:, :conductors] = admittance
    return chain


def chain_to_s(chain, ohm=PORT_OHM):
    """Scattering matrix of a 2N-port chain matrix, near ports first, with equal real reference impedances."""
    conductors = chain.shape[-1] // 2
    a, b = chain[..., :conductors, :conductors], chain[..., :conductors, conductors:]
    c, d = chain[..., conductors:, :conductors], chain[..., conductors:, conductors:]
    unit = numpy.broadcast_to(numpy.eye(conductors), a.shape)
    left = numpy.block([[unit, -(a + b / ohm)], [-unit, -(ohm * c + d)]])
    right = numpy.block([[-unit, a - b / ohm], [-unit, ohm * c - d]])
    return numpy.linalg.solve(left, right)


def ball_chain(frequencies, conductors):
    omega = 2 * numpy.pi * numpy.asarray(frequencies, float)
    unit = numpy.eye(conductors)
    half = shunt_chain((0.5j * omega * BALL_FARAD)[:, None, None] * unit)
    return half @ series_chain((1j * omega * BALL_HENRY)[:, None, None] * unit) @ half


def pad_chain(frequencies, conductors, farad):
    omega = 2 * numpy.pi * numpy.asarray(frequencies, float)
    return shunt_chain((1j * omega * farad)[:, None, None] * numpy.eye(conductors))


def model_chain(frequencies, conductors, board=BOARD, pads=True):
    """Pad, package, ball, board, ball, package, pad, from the continuous line model."""
    package = line_chain(*per_metre(PACKAGE, conductors, frequencies), PACKAGE.length)
    ball = ball_chain(frequencies, conductors)
    chain = package @ ball @ line_chain(*per_metre(board, conductors, frequencies), board.length) @ ball @ package
    if pads:
        chain = pad_chain(frequencies, conductors, NEAR_PAD) @ chain @ pad_chain(frequencies, conductors, FAR_PAD)
    return chain


def network(chain, frequencies, name):
    frequency = skrf.Frequency.from_f(numpy.asarray(frequencies, float), unit="hz")
    return skrf.Network(frequency=frequency, s=chain_to_s(chain), z0=PORT_OHM, name=name)


def victim_s21(chain):
    """Victim (middle conductor of three, or the first of one or two) transmission, near to far."""
    conductors = chain.shape[-1] // 2
    victim = 1 if conductors == 3 else 0
    return chain_to_s(chain)[..., conductors + victim, victim]


# LOSS
def loss_at(frequencies, s21, at):
    """Insertion loss in dB at one frequency, interpolated linearly in dB between the two nearest points."""
    frequencies = numpy.asarray(frequencies, float)
    s21 = numpy.asarray(s21)
    if frequencies.ndim != 1 or frequencies.shape != s21.shape or frequencies.size < 2:
        raise ValueError("need equal one-dimensional frequency and S21 arrays of two points or more")
    if not numpy.all(numpy.diff(frequencies) > 0) or not numpy.all(numpy.isfinite(s21)):
        raise ValueError("frequencies must rise and every S21 must be finite")
    if numpy.any(numpy.abs(s21) == 0):
        raise ValueError("an S21 of zero has no loss in dB")
    if not frequencies[0] <= at <= frequencies[-1]:
        raise ValueError(f"{at:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return float(numpy.interp(at, frequencies, -20 * numpy.log10(numpy.abs(s21))))


# Loss pad to pad is -20 log10 |S21| of the victim from the controller pad to the DRAM pad, with 200 fF and
# 250 fF on those nodes, 40 ohm ports at both ends and both aggressors ended in 40 ohm at both ends.
def model_loss(board, at=1e9):
    return -20 * math.log10(abs(victim_s21(model_chain([at], 3, board))[0]))


def board_for_loss(target_db=LOSS_TARGET_DB):
    def error(length):
        return model_loss(replace(BOARD, length=length)) - target_db

    return replace(BOARD, length=scipy.optimize.brentq(error, 0.2, 3.0, xtol=1e-5))


# BRANCH FITS
FIT_BAND = numpy.logspace(7.7, 10.0, 150)  # 50 MHz to 10 GHz
POLES = 4


def _fit(columns_for, target_rows, start):
    """Pole positions (log10 Hz) by least squares, with the weights of each trial found by NNLS."""
    def weights(poles):
        system, goal = target_rows(columns_for(10.0 ** poles))
        scale = numpy.abs(system).max(axis=0)
        solution = scipy.optimize.nnls(system / scale, goal)[0] / scale
        return solution, system @ solution - goal

    poles = scipy.optimize.least_squares(lambda trial: weights(trial)[1], start, bounds=(6.5, 11.5)).x
    return 10.0 ** poles, weights(poles)[0]


def fit_skin(line):
    """Series inductance and parallel R-L pairs, per metre, whose sum follows Rs sqrt(f) (1 + j)."""
    omega = 2 * numpy.pi * FIT_BAND
    target = line.rs * numpy.sqrt(FIT_BAND) * (1 + 1j)

    def columns_for(poles):
        ratio = 1j * FIT_BAND[:, None] / poles
        return numpy.hstack([1j * omega[:, None], ratio / (1 + ratio)])

    # Internal inductance is a small part of L, so it weighs less than the resistance
    def target_rows(columns):
        weight = 1 / (line.rdc + target.real)
        return (numpy.vstack([columns.real * weight[:, None], 0.3 * columns.imag * weight[:, None]]),
                numpy.concatenate([target.real * weight, 0.3 * target.imag * weight]))

    poles, solution = _fit(columns_for, target_rows, numpy.linspace(7.4, 9.9, POLES))
    return solution[0], [(r, r / (2 * numpy.pi * pole)) for r, pole in zip(solution[1:], poles) if r > 0]


def fit_dielectric(line):
    """High-frequency part and series R-C branches (fraction, time constant) of the permittivity."""
    omega = 2 * numpy.pi * FIT_BAND
    target = relative_permittivity(FIT_BAND, line)

    def columns_for(poles):
        return numpy.hstack([numpy.ones((omega.size, 1)), 1 / (1 + 1j * FIT_BAND[:, None] / poles)])

    # Capacitance to 0.1 per cent and loss to 2 per cent
    def target_rows(columns):
        loss_weight = 1 / (0.02 * numpy.abs(target.imag))
        return (numpy.vstack([columns.real / 1e-3, columns.imag * loss_weight[:, None]]),
                numpy.concatenate([target.real / 1e-3, target.imag * loss_weight]))

    poles, solution = _fit(columns_for, target_rows, numpy.linspace(7.7, 10.0, POLES))
    branches = [(fraction, 1 / (2 * numpy.pi * pole)) for fraction, pole in zip(solution[1:], poles) if fraction > 0]
    return solution[0], branches


# LADDER
LC_SECTION = 12e-12  # longer sections cut the lane's CPU time, 15 ps misses the pulse test
GROUP = 5  # LC sections that share one loss lump, 60 ps apart


@dataclass
class Group:
    """LC sections behind one series skin lump, with the dielectric branches at their middle node."""
    conductors: int
    sections: int
    rdc: float
    skin: list  # (ohm, henry) pairs
    inductance: numpy.ndarray  # per section
    ground: numpy.ndarray  # capacitance to ground per section at 1 GHz, each conductor
    mutual: numpy.ndarray  # the same between conductors
    high: float  # part of every capacitance that stays at high frequency
    branches: list  # (fraction, seconds) of every capacitance, lumped at the middle node


def groups(line, conductors):
    count = max(1, math.ceil(line.delay / (GROUP * LC_SECTION) - 1e-9))
    group_length = line.length / count
    section_length = group_length / GROUP
    extra, skin = fit_skin(line)
    high, branches = fit_dielectric(line)
    capacitance = capacitance_matrix(line, conductors) * section_length
    inductance = (inductance_matrix(line, conductors) + extra * numpy.eye(conductors)) * section_length
    group = Group(conductors, GROUP, line.rdc * group_length,
                  [(r * group_length, l * group_length) for r, l in skin], inductance,
                  capacitance.sum(axis=1), numpy.diag(numpy.diag(capacitance)) - capacitance, high, branches)
    return group, count


def group_chain(group, frequencies):
    """Chain matrix of one group exactly as the netlist writes it."""
    omega = 2 * numpy.pi * numpy.asarray(frequencies, float)[:, None, None]
    unit = numpy.eye(group.conductors)
    skin = sum((1j * omega * l * r / (r + 1j * omega * l) for r, l in group.skin), numpy.zeros_like(omega))
    lump = series_chain((group.rdc + skin) * unit)
    inductor = series_chain(1j * omega * group.inductance)
    maxwell = numpy.diag(group.ground + group.mutual.sum(axis=1)) - group.mutual
    half = shunt_chain(0.5j * omega * group.high * maxwell)
    relaxation = sum((fraction / (1 + 1j * omega * time) for fraction, time in group.branches), numpy.zeros_like(omega))
    branches = shunt_chain(1j * omega * relaxation * maxwell * group.sections)
    chain = lump
    for index in range(group.sections):
        chain = chain @ half @ inductor @ half
        if index + 1 == group.sections // 2:
            chain = chain @ branches
    return chain


def ladder_chain(line, conductors, frequencies):
    group, count = groups(line, conductors)
    return numpy.linalg.matrix_power(group_chain(group, frequencies), count)


def ladder_model_chain(frequencies, conductors, board, pads=True):
    ball = ball_chain(frequencies, conductors)
    package = ladder_chain(PACKAGE, conductors, frequencies)
    chain = package @ ball @ ladder_chain(board, conductors, frequencies) @ ball @ package
    if pads:
        chain = pad_chain(frequencies, conductors, NEAR_PAD) @ chain @ pad_chain(frequencies, conductors, FAR_PAD)
    return chain


# NETLIST
def _value(number):
    return f"{number:.6g}"


def group_netlist(group, name):
    conductors, sections, middle = group.conductors, group.sections, group.sections // 2
    inputs = [f"i{c}" for c in range(1, conductors + 1)]
    outputs = [f"o{c}" for c in range(1, conductors + 1)]
    lines = [f".subckt {name} {' '.join(inputs + outputs)}"]

    def node(c, j):
        return outputs[c - 1] if j == sections else f"m{c}_{j}"

    lines.append("* SKIN LUMP")
    for c in range(1, conductors + 1):
        lines.append(f"r{c}_dc i{c} s{c}_0 {_value(group.rdc)}")
        for k, (resistance, inductance) in enumerate(group.skin, 1):
            right = node(c, 0) if k == len(group.skin) else f"s{c}_{k}"
            lines.append(f"r{c}_{k} s{c}_{k - 1} {right} {_value(resistance)}")
            lines.append(f"l{c}_{k} s{c}_{k - 1} {right} {_value(inductance)}")

    lines.append("* LC SECTIONS")
    for j in range(sections + 1):
        share = 0.5 if j in (0, sections) else 1.0
        for c in range(1, conductors + 1):
            if j:
                lines.append(f"l{c}_s{j} {node(c, j - 1)} {node(c, j)} {_value(group.inductance[c - 1, c - 1])}")
            lines.append(f"c{c}_{j} {node(c, j)} 0 {_value(share * group.high * group.ground[c - 1])}")
            if c < conductors and group.mutual[c - 1, c] > 0:
                lines.append(f"c{c}{c + 1}_{j} {node(c, j)} {node(c + 1, j)} "
                             f"{_value(share * group.high * group.mutual[c - 1, c])}")
        if j:
            for c in range(1, conductors + 1):
                for other in range(c + 1, conductors + 1):
                    coefficient = group.inductance[c - 1, other - 1] / math.sqrt(
                        group.inductance[c - 1, c - 1] * group.inductance[other - 1, other - 1])
                    lines.append(f"k{c}{other}_{j} l{c}_s{j} l{other}_s{j} {_value(coefficient)}")

    lines.append("* DIELECTRIC BRANCHES")
    for k, (fraction, time) in enumerate(group.branches, 1):
        for c in range(1, conductors + 1):
            capacitance = fraction * group.ground[c - 1] * sections
            lines.append(f"rd{c}_{k} {node(c, middle)} d{c}_{k} {_value(time / capacitance)}")
            lines.append(f"cd{c}_{k} d{c}_{k} 0 {_value(capacitance)}")
            if c < conductors and group.mutual[c - 1, c] > 0:
                capacitance = fraction * group.mutual[c - 1, c] * sections
                lines.append(f"rd{c}{c + 1}_{k} {node(c, middle)} e{c}_{k} {_value(time / capacitance)}")
                lines.append(f"cd{c}{c + 1}_{k} e{c}_{k} {node(c + 1, middle)} {_value(capacitance)}")
    lines.append(f".ends {name}")
    return lines


def channel_netlist(name, ports, board, conductors):
    """Package, ball, board, ball and package as one subcircuit with named near and far ports."""
    package, package_count = groups(PACKAGE, conductors)
    line, line_count = groups(board, conductors)
    prefix = f"{name}_"
    lines = group_netlist(package, prefix + "package")
    lines += group_netlist(line, prefix + "board")
    lines += [f".subckt {prefix}ball i o",
              f"c1 i 0 {_value(BALL_FARAD / 2)}",
              f"l1 i o {_value(BALL_HENRY)}",
              f"c2 o 0 {_value(BALL_FARAD / 2)}",
              f".ends {prefix}ball"]

    near, far = ports[:conductors], ports[conductors:]
    lines.append(f".subckt {name} {' '.join(ports)}")
    stages = ([prefix + "package"] * package_count + [prefix + "ball"] + [prefix + "board"] * line_count
              + [prefix + "ball"] + [prefix + "package"] * package_count)
    current = list(near)
    for index, stage in enumerate(stages, 1):
        following = list(far) if index == len(stages) else [f"n{index}_{c}" for c in range(1, conductors + 1)]
        if stage.endswith("ball"):
            for c in range(conductors):
                lines.append(f"xball{index}_{c + 1} {current[c]} {following[c]} {stage}")
        else:
            lines.append(f"x{index} {' '.join(current + following)} {stage}")
        current = following
    lines.append(f".ends {name}")
    return lines


def write_ladder(folder, board):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    line_count = groups(board, 3)[1]
    lines = ["* Generated by koltap/channel.py (python -m koltap.channel), not to be edited",
             f"* Board {board.length * 1e3:.1f} mm ({board.delay * 1e9:.3f} ns), {line_count} groups of "
             f"{GROUP} LC sections of {board.delay / line_count / GROUP * 1e12:.2f} ps. Pads are not inside.",
             f"* Victim loss at 1 GHz from the line model: {model_loss(board):.3f} dB, pads in, 40 ohm ports.",
             f"* DC resistance of each line: {board.rdc * board.length + 2 * PACKAGE.rdc * PACKAGE.length:.2f} ohm.",
             ""]
    lines += channel_netlist("channel_dq", ["a_near", "v_near", "b_near", "a_far", "v_far", "b_far"], board, 3)
    lines.append("")
    lines += channel_netlist("channel_wck", ["p_near", "n_near", "p_far", "n_far"], board, 2)
    path = folder / "ladder.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# LANE CHANNEL
# The board line is taken apart into modes, each a chain of lossless T lines with the conductor and dielectric
# loss lumped between them. The medium is homogeneous and R is the same on every conductor, so the modes are the
# eigenvectors of C at every frequency and the transform is exact.
SEGMENT = 150e-12  # loss lumps this far apart, whose stop bands start at 3.3 GHz
TLINE_REL = 10


def modes(line, conductors):
    """Capacitance per metre of each mode and the orthonormal transform, physical = transform @ modal."""
    capacitance, transform = numpy.linalg.eigh(capacitance_matrix(line, conductors))
    for column in range(conductors):
        first = transform[numpy.flatnonzero(numpy.abs(transform[:, column]) > 1e-9)[0], column]
        transform[:, column] *= numpy.sign(first)
    transform[numpy.abs(transform) < 1e-12] = 0.0
    return capacitance, transform


@dataclass
class Segments:
    """One modal line as 'count' segments: series loss and half the lump inductance, the dielectric branches,
    the other half, then a lossless T line."""
    count: int
    rdc: float
    skin: list  # (ohm, henry) pairs
    inductance: float  # lump inductance, henry
    branches: list  # (farad, seconds) from the lump's middle node to ground
    ohm: float
    delay: float


def segments(line, conductors):
    count = max(1, math.ceil(line.delay / SEGMENT - 1e-9))
    length = line.length / count
    extra, skin = fit_skin(line)
    high, branches = fit_dielectric(line)
    fastest = min(branches, key=lambda branch: branch[1])[0]
    result = []
    for capacitance in modes(line, conductors)[0]:
        inductance = (line.permittivity / LIGHT**2 / capacitance + extra) * length
        instant = high * capacitance * length

        # The fastest dielectric branch is a capacitance in the signal band. Lumped alone every segment it
        # reflects like a shunt step, so the lump takes its share of L and becomes a short section of the
        # line's own impedance.
        lump = inductance * fastest / (high + fastest)
        result.append(Segments(count, line.rdc * length, [(r * length, l * length) for r, l in skin], lump,
                               [(fraction * capacitance * length, time) for fraction, time in branches],
                               math.sqrt((inductance - lump) / instant), math.sqrt((inductance - lump) * instant)))
    return result


def tline_chain(ohm, delay, frequencies):
    angle = 2 * numpy.pi * numpy.asarray(frequencies, float) * delay
    chain = numpy.empty(angle.shape + (2, 2), complex)
    chain[:, 0, 0] = chain[:, 1, 1] = numpy.cos(angle)
    chain[:, 0, 1] = 1j * ohm * numpy.sin(angle)
    chain[:, 1, 0] = 1j * numpy.sin(angle) / ohm
    return chain


def segments_chain(mode, frequencies):
    """Chain matrix of one modal line exactly as the netlist writes it."""
    omega = 2 * numpy.pi * numpy.asarray(frequencies, float)
    skin = sum((1j * omega * l * r / (r + 1j * omega * l) for r, l in mode.skin), numpy.zeros_like(omega))
    half = 0.5j * omega * mode.inductance
    shunt = sum((1j * omega * c / (1 + 1j * omega * time) for c, time in mode.branches), numpy.zeros_like(omega))
    segment = (series_chain((mode.rdc + skin + half)[:, None, None]) @ shunt_chain(shunt[:, None, None])
               @ series_chain(half[:, None, None]) @ tline_chain(mode.ohm, mode.delay, frequencies))
    return numpy.linalg.matrix_power(segment, mode.count)


def modal_chain(line, conductors, frequencies):
    """Chain matrix of the coupled line from its modal lines and the transform."""
    transform = modes(line, conductors)[1]
    frequencies = numpy.asarray(frequencies, float)
    chain = numpy.zeros(frequencies.shape + (2 * conductors, 2 * conductors), complex)
    for index, mode in enumerate(segments(line, conductors)):
        one = segments_chain(mode, frequencies)
        for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)):
            chain[:, row * conductors + index, column * conductors + index] = one[:, row, column]
    both = numpy.kron(numpy.eye(2), transform)
    return both @ chain @ both.T


def lane_model_chain(frequencies, conductors, board, pads=True):
    ball = ball_chain(frequencies, conductors)
    package = ladder_chain(PACKAGE, conductors, frequencies)
    chain = package @ ball @ modal_chain(board, conductors, frequencies) @ ball @ package
    if pads:
        chain = pad_chain(frequencies, conductors, NEAR_PAD) @ chain @ pad_chain(frequencies, conductors, FAR_PAD)
    return chain


def transform_netlist(transform, name):
    """Lossless modal transform: every physical voltage is a sum of modal voltages, and every modal node takes
    the matching sum of physical currents, so the power on both sides is equal."""
    conductors = transform.shape[0]
    physical = [f"p{i}" for i in range(1, conductors + 1)]
    modal = [f"m{j}" for j in range(1, conductors + 1)]
    lines = [f".subckt {name} {' '.join(physical + modal)}"]
    for i in range(conductors):
        terms = [j for j in range(conductors) if transform[i, j] != 0]
        lines.append(f"v{i + 1} p{i + 1} x{i + 1}_0 0")
        for k, j in enumerate(terms, 1):
            right = "0" if k == len(terms) else f"x{i + 1}_{k}"
            lines.append(f"e{i + 1}{j + 1} x{i + 1}_{k - 1} {right} m{j + 1} 0 {_value(transform[i, j])}")
    for j in range(conductors):
        for i in range(conductors):
            if transform[i, j] != 0:
                lines.append(f"f{j + 1}{i + 1} 0 m{j + 1} v{i + 1} {_value(transform[i, j])}")
    lines.append(f".ends {name}")
    return lines


def segments_netlist(mode, name):
    lines = [f".subckt {name} i o"]
    for k in range(1, mode.count + 1):
        start = "i" if k == 1 else f"n{k - 1}"
        end = "o" if k == mode.count else f"n{k}"
        lines.append(f"r{k}_dc {start} s{k}_0 {_value(mode.rdc)}")
        for p, (resistance, inductance) in enumerate(mode.skin, 1):
            lines.append(f"r{k}_{p} s{k}_{p - 1} s{k}_{p} {_value(resistance)}")
            lines.append(f"l{k}_{p} s{k}_{p - 1} s{k}_{p} {_value(inductance)}")
        lines.append(f"la{k} s{k}_{len(mode.skin)} u{k} {_value(mode.inductance / 2)}")
        for b, (capacitance, time) in enumerate(mode.branches, 1):
            lines.append(f"rd{k}_{b} u{k} d{k}_{b} {_value(time / capacitance)}")
            lines.append(f"cd{k}_{b} d{k}_{b} 0 {_value(capacitance)}")
        lines.append(f"lb{k} u{k} w{k} {_value(mode.inductance / 2)}")
        lines.append(f"t{k} w{k} 0 {end} 0 z0={_value(mode.ohm)} td={_value(mode.delay)} rel={TLINE_REL}")
    lines.append(f".ends {name}")
    return lines


def lane_channel_netlist(name, ports, board, conductors):
    """Package ladder, ball, modal board line, ball and package ladder, with the same ports as the ladder."""
    prefix = f"{name}_"
    package, package_count = groups(PACKAGE, conductors)
    transform = modes(board, conductors)[1]
    lines = group_netlist(package, prefix + "package")
    lines += [f".subckt {prefix}ball i o",
              f"c1 i 0 {_value(BALL_FARAD / 2)}",
              f"l1 i o {_value(BALL_HENRY)}",
              f"c2 o 0 {_value(BALL_FARAD / 2)}",
              f".ends {prefix}ball"]
    lines += transform_netlist(transform, prefix + "modes")
    for index, mode in enumerate(segments(board, conductors), 1):
        lines += segments_netlist(mode, f"{prefix}mode{index}")

    near, far = ports[:conductors], ports[conductors:]
    numbers = range(1, conductors + 1)
    inner_near, inner_far = [f"pn{c}" for c in numbers], [f"pf{c}" for c in numbers]
    ball_near, ball_far = [f"bn{c}" for c in numbers], [f"bf{c}" for c in numbers]
    modal_near, modal_far = [f"mn{c}" for c in numbers], [f"mf{c}" for c in numbers]
    lines.append(f".subckt {name} {' '.join(ports)}")
    current = list(near)
    for index in range(1, package_count + 1):
        following = inner_near if index == package_count else [f"qn{index}_{c}" for c in numbers]
        lines.append(f"xpn{index} {' '.join(current + following)} {prefix}package")
        current = following
    lines += [f"xbn{c} {inner_near[c - 1]} {ball_near[c - 1]} {prefix}ball" for c in numbers]
    lines.append(f"xmn {' '.join(ball_near + modal_near)} {prefix}modes")
    lines += [f"xmode{c} {modal_near[c - 1]} {modal_far[c - 1]} {prefix}mode{c}" for c in numbers]
    lines.append(f"xmf {' '.join(ball_far + modal_far)} {prefix}modes")
    lines += [f"xbf{c} {ball_far[c - 1]} {inner_far[c - 1]} {prefix}ball" for c in numbers]
    current = list(inner_far)
    for index in range(1, package_count + 1):
        following = list(far) if index == package_count else [f"qf{index}_{c}" for c in numbers]
        lines.append(f"xpf{index} {' '.join(current + following)} {prefix}package")
        current = following
    lines.append(f".ends {name}")
    return lines


def write_lane_channel(folder, board):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    mode = segments(board, 3)[0]
    lines = ["* Generated by koltap/channel.py (python -m koltap.channel), not to be edited",
             "* Lane channel: the board line as modal lines of lossless T lines with lumped loss, behind a lossless",
             "* transform of controlled sources. The ladder in ladder.sp is its reference.",
             f"* Board {board.length * 1e3:.1f} mm ({board.delay * 1e9:.3f} ns), {mode.count} segments on each mode, "
             f"T lines of {mode.delay * 1e12:.1f} ps on the first. Pads are not inside.",
             ""]
    lines += lane_channel_netlist("channel_dq", ["a_near", "v_near", "b_near", "a_far", "v_far", "b_far"], board, 3)
    lines.append("")
    lines += lane_channel_netlist("channel_wck", ["p_near", "n_near", "p_far", "n_far"], board, 2)
    path = folder / "channel.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# PULSE RESPONSE
def trapezoid_spectrum(frequencies, width, edge, start):
    """Spectrum of a 1 V pulse of 'width' at half height with linear edges, rising from 'start'."""
    f = numpy.asarray(frequencies, float)
    centre = start + (width + edge) / 2
    return width * numpy.sinc(f * width) * numpy.sinc(f * edge) * numpy.exp(-2j * numpy.pi * f * centre)


def pulse_response(frequencies, s21, width, edge, start, step):
    """Far-end voltage for a pulse behind the port resistance, by inverse FFT of S21 on a uniform grid from 0 Hz."""
    frequencies = numpy.asarray(frequencies, float)
    s21 = numpy.asarray(s21, complex)
    spacing = frequencies[1] - frequencies[0] if frequencies.size > 1 else 0.0
    if (frequencies.ndim != 1 or frequencies.shape != s21.shape or frequencies.size < 16 or frequencies[0] != 0
            or not numpy.allclose(numpy.diff(frequencies), spacing) or spacing <= 0):
        raise ValueError("need S21 on a uniform frequency grid from 0 Hz, 16 points or more")
    if not numpy.all(numpy.isfinite(s21)):
        raise ValueError("every S21 must be finite")
    points = int(round(1 / (spacing * step)))
    if points // 2 + 1 < frequencies.size:
        raise ValueError("the time step is too coarse for the frequency grid")
    spectrum = numpy.zeros(points // 2 + 1, complex)
    spectrum[:frequencies.size] = s21 * trapezoid_spectrum(frequencies, width, edge, start) / 2
    volts = numpy.fft.irfft(spectrum, points) / step
    return numpy.arange(points) * step, volts


def cursors(time, volts, ui, before=1, after=4):
    """Peak, its time and the cursors at whole UIs from it, as fractions of the peak."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 3:
        raise ValueError("time and voltage must be equal one-dimensional arrays")
    if not numpy.all(numpy.diff(time) > 0) or not numpy.all(numpy.isfinite(volts)):
        raise ValueError("time must rise and every voltage must be finite")
    index = int(numpy.argmax(volts))
    peak, instant = volts[index], time[index]
    if peak <= 0:
        raise ValueError("the pulse response has no positive peak")
    offsets = numpy.arange(-before, after + 1)
    instants = instant + offsets * ui
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("a cursor lies outside the waveform")
    return float(peak), float(instant), dict(zip(offsets.tolist(), numpy.interp(instants, time, volts) / peak))


# LADDER IN NGSPICE
TERMINATIONS = """rs src v_near 40
cpad_near v_near 0 200f
ra_near a_near 0 40
cpad_a_near a_near 0 200f
rb_near b_near 0 40
cpad_b_near b_near 0 200f
xchannel a_near v_near b_near a_far v_far b_far channel_dq
rt v_far 0 40
cpad_far v_far 0 250f
ra_far a_far 0 40
cpad_a_far a_far 0 250f
rb_far b_far 0 40
cpad_b_far b_far 0 250f
"""


def ladder_ac(ladder, folder, top=5e9, points=501):
    """Victim S21 of a written channel netlist from an ngspice AC run, near to far, pads in, 40 ohm ports."""
    deck = (f"* channel ladder AC\n.include {Path(ladder).resolve()}\nvs src 0 dc 0 ac 1\n{TERMINATIONS}"
            f".option klu\n.control\nset wr_singlescale\nset wr_vecnames\nac lin {points} {top / points:g} {top:g}\n"
            "let gain = vdb(v_far)\nlet phase = vp(v_far)\nwrdata ladder_ac.txt gain phase\n.endc\n.end\n")
    ngspice.run(deck, folder, "ladder_ac")
    table = numpy.loadtxt(Path(folder) / "ladder_ac.txt", skiprows=1, ndmin=2)
    if table.shape != (points, 3):
        raise RuntimeError(f"ladder AC gave a table of {table.shape}, not {points} rows of 3")
    return table[:, 0], 2 * 10 ** (table[:, 1] / 20) * numpy.exp(1j * table[:, 2])


def ladder_pulse(ladder, folder, width=500e-12, edge=50e-12, start=0.2e-9, stop=10.5e-9):
    """Victim far-end voltage of the written ladder for a 1 V pulse behind 40 ohm, from an ngspice transient."""
    deck = (f"* channel ladder pulse\n.include {Path(ladder).resolve()}\n"
            f"vs src 0 pulse(0 1 {start:g} {edge:g} {edge:g} {width - edge:g} 1)\n{TERMINATIONS}"
            f".option klu\n.save v(v_far)\n.control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 2p {stop:g}\nwrdata ladder_pulse.txt v(v_far)\n.endc\n.end\n")
    ngspice.run(deck, folder, "ladder_pulse")
    waveform = ngspice.read_wrdata(Path(folder) / "ladder_pulse.txt")
    return waveform["time"], waveform["v(v_far)"]


def model_pulse(board, width=500e-12, edge=50e-12, start=0.2e-9):
    frequencies = numpy.arange(0, 15e9, 1 / 40.96e-9)
    return pulse_response(frequencies, victim_s21(model_chain(frequencies, 3, board)), width, edge, start, 1e-12)


# LANE CHANNEL IN NGSPICE
def _ends(prefix, near, far):
    """Near and far terminations of one channel instance: 40 ohm and the pad on every port."""
    lines = []
    for port in near:
        lines += [f"r{prefix}_{port} {prefix}_{port} 0 40", f"c{prefix}_{port} {prefix}_{port} 0 {_value(NEAR_PAD)}"]
    for port in far:
        lines += [f"r{prefix}_{port} {prefix}_{port} 0 40", f"c{prefix}_{port} {prefix}_{port} 0 {_value(FAR_PAD)}"]
    return lines


PULSES = {  # name: (subcircuit, driven near port, far port read, S parameter indices of the line model)
    "through": ("channel_dq", "v_near", "v_far", (4, 1)),
    "crosstalk_a": ("channel_dq", "a_near", "v_far", (4, 0)),
    "crosstalk_b": ("channel_dq", "b_near", "v_far", (4, 2)),
    "wck": ("channel_wck", "p_near", "p_far", (2, 0)),
}
PORTS = {"channel_dq": (["a_near", "v_near", "b_near"], ["a_far", "v_far", "b_far"]),
         "channel_wck": (["p_near", "n_near"], ["p_far", "n_far"])}


def channel_pulses(netlist, folder, width=500e-12, edge=50e-12, start=0.2e-9, stop=10.5e-9):
    """Far-end voltages of a written channel for a 1 V pulse behind 40 ohm at one near port, every port ended
    in 40 ohm and its pad, one instance for each entry of PULSES, from one ngspice transient."""
    deck = ["* channel pulses", f".include {Path(netlist).resolve()}",
            f"vs src 0 pulse(0 1 {start:g} {edge:g} {edge:g} {width - edge:g} 1)"]
    for name, (subcircuit, driven, _, _) in PULSES.items():
        near, far = PORTS[subcircuit]
        deck.append(f"x{name} {' '.join(f'{name}_{port}' for port in near + far)} {subcircuit}")
        deck += _ends(name, [port for port in near if port != driven], far)
        deck += [f"rs{name} src {name}_{driven} 40", f"c{name}_{driven} {name}_{driven} 0 {_value(NEAR_PAD)}"]
    saved = " ".join(f"v({name}_{PULSES[name][2]})" for name in PULSES)
    deck += [".option klu", f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 2p {stop:g}", f"wrdata channel_pulses.txt {saved}", ".endc", ".end"]
    ngspice.run("\n".join(deck) + "\n", folder, "channel_pulses")
    waveform = ngspice.read_wrdata(Path(folder) / "channel_pulses.txt")
    return waveform["time"], {name: waveform[f"v({name}_{PULSES[name][2]})"] for name in PULSES}


def model_pulses(board, width=500e-12, edge=50e-12, start=0.2e-9):
    """The same far-end voltages from the line model, by FFT of its S parameters."""
    frequencies = numpy.arange(0, 15e9, 1 / 40.96e-9)
    scattering = {"channel_dq": chain_to_s(model_chain(frequencies, 3, board)),
                  "channel_wck": chain_to_s(model_chain(frequencies, 2, board))}
    pulses = {}
    for name, (subcircuit, _, _, (row, column)) in PULSES.items():
        time, pulses[name] = pulse_response(frequencies, scattering[subcircuit][:, row, column], width, edge, start,
                                            1e-12)
    return time, pulses


def crosstalk_cursors(time, volts, ui, before=1, after=4):
    """Largest deviation from zero (signed), its time and the cursors at whole UIs from it, as fractions of it."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 3:
        raise ValueError("time and voltage must be equal one-dimensional arrays")
    if not numpy.all(numpy.diff(time) > 0) or not numpy.all(numpy.isfinite(volts)):
        raise ValueError("time must rise and every voltage must be finite")
    index = int(numpy.argmax(numpy.abs(volts)))
    peak, instant = volts[index], time[index]
    if peak == 0:
        raise ValueError("the crosstalk pulse is zero everywhere")
    offsets = numpy.arange(-before, after + 1)
    instants = instant + offsets * ui
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("a cursor lies outside the waveform")
    return float(peak), float(instant), dict(zip(offsets.tolist(), numpy.interp(instants, time, volts) / peak))


def plot_loss(board, frequencies, simulated, path, lane=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    model = network(model_chain(frequencies, 3, board), frequencies, "model")
    figure, axis = pyplot.subplots(figsize=(5.5, 3.4), dpi=90)
    axis.plot(frequencies / 1e9, -model.s_db[:, 4, 1], label="line model (scikit-rf)", linewidth=2.2, color="0.7")
    axis.plot(frequencies / 1e9, -20 * numpy.log10(numpy.abs(simulated)), label="ladder (ngspice AC)",
              linewidth=1.0, color="C0")
    if lane is not None:
        axis.plot(frequencies / 1e9, -20 * numpy.log10(numpy.abs(lane)), label="lane channel (ngspice AC)",
                  linewidth=1.0, color="C1", linestyle="--")
    axis.axvline(1.0, color="0.5", linewidth=0.6, linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("victim insertion loss (dB)")
    axis.set_title("Channel pad to pad, 40 ohm ports, pads in", fontsize=9)
    axis.set_xlim(0, 5)
    axis.set_ylim(0, None)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None, "Description": "Generated by koltap/channel.py"})
    pyplot.close(figure)


def plot_pulse(board, ladder_time, ladder_volts, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time, volts = model_pulse(board)
    figure, axis = pyplot.subplots(figsize=(5.5, 3.4), dpi=90)
    axis.plot(time * 1e9, volts * 1e3, label="line model (FFT of S21)", linewidth=2.2, color="0.7")
    axis.plot(ladder_time * 1e9, ladder_volts * 1e3, label="ladder (ngspice)", linewidth=1.0, color="C0")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("victim far end (mV)")
    axis.set_title("500 ps, 1 V pulse behind 40 ohm, pads in", fontsize=9)
    axis.set_xlim(5.5, 10.5)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None, "Description": "Generated by koltap/channel.py"})
    pyplot.close(figure)


# COMMAND
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m koltap.channel")
    parser.add_argument("--out", type=Path, default=Path("build/channel"))
    parser.add_argument("--plot", type=Path, help="insertion-loss plot (PNG) of the model and the written ladder")
    parser.add_argument("--pulse-plot", type=Path, help="pulse-response plot (PNG), about 30 CPU seconds")
    options = parser.parse_args(arguments)
    board = board_for_loss()
    path = write_ladder(options.out, board)
    print(f"{path}: board {board.length * 1e3:.1f} mm, model loss {model_loss(board):.3f} dB at 1 GHz")
    lane = write_lane_channel(options.out, board)
    print(f"{lane}: {segments(board, 3)[0].count} segments of T lines on each mode")
    if options.plot:
        frequencies, simulated = ladder_ac(path, options.out / "ac")
        lane_frequencies, lane_s21 = ladder_ac(lane, options.out / "lane_ac")
        for name, s21 in (("ladder", simulated), ("lane channel", lane_s21)):
            print(f"{name} loss {loss_at(frequencies, s21, 1e9):.3f} dB at 1 GHz, "
                  f"{loss_at(frequencies, s21, 0.5e9):.3f} dB at 500 MHz (ngspice AC)")
        plot_loss(board, frequencies, simulated, options.plot, lane_s21)
        print(f"{options.plot}: written")
    if options.pulse_plot:
        plot_pulse(board, *ladder_pulse(path, options.out / "pulse"), options.pulse_plot)
        print(f"{options.pulse_plot}: written")


if __name__ == "__main__":
    main()
