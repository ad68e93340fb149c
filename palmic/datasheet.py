"""Fills the generated tables of doc/datasheet.rst from a finished signoff run.

    python3 -m palmic.datasheet RUN_FOLDER "RUN NAME"

RUN_FOLDER is a signoff run of signoff/palmic_preamp.toml (build/signoff/palmic_preamp), and RUN
NAME says which run it was. The 1 % THD table is taken from doc/model_levels.rst (make
model-levels), and the wake rows' tone and code from benches/wake_circuit.spice. The text between
each pair of '.. begin NAME' and '.. end NAME' comments is replaced; everything else is left alone.
"""

import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

DATASHEET = Path("doc/datasheet.rst")
LEVELS = Path("doc/model_levels.rst")
OUTPUT = Path("doc/output_level.rst")
LIMITS = Path("signoff/palmic_preamp.limits.toml")
PROJECT = Path("signoff/palmic_preamp.toml")
PENDING = Path("signoff/pending")
TYPICAL = "tt_1v80_27c"
CORNERS = {"tt_1v80_27c": "tt 1.80 V 27 C", "ss_1v62_0c": "ss 1.62 V 0 C", "ff_1v98_70c": "ff 1.98 V 70 C"}

# where each bench's figures come from
SOURCES = {
    "model": "model fitted per corner, against transistors",
    "sequencer": "RTL in Icarus, with the model",
    "flow": "routed sequencer, stock flow",
}
# a figure whose source is not its bench's
FIGURE_SOURCES = {"model.defaults_error_db": "model with its defaults, against transistors"}
TRANSISTORS = "transistors, input stage extracted"
# the wake rows are judged with the stimulus of this deck
WAKE_CIRCUIT = Path("benches/wake_circuit.spice")
WAKE_FIGURES = ("dc_error_mv", "amplitude_error_db")


class DatasheetError(Exception):
    pass


def rows():
    limits = tomllib.loads(LIMITS.read_text())
    project = tomllib.loads(PROJECT.read_text())
    return limits["spec"] + project.get("spec", [])


def values(folder):
    """Every judged value of the run: {row: {where: [values]}}."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = defaultdict(lambda: defaultdict(list))
    with open(path) as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks the columns row, where and value")
        for line in reader:
            try:
                found[line["row"]][line["where"]].append(float(line["value"]))
            except ValueError:
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} is not a number") from None
    return found


def statuses(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    report = json.loads(path.read_text())
    checks = report["checks"] if isinstance(report["checks"], list) else \
        [dict(name=name, **check) for name, check in report["checks"].items()]
    spec = [check for check in checks if check["name"] == "spec"]
    if not spec:
        raise DatasheetError(f"{path} has no spec check")
    return {item["name"]: item["status"] for item in spec[0]["items"]}


def number(value):
    return f"{value:.4g}"


def limit(row):
    return " to ".join(f"{word} {row[word]:g}" for word in ("min", "max") if word in row)


def worst(row, numbers):
    return min(numbers) if "min" in row and "max" not in row else max(numbers)


def beyond(row, number):
    return ("max" in row and number > row["max"]) or ("min" in row and number < row["min"])


def conditions(row):
    """Where a row with its own at table is judged, for instance 'tt and ss at 70 C, 1.62 V and 1.98 V'."""
    processes = " and ".join(corner.split("_")[0] for corner in row.get("corners", CORNERS))
    settings = []
    for key, unit in (("temp", "C"), ("vdd", "V")):
        if key in row["at"]:
            chosen = row["at"][key] if isinstance(row["at"][key], list) else [row["at"][key]]
            settings.append(" and ".join(f"{value:g} {unit}" for value in chosen))
    if not settings:
        raise DatasheetError(f"{row['name']}: its at table sets neither temp nor vdd")
    return f"{processes} at " + ", ".join(settings)


def wake_stimulus():
    """The wake rows' tone and code as the wake deck sets them, for instance '2 kHz tone of 0.5 mV rms
    at the source, code 31'."""
    if not WAKE_CIRCUIT.is_file():
        raise DatasheetError(f"{WAKE_CIRCUIT} is missing")
    text = WAKE_CIRCUIT.read_text()
    code = re.search(r"^\.param code=(\d+)\s*$", text, re.M)
    tone = re.search(r"^\.param tone=(\d+(?:\.\d+)?)k amp=\{(\d+(?:\.\d+)?)m\*sqrt\(2\)\}", text, re.M)
    if not code or not tone:
        raise DatasheetError(f"{WAKE_CIRCUIT}: no '.param code=N' or '.param tone=Nk amp={{Nm*sqrt(2)}}' line")
    return f"{tone[1]} kHz tone of {tone[2]} mV rms at the source, code {code[1]}"


