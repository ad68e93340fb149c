"""Bench post-processing: reads what a deck left in its run folder and prints figures as 'name = value'.

    python3 -m palmic.post check|gain|thd|thd_levels|startup|noise|points|psrr [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Any missing or garbled input ends with a non-zero exit, and so
does a run whose operating point fell back to ngspice's transient one.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def load(path):
    """A whitespace-separated numeric file as a 2-D array; a missing or garbled file raises MeasureError."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None


def table(path, columns):
    """A wrdata file of `columns` vectors: the scale and each vector's real part, as an array (rows, 1 + columns)."""
    data = load(path)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: expected {columns} vectors, found {data.shape[1] / 2:g} columns pairs")
    if not np.allclose(data[:, 0::2], data[:, [0]]):
        raise measure.MeasureError(f"{path}: the scale columns disagree")
    return np.column_stack([data[:, 0], data[:, 1::2]])


def complex_table(path, columns):
    """A wrdata file of `columns` complex vectors: (frequency, array of shape (rows, columns))."""
    data = load(path)
    if data.shape[1] != 3 * columns or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: expected {columns} complex vectors")
    if not np.allclose(data[:, 0::3], data[:, [0]]):
        raise measure.MeasureError(f"{path}: the scale columns disagree")
    return data[:, 0], data[:, 1::3] + 1j * data[:, 2::3]


def logged_values(text, name):
    """Every number printed as 'name = number' in an ngspice log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S*)\s*$", text)
    if not found or not all(re.fullmatch(NUMBER, value) for value in found):
        raise measure.MeasureError(f"the log has no number for {name}")
    return [float(value) for value in found]


def logged(folder, name):
    """Every value ngspice printed as 'name = number' in run.log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log.read_text(errors="replace"))
    if not found or not all(re.fullmatch(NUMBER, value) for value in found):
        raise measure.MeasureError(f"run.log has no number for {name}")
    return [float(value) for value in found]


def check(folder):
    """Only the operating-point check that every mode makes."""
    return {}


