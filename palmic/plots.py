"""Draws the datasheet curves from a signoff run's typical-corner benches.

    python3 -m palmic.plots RUN_FOLDER OUT_FOLDER

RUN_FOLDER is a run's spec folder, e.g. build/signoff/palmic_preamp/spec.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import post  # noqa: E402

CORNER = "tt_1v80_27c"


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
    gain(run, out)
    wake(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
