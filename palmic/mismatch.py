"""Gain over fixed-seed mismatch samples at tt and ff, per code: writes doc/gain_mismatch.rst.

    python3 -m palmic.mismatch [BUILD_FOLDER] [--report]

--report writes the document again from a finished run in BUILD_FOLDER without simulating.
"""

import re
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

from . import measure, post, results

CONFIG = "signoff/palmic_preamp.toml"
CORNERS = ("tt_1v80_27c", "ff_1v98_70c")
SAMPLES = 30


def sample_gains(folder):
    """Gain at 1 kHz from the electret, per code, from one run's ac files; each code must be there."""
    return np.array([post.gain_at_1k(Path(folder) / f"ac_0_{code}.txt") for code in range(32)])


def statistics(gains):
    """gains: (samples, 32) in dB. Errors against nominal per code (mean, sigma), worst error and step range."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 2 or gains.shape[1] != 32 or gains.shape[0] < 2:
        raise measure.MeasureError("need at least two samples of 32 codes")
    errors = gains + 6.0 - 1.5 * np.arange(32)
    steps = np.diff(gains, axis=1)
    return {
        "mean": errors.mean(axis=0),
        "sigma": errors.std(axis=0, ddof=1),
        "worst_error": float(np.abs(errors).max()),
        "step_min": float(steps.min()),
        "step_max": float(steps.max()),
    }


def main(argv):
    arguments = [argument for argument in argv[1:] if argument != "--report"]
    out = Path(arguments[0] if arguments else "build/gain-mismatch")
    if "--report" not in argv:
        command = ["signoff", "sim", CONFIG, "gain", "--corner", ",".join(CORNERS), "--samples", str(SAMPLES),
                   "-j", "6", "--out", str(out)]
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        out.mkdir(parents=True, exist_ok=True)
        (out / "mismatch.log").write_text(done.stdout)
        (out / "revision.txt").write_text(results.revision())
    found = {}
    for corner in CORNERS:
        folders = sorted((out / "spec" / "gain").glob(f"{corner}_sample_*"),
                         key=lambda path: int(re.search(r"_(\d+)$", path.name).group(1)))
        if len(folders) != SAMPLES:
            print(f"mismatch: {len(folders)} samples at {corner}, {SAMPLES} expected", file=sys.stderr)
            return 1
        try:
            found[corner] = statistics([sample_gains(folder) for folder in folders])
        except measure.MeasureError as error:
            print(f"mismatch: {corner}: {error}", file=sys.stderr)
            return 1
    revision = (out / "revision.txt").read_text().strip() if (out / "revision.txt").is_file() else "unknown"
    lines = [
        "Gain over mismatch",
        "==================",
        "",
        f"The gain bench (electret input, 1 kHz) over {SAMPLES} fixed-seed mismatch samples at tt and at ff 1.98 V",
        f"70 C, on the schematics with the input stage extracted, written by ``make gain-mismatch``",
        f"(``python3 -m palmic.mismatch``) on {date.today().isoformat()} at revision {revision}. The error is the",
        "gain against nominal, in dB.",
        "",
        ".. csv-table::",
        "   :header: Corner, Worst error, Smallest step, Largest step",
        "",
    ]
    for corner, figures in found.items():
        lines.append(f"   {corner}, {figures['worst_error']:.3f}, {figures['step_min']:.3f}, {figures['step_max']:.3f}")
    lines += ["", ".. csv-table:: Error per code, mean and sigma over the samples",
              "   :header: Code, " + ", ".join(f"{corner} mean, {corner} sigma" for corner in CORNERS), ""]
    for code in range(32):
        lines.append(f"   {code}, " + ", ".join(f"{found[corner]['mean'][code]:.3f}, {found[corner]['sigma'][code]:.3f}"
                                               for corner in CORNERS))
    Path("doc/gain_mismatch.rst").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