def operating_points(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing")
    count = measure.operating_point_fallbacks(log.read_text(errors="replace"))
    if count:
        raise measure.MeasureError(f"{count} operating points fell back to the transient one")


def gain_at_1k(path):
    """Gain from the pin at 1 kHz, in dB, from one ac_SEL_CODE.txt file, whose sweep must hold 1 kHz."""
    data = table(path, 2)
    return float(measure.at_frequency(data[:, 0], data[:, 1], 1000.0))


def gain(folder):
    """Files ac_SEL_CODE.txt: frequency, gain from the pin in dB, gain from the source in dB."""
    worst = {"error_db": 0.0, "step_min_db": np.inf, "step_max_db": -np.inf, "low_edge_hz": 0.0, "high_edge_hz": np.inf}
    for sel in (0, 1):
        codes, at_1k = [], []
        for code in range(32):
            data = table(Path(folder) / f"ac_{sel}_{code}.txt", 2)
            frequency, pin_db, source_db = data.T
            codes.append(code)
            at_1k.append(gain_at_1k(Path(folder) / f"ac_{sel}_{code}.txt"))
            low, high = measure.spline_band_edges(frequency, source_db)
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


# files of thd_levels.spice and the figure of each
THD_LEVEL_CASES = {"thd_code31.txt": "thd_code31_pct", "thd_code15.txt": "thd_code15_pct", "thd_code0.txt": "thd_35mv_pct"}


def thd_levels(folder):
    """Files thd_codeN.txt, one 1 kHz tone each: code 31 at 1.5 mV, code 15 at 15 mV, code 0 at 35 mV rms."""
    tone = logged(folder, "tone_hz")[-1]
    figures = {}
    for file, name in THD_LEVEL_CASES.items():
        data = table(Path(folder) / file, 1)
        figures[name] = measure.thd(data[:, 0], data[:, 1], tone, periods=5)
    return figures


STARTUP_RUNS = 5
DIPS = (4, 5)


def startup(folder):
    """Files startup_N.txt: time, the reference current and vdd, with the start time and the operating point in run.log.

    Run 1 releases pd on a steady supply, timed from pd. Runs 2 and 3 ramp the supply and runs 4 and 5
    dip it with pd low, timed from vdd crossing 1.62 V on its way up.
    """
    final = logged(folder, "iref_op")
    starts = logged(folder, "t_start")
    if len(final) != STARTUP_RUNS or len(starts) != STARTUP_RUNS:
        raise measure.MeasureError(f"run.log needs iref_op and t_start for each of {STARTUP_RUNS} runs")
    worst = 0.0
    for run, (iref, start) in enumerate(zip(final, starts), 1):
        data = table(Path(folder) / f"startup_{run}.txt", 2)
        time, current, supply = data.T
        if run == 1:
            before = current[(time > 0.1 * start) & (time < start)]
            if before.size == 0:
                raise measure.MeasureError("no samples before pd is released")
            if before.max() > 0.01 * iref:
                raise measure.MeasureError(f"the reference carries {before.max() / iref:.1%} of its current before pd falls")
        if run > 1:
            # a failed .meas keeps the last run's time, so the start must sit on this run's own crossing
            crossing = np.interp(start, time, supply)
            if abs(crossing - 1.62) > 0.02:
                raise measure.MeasureError(f"run {run}: vdd is {crossing:.3f} V at t_start, not 1.62 V")
        if run in DIPS:
            check_dip(run, time, current, supply, iref, start)
        if abs(current[-1] - iref) > 0.1 * abs(iref):
            # a reference that never comes up is at least as late as the whole run after its start
            settled = time[-1] - start
            print(f"run {run}: not within 10 % of {iref * 1e6:.4f} uA by the end, {current[-1] * 1e6:.4f} uA")
        else:
            settled = measure.settling_time(time, current, iref, start)
            print(f"run {run}: {settled * 1e6:.4f} us to 90 % of {iref * 1e6:.4f} uA")
        worst = max(worst, settled * 1e6)
    return {"time_us": worst}


def check_dip(run, time, current, supply, iref, start):
    """A dip run counts only if the reference sat at its operating point before vdd fell."""
    low = supply[time < start].min() if (time < start).any() else supply[0]
    if low > 0.9 * supply[0]:
        raise measure.MeasureError(f"run {run}: vdd does not dip before its start")
    leaving = time[np.flatnonzero(supply < 0.99 * supply[0])[0]]
    # the edge itself pulls charge through the ammeter, so the check stops short of it
    steady = (time > 0.25 * leaving) & (time < 0.9 * leaving)
    if not steady.any():
        raise measure.MeasureError(f"run {run}: no samples before the dip")
    if np.abs(current[steady] - iref).max() > 0.1 * abs(iref):
        raise measure.MeasureError(f"run {run}: the reference is not at its operating point before the dip")
    print(f"run {run}: dip from {supply[0]:.3f} V to {low:.3f} V")


def noise(folder):
    """File noise_parts.txt: ngspice's integrated output noise, total and of every device and generator, in V rms.

    A device's own line carries the sum of its generators (lines under its name), and the five largest
    devices are printed with their share of the output noise power.
    """
    path = Path(folder) / "noise_parts.txt"
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    parts, total = {}, None
    for name, value in re.findall(rf"(?m)^\s*onoise_total(\S*)\s*=\s*({NUMBER})\s*$", path.read_text(errors="replace")):
        if name:
            parts[name.lstrip(".")] = float(value)
        else:
            total = float(value)
    devices = {name: value for name, value in parts.items()
               if not any(name[:index] in parts for index, letter in enumerate(name) if letter == ".")}
    if total is None or total <= 0 or len(devices) < 5:
        raise measure.MeasureError("noise_parts.txt lacks the total or the devices")
    largest = sorted(devices.items(), key=lambda item: item[1], reverse=True)[:5]
    for name, value in largest:
        print(f"noise of {name}: {100 * value ** 2 / total ** 2:.1f} % of the output noise power")
    return {"top5_pct": 100 * sum(value ** 2 for _, value in largest) / total ** 2}


# codes of the level step in points.spice and of the supply's gain in psrr.spice
LEVEL_CODES = (0, 15, 16, 31)
SUPPLY_CODES = (0, 31)


def read_points(folder):
    """points.spice's values: out's level (V) at each of LEVEL_CODES, the 1 kHz gain from the electret (dB) per
    code, and THD at code 31 in percent."""
    levels = logged(folder, "level_v")
    gains = logged(folder, "gain_1k_db")
    if len(levels) != len(LEVEL_CODES) or len(gains) != 32:
        raise measure.MeasureError(f"run.log holds {len(levels)} levels and {len(gains)} gains, "
                                   f"not {len(LEVEL_CODES)} and 32")
    data = table(Path(folder) / "thd_code31.txt", 1)
    thd_31 = measure.thd(data[:, 0], data[:, 1], logged(folder, "tone_hz")[-1], periods=5)
    return np.array(levels), np.array(gains), thd_31


def points(folder):
    levels, gains, thd_31 = read_points(folder)
    error, step_min, step_max = measure.gain_figures(range(32), gains)
    print("gain at 1 kHz, dB: " + " ".join(f"{value:.3f}" for value in gains))
    print("out's level, V: " + " ".join(f"{code}: {value:.4f}" for code, value in zip(LEVEL_CODES, levels)))
    return {
        "error_db": error,
        "step_min_db": step_min,
        "step_max_db": step_max,
        "out_step_mv": 1e3 * measure.level_step(levels, range(len(LEVEL_CODES))),
        "thd_code31_pct": thd_31,
    }


def psrr(folder):
    """psrr.spice's gain from vdd to out at SUPPLY_CODES, 100 Hz and 1 kHz: the worst, in dB."""
    supply_100 = logged(folder, "vdd_100_db")
    supply_1k = logged(folder, "vdd_1k_db")
    if len(supply_100) != len(SUPPLY_CODES) or len(supply_1k) != len(SUPPLY_CODES):
        raise measure.MeasureError(f"run.log needs the supply's gain at codes {SUPPLY_CODES} at 100 Hz and 1 kHz")
    for code, at_100, at_1k in zip(SUPPLY_CODES, supply_100, supply_1k):
        print(f"vdd to out at code {code}: {at_100:.2f} dB at 100 Hz, {at_1k:.2f} dB at 1 kHz")
    return {"vdd_to_out_db": measure.worst_gain_db(supply_100 + supply_1k)}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("check", "gain", "thd", "thd_levels", "startup", "noise", "points", "psrr"):
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        operating_points(folder)
        figures = globals()[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