def electrical(folder):
    judged, status = values(folder), statuses(folder)
    stimulus = wake_stimulus()
    lines = [".. csv-table::",
             "   :header: Row, Limit, Unit, Min, Typ, Max, Where judged, Source, Status",
             "   :widths: 14, 10, 6, 8, 8, 8, 14, 16, 8",
             ""]
    for row in rows():
        name = row["name"]
        found = judged.get(name, {})
        bench = row["figure"].split(".")[0]
        numbers = [number for where in found.values() for number in where]
        typical = found.get(TYPICAL, [])
        if bench in ("sequencer", "flow"):
            where = "one run, no analog corner"
        elif "samples" in row:
            at = ", ".join(CORNERS[corner] for corner in row.get("corners", [TYPICAL]))
            where = f"{row['samples']} samples at {at}"
        elif "at" in row:
            where = conditions(row)
        elif "corners" in row:
            where = ", ".join(CORNERS[corner] for corner in row["corners"])
        else:
            where = "three corners"
        if bench in ("wake", "wake_hot") and row["figure"].split(".")[1] in WAKE_FIGURES:
            where += "; " + stimulus
        if row.get("stretch"):
            state = "stretch, " + ("no figure" if not numbers else
                                   "missed" if any(beyond(row, number) for number in numbers) else "met")
        else:
            state = {"pass": "met", "fail": "missed", "error": "no figure"}.get(status.get(name), "no status")
        source = FIGURE_SOURCES.get(row["figure"], SOURCES.get(bench, TRANSISTORS))
        if bench.startswith("wake"):
            source += ", RTL sequencer"
        cells = [name, limit(row), row.get("unit", ""),
                 number(min(numbers)) if numbers else "–",
                 number(worst(row, typical)) if typical else "–",
                 number(max(numbers)) if numbers else "–",
                 where, source, state]
        lines.append("   " + ", ".join(f'"{cell}"' for cell in cells))
    return lines


def known_limits():
    if not PENDING.is_file():
        raise DatasheetError(f"{PENDING} is missing")
    lines = []
    for line in PENDING.read_text().split("\n"):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        lines.append(f"- ``{key}``: {reason.strip()}")
    return lines or ["Nothing is open in this revision."]


def rst_table(path, heading=None):
    """The header and rows of the first csv-table in an RST file, after `heading` if given."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text()
    if heading is not None:
        at = text.find("\n" + heading + "\n")
        if at < 0:
            raise DatasheetError(f"{path} has no section {heading!r}")
        text = text[at:]
    match = re.search(r"\.\. csv-table::\n   :header: (.*)\n\n((?:   .*\n?)+)", text)
    if not match:
        raise DatasheetError(f"{path} has no csv-table")
    header = [cell.strip() for cell in match.group(1).split(",")]
    rows = [[cell.strip() for cell in line.split(",")] for line in match.group(2).strip("\n").split("\n")]
    if any(len(row) != len(header) for row in rows):
        raise DatasheetError(f"{path}: a row of its table has the wrong number of cells")
    return header, rows


def thd_table():
    header, rows = rst_table(LEVELS)
    needed = ("Code", "Nominal gain (dB)", "Input (mV)", "Output (mV)", "Transistors' THD (%)")
    missing = [name for name in needed if name not in header]
    if missing or len(rows) != 32:
        raise DatasheetError(f"{LEVELS} lacks {', '.join(missing) or 'a row for each of the 32 codes'}")
    columns = [header.index(name) for name in needed]
    lines = [".. csv-table::",
             "   :header: Code, Nominal gain (dB), Input at 1 % THD (mV rms), Output (mV rms), "
             "Transistors' THD at that input (%)",
             ""]
    for row in rows:
        lines.append("   " + ", ".join(row[column] or "–" for column in columns))
    return lines


def output_tables():
    """The output level and supply rejection tables of make supply's document, as they stand."""
    if not OUTPUT.is_file():
        raise DatasheetError(f"{OUTPUT} is missing")
    text = OUTPUT.read_text()
    tables = re.findall(r"(\.\. csv-table::\n   :header: .*\n\n(?:   .*\n?)+)", text)
    if len(tables) != 2:
        raise DatasheetError(f"{OUTPUT} should hold two tables, the output level and the supply rejection")
    level, rejection = tables
    if len(re.findall(r"(?m)^   \d+, ", level)) != 32:
        raise DatasheetError(f"{OUTPUT}: the output level table lacks a row for each of the 32 codes")
    return ["out's quiescent level (V) at every code, from ``make supply``:", "", *level.rstrip().split("\n"), "",
            "Supply rejection (dB), from ``make supply``:", "", *rejection.rstrip().split("\n")]


def fill(text, name, lines):
    pattern = re.compile(rf"^(\.\. begin {name}\n)(.*?)^(\.\. end {name})$", re.S | re.M)
    if not pattern.search(text):
        raise DatasheetError(f"{DATASHEET} has no '.. begin {name}' and '.. end {name}' pair")
    return pattern.sub(lambda match: match.group(1) + "\n" + "\n".join(lines) + "\n\n" + match.group(3), text)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, run = argv[1], argv[2]
    try:
        text = DATASHEET.read_text()
        text = fill(text, "run", [f"The figures in the tables below come from {run}."])
        text = fill(text, "electrical", electrical(folder))
        text = fill(text, "limits", known_limits())
        text = fill(text, "thd", thd_table())
        text = fill(text, "output", output_tables())
    except (DatasheetError, OSError, KeyError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
