"""Draws the datasheet curves from a signoff run's benches.

    python3 -m palmic.plots RUN_FOLDER OUT_FOLDER

RUN_FOLDER is a run's spec folder, e.g. build/signoff/palmic_preamp/spec. THD against input level
is the model's, from the table in doc/model_thd.rst (make model-thd).
"""

import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import datasheet, measure, post  # noqa: E402

CORNER = "tt_1v80_27c"
CORNERS = {"tt_1v80_27c": "tt 1.80 V 27 C", "ss_1v62_0c": "ss 1.62 V 0 C", "ff_1v98_70c": "ff 1.98 V 70 C"}


def gain(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in range(32):
        data = post.table(run / "gain" / CORNER / f"ac_0_{code}.txt", 2)
        axes.semilogx(data[:, 0], data[:, 2], color="tab:blue", linewidth=0.7)
    axes.set(xlabel="frequency (Hz)", ylabel="gain from the electret source (dB)", xlim=(5, 1e6),
             title="Gain at all 32 codes, tt 1.8 V 27 C, input stage extracted")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "gain.png")


def gain_error(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    codes = np.arange(32)
    for (corner, label), color in zip(CORNERS.items(), ("tab:blue", "tab:orange", "tab:red")):
        for sel, style in ((0, "-"), (1, ":")):
            at_1k = [post.gain_at_1k(run / "gain" / corner / f"ac_{sel}_{code}.txt") for code in codes]
            error = np.array(at_1k) - np.array([measure.nominal_db(code) for code in codes])
            axes.plot(codes, error, style, color=color, marker=".", linewidth=0.8,
                      label=f"{label}, {'piezo' if sel else 'electret'}")
    axes.axhspan(-1, 1, color="tab:green", alpha=0.08)
    axes.set(xlabel="code", ylabel="gain at 1 kHz minus nominal (dB)", ylim=(-1.1, 1.1),
             title="Gain error per code, input stage extracted")
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "gain_error.png")


def noise_density(run, out):
    data = post.table(run / "noise" / CORNER / "noise_density.txt", 1)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog(data[:, 0], data[:, 1] * 1e9, linewidth=0.9)
    axes.set(xlabel="frequency (Hz)", ylabel="input noise (nV/rtHz)",
             title="Input-referred noise density, code 31, electret, tt")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "noise.png")


def thd_levels(path, out):
    header, rows = datasheet.rst_table(path, "THD against input level")
    data = np.array(rows, dtype=float)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for column, name in enumerate(header[1:], 1):
        axes.loglog(data[:, 0], data[:, column], marker=".", linewidth=0.9, label=name.lower())
    axes.axhline(1.0, color="gray", linewidth=0.6)
    axes.set(xlabel="input (mV rms, 1 kHz)", ylabel="THD (%)", title="THD against input level, model at tt")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "thd_levels.png")


def wake(run, out):
    data = post.table(run / "wake" / CORNER / "wake.txt", 3)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    keep = data[:, 0] < 1.7e-3
    axes.plot(data[keep, 0] * 1e3, data[keep, 1], linewidth=0.6)
    axes.set(xlabel="time (ms)", ylabel="out (V)", ylim=(0.6, 1.0),
             title="First wake, electret, code 31, 2 kHz tone, tt, input stage extracted")
    axes.axvspan(0.625, 1.625, color="tab:green", alpha=0.15, label="measured window")
    axes.legend(loc="lower right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "wake.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        gain(run, out)
        gain_error(run, out)
        noise_density(run, out)
        wake(run, out)
        thd_levels(Path("doc/model_thd.rst"), out)
    except (measure.MeasureError, datasheet.DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
