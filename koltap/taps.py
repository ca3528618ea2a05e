import argparse
import sys
from pathlib import Path

import numpy

from koltap import lane, measure, ngspice

# Combiner gains at code 63, from bench combiner_dc at tt
MAIN_GAIN = 2.161
SIDE_GAIN = 0.904


def tap_waves(columns):
    return [columns[f"v(xrx.{tap}p)"] - columns[f"v(xrx.{tap}n)"] for tap in ("pre", "main", "post")]


def combine(waves, pre, main, post, main_gain=MAIN_GAIN, side_gain=SIDE_GAIN):
    """Combiner output rebuilt from its three tap inputs, with gains linear in the code."""
    for code in (pre, main, post):
        if not 0 <= code <= 63:
            raise ValueError(f"code {code} is outside 0..63")
    return (main_gain * main * waves[1] - side_gain * (pre * waves[0] + post * waves[2])) / 63


def combiner_delay(time, waves, actual, codes, span=100e-12):
    """Delay of the real combiner behind its rebuilt output, by least squares over a grid."""
    rebuilt = combine(waves, *codes)
    if not numpy.any(rebuilt) or not numpy.any(actual):
        raise ValueError("flat waveform")
    delays = numpy.linspace(0, span, 51)
    errors = [numpy.mean((numpy.interp(time - delay, time, rebuilt) - actual) ** 2) for delay in delays]
    return float(delays[int(numpy.argmin(errors))])


def best_codes(time, waves, instants, bits, main=63, step=2, half_window=lane.UI / 4):
    """Pre and post codes with the widest least opening over the window at the given instants."""
    best = None
    for pre in range(0, 64, step):
        for post in range(0, 64, step):
            height = measure.eye_at_instants(time, combine(waves, pre, main, post), instants, bits, half_window)
            if best is None or height > best[0]:
                best = (height, pre, post)
    return best


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m koltap.taps")
    parser.add_argument("folder", type=Path, help="a lane run's read folder, holding read.txt")
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(arguments)

    columns = ngspice.read_wrdata(options.folder / "read.txt")
    time, waves = columns["time"], tap_waves(columns)
    actual = columns["v(xrx.combp)"] - columns["v(xrx.combn)"]
    codes = (lane.CODES["pre"], lane.CODES["main"], lane.CODES["post"])
    delay = combiner_delay(time, waves, actual, codes)

    # the compared bits at the tracked instants, referred back to the tap inputs
    sent = lane.read_stream()
    instants = lane.sampling_instants(columns, options.vdd)
    instants = instants[(instants > lane.DRAM_START + 8e-9) & (instants < time[-1] - lane.UI)]
    decided = [int(level > 0) for level in numpy.interp(instants, time, actual)]
    shift, _ = measure.align(decided, sent)
    chosen = [index for index in range(len(decided)) if lane.LEAD <= index + shift < lane.LEAD + lane.BITS]
    bits = [sent[index + shift] for index in chosen]
    height, pre, post = best_codes(time, waves, instants[chosen] - delay, bits)
    now = measure.eye_at_instants(time, combine(waves, *codes), instants[chosen] - delay, bits, lane.UI / 4)
    print(f"combiner_delay_ps = {delay * 1e12:.1f}")
    print(f"rebuilt_eye_now_mvppd = {now * 1e3:.1f}")
    print(f"best_pre = {pre}\nbest_post = {post}\nbest_eye_mvppd = {height * 1e3:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
