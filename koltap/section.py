import os
import sys
from pathlib import Path

import numpy

from koltap import delay_loop, measure_delay, ngspice

ROOT = Path(__file__).resolve().parents[1]
LEVEL = ROOT / "circuits/top/delay_line.sp"

TARGET = 500e-12  # section phase delay at lock
F_CLOCK = 500e6  # the loop's bench clock
F_LOSS = 1e9
BAND = (250e6, 1e9)
F_START = 1e6
F_STOP = 3e9
POINTS_PER_DECADE = 200
COARSE_STEP = 0.1  # V of vctrl
FINE_POINTS = 5  # over one coarse step around the first estimate
CODES = {"cpre": 8, "cmain": 63, "cpost": 24, "coff": 0}  # tap loads as in a trained read


def phase_delay(frequency, h):
    """Phase delay -phase/omega of a response whose phase is unwrapped from the lowest frequency."""
    frequency, h = _checked(frequency, h)
    return -numpy.unwrap(numpy.angle(h)) / (2 * numpy.pi * frequency)


def group_delay(frequency, h):
    frequency, h = _checked(frequency, h)
    return -numpy.gradient(numpy.unwrap(numpy.angle(h)), 2 * numpy.pi * frequency)


def lock_point(vctrl, delay, target=TARGET):
    """Control voltage at which the delay crosses target, by linear interpolation.

    The delay must cross target exactly once, falling as vctrl rises, as it does with the
    accumulation-mode varactors. Away from the crossing it may flatten or turn a little."""
    vctrl, delay = measure_delay.sweep(vctrl, numpy.asarray(delay, dtype=float), "vctrl and delay", least=2)
    above = delay >= target
    crossings = numpy.flatnonzero(above[:-1] != above[1:])
    if len(crossings) != 1:
        raise ValueError(f"the delay crosses {target * 1e12:.1f} ps {len(crossings)} times between "
                         f"{vctrl[0]:.3f} and {vctrl[-1]:.3f} V, where exactly one crossing is needed")
    first = crossings[0]
    if not delay[first] > delay[first + 1]:
        raise ValueError(f"the delay rises through {target * 1e12:.1f} ps near {vctrl[first]:.3f} V")
    share = (delay[first] - target) / (delay[first] - delay[first + 1])
    return float(vctrl[first] + share * (vctrl[first + 1] - vctrl[first]))


def response_figures(frequency, h, band=BAND, f_centre=F_CLOCK, f_loss=F_LOSS):
    """Loss at f_loss and peaking over the lowest frequency, and the group delay's worst
    departure over band from its value at f_centre."""
    frequency, h = _checked(frequency, h)
    if frequency[0] > band[0] / 10:
        raise ValueError(f"the sweep starts at {frequency[0]:.3g} Hz, too high for a DC gain")
    if not (frequency[0] < band[0] and band[1] <= frequency[-1] and f_loss <= frequency[-1]):
        raise ValueError("the sweep does not cover the band")
    magnitude = numpy.abs(h)
    dc_gain = magnitude[0]
    delay = group_delay(frequency, h)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    centre = numpy.interp(f_centre, frequency, delay)
    departure = delay[inside] - centre
    worst = departure[numpy.argmax(numpy.abs(departure))]
    return {
        "dc_gain": float(dc_gain),
        "loss_db": float(-20 * numpy.log10(numpy.interp(f_loss, frequency, magnitude) / dc_gain)),
        "peaking_db": float(max(0.0, 20 * numpy.log10(magnitude.max() / dc_gain))),
        "group_delay_ps": float(centre * 1e12),
        "group_delay_dev_ps": float(worst * 1e12),
    }


def _checked(frequency, h):
    frequency, h = measure_delay.sweep(frequency, numpy.asarray(h, dtype=complex), "frequency and response")
    if frequency[0] <= 0:
        raise ValueError("frequency must be positive")
    if numpy.any(h == 0):
        raise ValueError("the response is zero at some frequency")
    return frequency, h


