import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

from koltap import model

BER_CONTOURS = (1e-12, 1e-9, 1e-6, 1e-3)


def plot(evaluated, folder, prefix=""):
    """Statistical eye and bathtub of one corner's evaluation as eye.png and bathtub.png in 'folder', their
    names led by 'prefix'."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    eye = evaluated["eye"]
    offsets = eye["offsets_s"] / model.UI
    trained = evaluated["figures"]
    instants = sorted({entry["instant_s"] / model.UI for entry in trained["samplers"]})

    # statistical eye
    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=120)
    logs = numpy.log10(numpy.maximum(eye["ber_map"], 1e-30)).T
    filled = axes.contourf(offsets, 1e3 * eye["voltages"], logs, levels=numpy.arange(-16, 0.5, 1), cmap="viridis")
    lines = axes.contour(offsets, 1e3 * eye["voltages"], logs, levels=numpy.log10(BER_CONTOURS), colors="white",
                         linewidths=0.8)
    axes.clabel(lines, fmt=lambda level: f"1e{level:.0f}", fontsize=7)
    for instant in instants:
        axes.axvline(instant, color="red", linewidth=0.8)
    figure.colorbar(filled, ax=axes, label="log10 BER")
    axes.set_xlabel("time from eye frame centre (UI)")
    axes.set_ylabel("threshold at combiner output (mV)")
    codes = evaluated["codes"]
    axes.set_title(f"statistical eye, codes {codes['pre']}/{codes['main']}/{codes['post']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / f"{prefix}eye.png")
    pyplot.close(figure)

    # bathtub at the nominal threshold and at the narrowest sampler's
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=120)
    axes.semilogy(offsets, numpy.maximum(eye["bathtub"], 1e-30), label="no offset")
    bit, sampler = trained["narrowest"]
    worse = eye["sampler_ber"][:, bit, ("even", "odd").index(sampler)].max(axis=1)
    axes.semilogy(offsets, numpy.maximum(worse, 1e-30), label=f"bit {bit} {sampler}, worse offset")
    axes.axhline(model.TARGET_BER, color="black", linewidth=0.8, linestyle="--", label="1e-12")
    for instant in instants:
        axes.axvline(instant, color="red", linewidth=0.8)
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("time from eye frame centre (UI)")
    axes.set_ylabel("BER")
    axes.set_title(f"bathtub, width {trained['read_eye_width_ui']:.3f} UI and margin "
                   f"{trained['sampling_margin_ui']:.3f} UI with offsets", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / f"{prefix}bathtub.png")
    pyplot.close(figure)


def main(arguments):
    if len(arguments) not in (2, 3):
        raise SystemExit("usage: python -m koltap.model_plots BLOCKS.json OUTDIR [PREFIX]")
    blocks = json.loads(Path(arguments[0]).read_text())
    evaluated = model.Corner(blocks).evaluate()
    plot(evaluated, arguments[1], *arguments[2:])
    trained = evaluated["trained_code"]
    compared = evaluated["noise_free"][trained]
    figures = {
        "pre_code": evaluated["codes"]["pre"],
        "main_code": evaluated["codes"]["main"],
        "post_code": evaluated["codes"]["post"],
        "search_eye_mvppd": 1e3 * evaluated["search"]["eye_v"],
        "trim_code": trained,
        "eye_instant_ns": 1e9 * evaluated["eye"]["instant_s"],
        "noise_mv": 1e3 * evaluated["eye"]["noise_v"],
        "read_eye_width_ui": evaluated["figures"]["read_eye_width_ui"],
        "sampling_margin_ui": evaluated["figures"]["sampling_margin_ui"],
        "noise_free_eye_mvppd": 1e3 * compared["eye_v"],
        "noise_free_margin_ui": compared["margin_ui"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
