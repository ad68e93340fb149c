"""Bench post-processing: reads what a deck left in its run folder and prints figures as 'name = value'.

    python3 -m palmic.post gain|thd [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Any missing or garbled input ends with a non-zero exit.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def table(path, columns):
    """A wrdata file of `columns` vectors: the scale and each vector's real part, as an array (rows, 1 + columns)."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: expected {columns} vectors, found {data.shape[1] / 2:g} columns pairs")
    if not np.allclose(data[:, 0::2], data[:, [0]]):
        raise measure.MeasureError(f"{path}: the scale columns disagree")
    return np.column_stack([data[:, 0], data[:, 1::2]])


def logged(folder, name):
    """Every value ngspice printed as 'name = number' in run.log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log.read_text(errors="replace"))
    if not found or not all(re.fullmatch(NUMBER, value) for value in found):
        raise measure.MeasureError(f"run.log has no number for {name}")
    return [float(value) for value in found]


def gain(folder):
    """Files ac_SEL_CODE.txt: frequency, gain from the pin in dB, gain from the source in dB."""
    worst = {"error_db": 0.0, "step_min_db": np.inf, "step_max_db": -np.inf, "low_edge_hz": 0.0, "high_edge_hz": np.inf}
    for sel in (0, 1):
        codes, at_1k = [], []
        for code in range(32):
            data = table(Path(folder) / f"ac_{sel}_{code}.txt", 2)
            frequency, pin_db, source_db = data.T
            codes.append(code)
            at_1k.append(np.interp(3.0, np.log10(frequency), pin_db))
            low, high = measure.band_edges(frequency, source_db)
            worst["low_edge_hz"] = max(worst["low_edge_hz"], low)
            worst["high_edge_hz"] = min(worst["high_edge_hz"], high)
        error, step_min, step_max = measure.gain_figures(codes, at_1k)
        worst["error_db"] = max(worst["error_db"], error)
        worst["step_min_db"] = min(worst["step_min_db"], step_min)
        worst["step_max_db"] = max(worst["step_max_db"], step_max)
        print(f"input {'piezo' if sel else 'electret'}: " + " ".join(f"{g:.3f}" for g in at_1k))
    return worst


def thd(folder):
    data = table(Path(folder) / "thd.txt", 1)
    return {"thd_pct": measure.thd(data[:, 0], data[:, 1], logged(folder, "tone_hz")[-1], periods=5)}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("gain", "thd"):
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = globals()[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
