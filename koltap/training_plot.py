import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

from koltap import logic

PLOTTED = ("pre", "post", "swing", "offset")
SIZE = (6.4, 4.0)  # inches at 100 dpi


def plot(trace_path, out, bits=None):
    """Codes against word clocks from reset, from a trace JSON of koltap.logic, as a small PNG.

    'bits' lists the bits whose pre, post, swing and offset codes are drawn, every bit when None;
    the shared trim code is always drawn."""
    words, columns = logic.read_trace(trace_path)
    bits = list(range(logic.BITS)) if bits is None else list(bits)
    if not bits or any(not 0 <= bit < logic.BITS for bit in bits):
        raise ValueError(f"bits must lie in 0 to {logic.BITS - 1}: {bits}")
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=100)
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, name in enumerate(PLOTTED):
        for bit in bits:
            axes.step(words, columns[f"{name}{bit}"], where="post", color=colours[index], linewidth=0.8,
                      alpha=0.8 if len(bits) == 1 else 0.5, label=name if bit == bits[0] else None)
    axes.step(words, columns["trim"], where="post", color="black", linewidth=1.2, label="trim")
    axes.set_xlabel("word clocks from reset")
    axes.set_ylabel("code")
    shown = f"bit {bits[0]}" if len(bits) == 1 else f"{len(bits)} bits"
    axes.set_title(f"codes from reset, {shown}", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m koltap.training_plot")
    parser.add_argument("trace", help="trace JSON written by koltap.logic")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--bit", type=int, action="append", help="a bit to draw (repeat); every bit when left out")
    options = parser.parse_args(arguments)
    plot(options.trace, options.out, options.bit)


if __name__ == "__main__":
    main(sys.argv[1:])
