"""Prints the README's table of results from a signoff run's values.csv and report.json.

    python3 -m palmic.results build/signoff/palmic_preamp
"""

import csv
import json
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt_1v80_27c", "ss_1v62_0c", "ff_1v98_70c")


def revision():
    """The checkout's revision as git describes it, with -dirty for uncommitted changes."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], stdout=subprocess.PIPE, stderr=subprocess.DEVNULL,
                          text=True)
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "unknown"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1])
    import tomllib
    rows = tomllib.loads(Path("signoff/palmic_preamp.limits.toml").read_text())["spec"]
    rows += tomllib.loads(Path("signoff/palmic_preamp.toml").read_text()).get("spec", [])
    worst = {row["name"]: (min if "min" in row and "max" not in row else max) for row in rows}
    values = defaultdict(dict)
    with open(folder / "spec" / "values.csv") as stream:
        for row in csv.DictReader(stream):
            where = row["where"]
            # a row's own conditions (its at table) follow the corner's name in where
            key = "mismatch" if "sample" in where else "other" if len(where.split()) > 1 else where
            number = float(row["value"])
            previous = values[row["row"]].get(key)
            values[row["row"]][key] = number if previous is None else worst[row["row"]](previous, number)
    # a row that errored at one corner has no values.csv entry; its bench's own figures are read instead
    for row in (row for row in rows if "samples" not in row and "at" not in row):
        bench, figure = row["figure"].split(".")
        for corner in CORNERS:
            log = folder / "spec" / bench / corner / "post.log"
            if corner not in values[row["name"]] and log.is_file():
                for line in log.read_text().split("\n"):
                    if line.startswith(figure + " = "):
                        values[row["name"]][corner] = float(line.split("=")[1])
    report = json.loads((folder / "report.json").read_text())
    checks = report["checks"] if isinstance(report["checks"], list) else [dict(name=k, **v) for k, v in report["checks"].items()]
    status = {item["name"]: item["status"] for check in checks if check["name"] == "spec" for item in check["items"]}
    limits = {}
    for row in rows:
        bound = " ".join(f"{word} {row[word]:g}" for word in ("min", "max") if word in row)
        limits[row["name"]] = (bound, row.get("unit", ""), row.get("stretch", False))
    print("| Row | Limit | tt 1.80 V 27 C | ss 1.62 V 0 C | ff 1.98 V 70 C | mismatch or other conditions, worst | Status |")
    print("|---|---|---|---|---|---|---|")
    for name, (bound, unit, stretch) in limits.items():
        other = [values[name][key] for key in ("mismatch", "other") if key in values[name]]
        cells = [f"{values[name][key]:.4g}" if key in values[name] else "–" for key in CORNERS]
        cells.append(f"{worst[name](other):.4g}" if other else "–")
        state = status.get(name, "n/a")
        state = {"pass": "met", "fail": "missed", "error": "not measured at every corner"}.get(state, state)
        numbers = list(values[name].values())
        if state == "missed" and not numbers:
            state = "open, its bench is not built"
        if stretch:
            row = next(row for row in rows if row["name"] == name)
            beyond = [n for n in numbers if ("max" in row and n > row["max"]) or ("min" in row and n < row["min"])]
            state = "stretch, " + ("not measured" if not numbers else "missed" if beyond else "met")
        print(f"| {name} | {bound} {unit} | " + " | ".join(cells) + f" | {state} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
