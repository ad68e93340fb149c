"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.rst.

    python3 -m palmic.crossings [BUILD_FOLDER] [--report]

--report writes the document again from a finished run in BUILD_FOLDER without simulating.

The corners are those of benches/crossings.toml beyond the specification's own three. Every figure is
recorded, met or not, and a bench that gave no figure at a corner is listed as such.
"""

import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from datetime import date
from pathlib import Path

from . import results

CONFIG = Path("benches/crossings.toml")
LIMITS = Path("signoff/palmic_preamp.limits.toml")
OWN = Path("signoff/palmic_preamp.toml")
# bench of each block: bias_ref, input_stage, servo, the tail path at every code, stage 3 at code 0 and at
# its rated swing, standby
BENCHES = ("startup", "crosstalk", "servo", "gain", "thd", "thd_levels", "current")
CORNERS = {
    "ss_1v62_0c_rclow": "ss, 1.62 V, 0 C, res and cap low",
    "ff_1v98_70c_rchigh": "ff, 1.98 V, 70 C, res and cap high",
    "ff_1v62_70c": "ff, 1.62 V, 70 C",
    "ss_1v98_0c": "ss, 1.98 V, 0 C",
}


def verdict(row, value):
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def printed(log):
    """Figures each run printed, from the lines 'BENCH CORNER: name=value, ...' of signoff sim; a run that
    failed prints no such line, so it gives no figure."""
    found = defaultdict(dict)
    for bench, corner, rest in re.findall(r"(?m)^(\w+) (\w+): (\w+=.*)$", log):
        if bench not in BENCHES or corner not in CORNERS:
            continue
        for name, text in re.findall(r"(\w+)=([^,\s]+)", rest):
            try:
                found[f"{bench}.{name}"][corner] = [float(part) for part in text.split("..")]
            except ValueError:
                continue
    return found


def main(argv):
    arguments = [argument for argument in argv[1:] if argument != "--report"]
    out = Path(arguments[0] if arguments else "build/crossings")
    if "--report" not in argv:
        command = ["signoff", "sim", str(CONFIG), *BENCHES, "--corner", ",".join(CORNERS), "--samples", "0",
                   "-j", "4", "--out", str(out)]
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        out.mkdir(parents=True, exist_ok=True)
        (out / "crossings.log").write_text(done.stdout)
        (out / "revision.txt").write_text(results.revision())
    log = out / "crossings.log"
    if not log.is_file():
        print(f"crossings: {log} was not written", file=sys.stderr)
        return 1
    specs = tomllib.loads(LIMITS.read_text())["spec"] + tomllib.loads(OWN.read_text()).get("spec", [])
    rows = {row["name"]: row for row in specs if "samples" not in row}
    figures = printed(log.read_text())
    if not figures:
        print(f"crossings: {log} holds no figure", file=sys.stderr)
        return 1
    values = defaultdict(dict)
    for name, row in rows.items():
        for corner, numbers in figures.get(row["figure"], {}).items():
            values[name][corner] = min(numbers) if "min" in row and "max" not in row else max(numbers)
    revision = (out / "revision.txt").read_text().strip() if (out / "revision.txt").is_file() else "unknown"
    wanted = [name for name, row in rows.items() if row["figure"].split(".")[0] in BENCHES]
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench at the corners where the specification's ranges cross, beyond the three",
        "corners that sign-off runs. The figures are from the schematic netlists, the input stage's extracted one, and were written by",
        f"``make crossings`` (``python3 -m palmic.crossings``) on {date.today().isoformat()} at revision {revision or 'unknown'}.",
        "A dash is a row that",
        "gave no figure at that corner (its bench failed there); the log is build/crossings/crossings.log.",
        "",
        ".. csv-table::",
        "   :header: Row, Limit, " + ", ".join(f'"{text}"' for text in CORNERS.values()),
        "",
    ]
    missed = []
    for name in wanted:
        row = rows[name]
        bound = " ".join(f"{word} {row[word]:g}" for word in ("min", "max") if word in row) + f" {row.get('unit', '')}"
        cells = []
        for corner in CORNERS:
            if corner in values[name]:
                state = verdict(row, values[name][corner])
                cells.append(f"{values[name][corner]:.4g} {state}")
                if state == "missed":
                    missed.append(f"{name} at {corner}")
            else:
                cells.append("–")
                missed.append(f"{name} at {corner} (no figure)")
        lines.append(f"   {name}, {bound.strip()}, " + ", ".join(cells))
    lines += ["", "Missed or not measured: " + ("; ".join(missed) if missed else "none") + ".", ""]
    limited = [f"{name} ({rows[name]['reason']})" for name in wanted if "corners" in rows[name]]
    if limited:
        lines += ["Rows that the specification sets at fewer corners are shown for information only: "
                  + "; ".join(limited) + ".", ""]
    stretch = [name for name in wanted if rows[name].get("stretch")]
    if stretch:
        lines += ["Stretch rows gate nothing: " + ", ".join(stretch) + ".", ""]
    lines += ["The gain over 30 fixed-seed mismatch samples at tt and at ff 1.98 V 70 C, with the mean and sigma of",
              "every code's error, is in *Gain over mismatch* (``make gain-mismatch``).", ""]
    Path("doc/crossings.rst").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