def read_response(path):
    """Frequency and complex response from a wrdata file of real and imaginary parts."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no response file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) != 3 or names[0] != "frequency":
        raise RuntimeError(f"{path}: expected the columns frequency, real and imaginary part, found {names}")
    data = numpy.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != 3 or len(data) < 3:
        raise RuntimeError(f"{path}: {data.shape} where three columns of a sweep were expected")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def _bus(name, code, vdd):
    return [f"v{name}{bit} {name}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)]


def _cells():
    return delay_loop.cells_in(delay_loop.SECTION)


def deck(vdd, vctrls, full):
    codes = []
    for name, code in CODES.items():
        codes += _bus(name, code, vdd)
    buses = " ".join(f"{name}{bit}" for name in CODES for bit in range(6))
    inner = [f"v(xline.xsec{section}.{side}{index})={vdd - 0.4:.3f}"
             for section in (1, 2) for side in "ab" for index in range(1, _cells())]
    lines = [
        "delay section in place, small signal",
        ngspice.header(),
        ngspice.netlist(),
        f".include {LEVEL}",
        ".option itl1=500",
        "",
        "* SUPPLY AND BIAS",
        "vsup vdd 0 {vdd}",
        "vline vddline 0 {vdd}",
        "xvref vref vdd 0 vref_gen",
        "ibias vdd ibias_bias 20u",
        "xbias nbias ibias_bias vdd 0 cgm_bias",
        f"vctrl vctrl 0 {vctrls[0]:.4f}",
        *codes,
        "",
        "* DRIVE",
        "* DQ held at the mid level through the 40 ohm driver and 60 ohm termination, with the pad.",
        f"vdq dqsrc 0 {0.7 * vdd:.4f} ac 1",
        "rdq dqsrc dq 24",
        "cpad dq 0 200f",
        "ipre vdd ibias_pre 20u",
        "xpre dq vref prep pren ibias_pre 0 vdd 0 preamp",
        "",
        "* LINE AND TAPS",
        "* Section 1 is measured. It drives section 2 and the main tap at full code, as in the receive bit.",
        "xline prep pren mainp mainn postp postn vctrl nbias vddline 0 delay_line",
        "icomb vdd ibias_comb 20u",
        f"xcomb prep pren mainp mainn postp postn {buses} combp combn ibias_comb vdd 0 combiner",
        "cw_prep prep 0 30f  $ wire",
        "cw_pren pren 0 30f",
        "cw_mainp mainp 0 15f",
        "cw_mainn mainn 0 15f",
        "cw_postp postp 0 5f",
        "cw_postn postn 0 5f",
        ".nodeset " + " ".join(inner),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, vctrl in enumerate(vctrls):
        lines.append(f"alter vctrl dc = {vctrl:.4f}")
        if full:
            lines += ["op", f"let section_power_mw_{index} = -500*v(vddline)*i(vline)", f"print section_power_mw_{index}",
                      f"ac dec {POINTS_PER_DECADE} {F_START:.4g} {F_STOP:.4g}"]
        else:
            lines.append(f"ac lin 3 {F_START:.4g} {F_CLOCK:.4g}")
        lines += ["let h = (v(mainp)-v(mainn))/(v(prep)-v(pren))", f"wrdata response_{index}.txt real(h) imag(h)"]
        if full:
            lines += ["let h = (v(postp)-v(postn))/(v(mainp)-v(mainn))", f"wrdata second_{index}.txt real(h) imag(h)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"




def _clear(folder):
    # A run that stops early must not leave the previous run's sweep to be read
    for pattern in ("response_*.txt", "second_*.txt"):
        for path in Path(folder).glob(pattern):
            path.unlink()


def _delays(vdd, vctrls, folder, name):
    _clear(folder)
    ngspice.run(deck(vdd, vctrls, full=False), folder, name)
    delays = []
    for index in range(len(vctrls)):
        frequency, h = read_response(folder / f"response_{index}.txt")
        delays.append(phase_delay(frequency, h)[-1])
    return delays


def main(arguments):
    if arguments:
        raise SystemExit("usage: python -m koltap.section")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".") / "section"
    vdd = float(os.environ["SIGNOFF_VDD"])

    # SEARCH
    # Three points from 1 MHz to 500 MHz keep the phase unwrapped at the clock frequency.
    vctrls = numpy.round(numpy.arange(0.0, vdd + 1e-9, COARSE_STEP), 4)
    lock = lock_point(vctrls, _delays(vdd, vctrls, folder, "coarse"))
    start = max(0.0, lock - COARSE_STEP / 2)
    vctrls = numpy.round(numpy.linspace(start, min(vdd, start + COARSE_STEP), FINE_POINTS), 4)
    lock = lock_point(vctrls, _delays(vdd, vctrls, folder, "fine"))

    # RESPONSE AT LOCK
    _clear(folder)
    log = ngspice.run(deck(vdd, [lock], full=True), folder, "lock")
    frequency, h = read_response(folder / "response_0.txt")
    figures = {f"section_{name}": value for name, value in response_figures(frequency, h).items()}
    figures["section_phase_delay_ps"] = float(numpy.interp(F_CLOCK, frequency, phase_delay(frequency, h)) * 1e12)
    frequency, h = read_response(folder / "second_0.txt")
    second = numpy.interp(F_CLOCK, frequency, phase_delay(frequency, h)) * 1e12
    figures["second_less_first_ps"] = second - figures["section_phase_delay_ps"]
    figures["lock_vctrl_v"] = lock
    figures["lock_vctrl_ratio"] = lock / vdd
    figures["section_power_mw"] = ngspice.values(log)["section_power_mw_0"]
    figures["cells"] = _cells()
    figures["cpu_s"] = ngspice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
