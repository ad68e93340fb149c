"""Gain over fixed-seed mismatch samples at tt, ff and ss, per code, with out's level and THD at code 31 at ss.

    python3 -m palmic.mismatch [BUILD_FOLDER] [--samples N] [--jobs N] [--report]

Writes doc/gain_mismatch.rst. --report writes it again from a finished run in BUILD_FOLDER without
simulating; --samples must then match that run.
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
SLOW_CORNER = "ss_1v62_0c"
SAMPLES = 30
JOBS = 6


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


def level_statistics(levels, thds):
    """levels: (samples, len(post.LEVEL_CODES)) of out's level in V at those codes; thds: THD at code 31 per sample, in %.

    Per code of post.LEVEL_CODES the mean, sigma, lowest and highest level, the largest move between
    those codes on one sample, and the THD's mean, highest and count over 1 %.
    """
    levels, thds = np.asarray(levels, dtype=float), np.asarray(thds, dtype=float)
    codes = len(post.LEVEL_CODES)
    if levels.ndim != 2 or levels.shape[1] != codes or levels.shape[0] < 2 or thds.shape != (levels.shape[0],):
        raise measure.MeasureError(f"need at least two samples of {codes} levels and one THD each")
    chosen = levels
    return {
        "mean": chosen.mean(axis=0),
        "sigma": chosen.std(axis=0, ddof=1),
        "low": chosen.min(axis=0),
        "high": chosen.max(axis=0),
        "step_max": max(measure.level_step(sample, range(codes)) for sample in levels),
        "thd_mean": float(thds.mean()),
        "thd_max": float(thds.max()),
        "thd_over_1pct": int(np.sum(thds > 1.0)),
    }


def sample_folders(folder, corner, count):
    folders = sorted(Path(folder).glob(f"{corner}_sample_*"),
                     key=lambda path: int(re.search(r"_(\d+)$", path.name).group(1)))
    if len(folders) != count:
        raise measure.MeasureError(f"{len(folders)} samples at {corner}, {count} expected")
    return folders


def simulate(bench, corners, samples, jobs, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "mismatch.log").write_text(done.stdout)


def option(arguments, name, default):
    if name not in arguments:
        return default
    index = arguments.index(name)
    value = arguments[index + 1] if index + 1 < len(arguments) else ""
    if not value.isdigit() or int(value) < 1:
        raise ValueError(f"{name} needs a positive count")
    del arguments[index:index + 2]
    return int(value)


def main(argv):
    arguments = [argument for argument in argv[1:] if argument != "--report"]
    try:
        samples = option(arguments, "--samples", SAMPLES)
        jobs = option(arguments, "--jobs", JOBS)
    except ValueError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2
    if samples < 2 or len(arguments) > 1:
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(arguments[0] if arguments else "build/gain-mismatch")
    slow = out / "ss"

    # the second run goes inside the first one's folder, which the first run empties
    if "--report" not in argv:
        simulate("gain", CORNERS, samples, jobs, out)
        simulate("points", (SLOW_CORNER,), samples, jobs, slow)
        (out / "revision.txt").write_text(results.revision())

    found = {}
    try:
        for corner in CORNERS:
            folders = sample_folders(out / "spec" / "gain", corner, samples)
            found[corner] = statistics([sample_gains(folder) for folder in folders])
        runs = [post.read_points(folder) for folder in sample_folders(slow / "spec" / "points", SLOW_CORNER, samples)]
        found[SLOW_CORNER] = statistics([run[1] for run in runs])
        slow_levels = level_statistics([run[0] for run in runs], [run[2] for run in runs])
    except measure.MeasureError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    revision = (out / "revision.txt").read_text().strip() if (out / "revision.txt").is_file() else "unknown"
    lines = [
        "Gain over mismatch",
        "==================",
        "",
        f"We run {samples} fixed-seed mismatch samples at tt 1.80 V 27 C, at ff 1.98 V 70 C and at ss 1.62 V 0 C,",
        "on the schematics with the input stage extracted. The gain is taken from the electret input at 1 kHz",
        "and its error is against nominal, in dB. At tt and ff it comes from the gain bench, which interpolates",
        "1 kHz within its sweep. At ss it comes from the points bench, which solves at 1 kHz itself and on the",
        "same samples gives out's quiescent level at codes 0, 15, 16 and 31 and THD at code 31 for 1.5 mV rms.",
        f"This page was written by ``make gain-mismatch`` (``python3 -m palmic.mismatch``) on {date.today().isoformat()}",
        f"at revision {revision}.",
        "",
        ".. csv-table::",
        "   :header: Corner, Worst error, Smallest step, Largest step",
        "",
    ]
    for corner, figures in found.items():
        lines.append(f"   {corner}, {figures['worst_error']:.3f}, {figures['step_min']:.3f}, {figures['step_max']:.3f}")
    lines += ["", ".. csv-table:: Error per code, mean and sigma over the samples",
              "   :header: Code, " + ", ".join(f"{corner} mean, {corner} sigma" for corner in found), ""]
    for code in range(32):
        lines.append(f"   {code}, " + ", ".join(f"{found[corner]['mean'][code]:.3f}, {found[corner]['sigma'][code]:.3f}"
                                               for corner in found))
    lines += [
        "",
        f".. csv-table:: out's quiescent level at {SLOW_CORNER} over the samples, in V",
        "   :header: Code, Mean, Sigma, Lowest, Highest",
        "",
    ]
    for index, code in enumerate(post.LEVEL_CODES):
        lines.append(f"   {code}, {slow_levels['mean'][index]:.4f}, {slow_levels['sigma'][index]:.4f}, "
                     f"{slow_levels['low'][index]:.4f}, {slow_levels['high'][index]:.4f}")
    codes = ", ".join(str(code) for code in post.LEVEL_CODES[:-1]) + f" and {post.LEVEL_CODES[-1]}"
    lines += [
        "",
        f"On one sample out moves by up to {1e3 * slow_levels['step_max']:.1f} mV between codes {codes}.",
        f"THD at code 31 averages {slow_levels['thd_mean']:.2f} %, reaches {slow_levels['thd_max']:.2f} % and exceeds",
        f"1 % on {slow_levels['thd_over_1pct']} of the {samples} samples.",
    ]
    Path("doc/gain_mismatch.rst").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
