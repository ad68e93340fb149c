#!/usr/bin/env python3
"""The wake sequencer through the stock OpenROAD flow on sky130hd, judged by the flow's own reports."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "wake_sequencer" / "base"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINAL_COUNTS = ("max slew violation count", "max fanout violation count", "max cap violation count")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def single(text, pattern, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{where}: expected one match of '{pattern}', found {len(found)}")
    return found[0]


def route_violations(text):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise ReportError(f"route metrics: {error}") from None
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics: no count for {key}")
        total += value
    return total


def final_violations(text):
    return sum(int(single(text, rf"^{name} (\d+)\s*$", "final report")) for name in FINAL_COUNTS)


def corner_slacks(text):
    """Worst of setup and hold slack at each corner, in ns."""
    parts = re.split(r"^corner (\S+)\s*$", text, flags=re.M)
    sections = dict(zip(parts[1::2], parts[2::2]))
    slacks = {}
    for corner in CORNERS:
        if corner not in sections:
            raise ReportError(f"corner report: no section for {corner}")
        values = [float(single(sections[corner], rf"^{check} slack ({NUMBER})\s*$", f"corner {corner}"))
                  for check in ("setup", "hold")]
        # OpenSTA gives 1e30 where no path is constrained
        if any(abs(value) >= 1e29 for value in values):
            raise ReportError(f"corner report: no constrained path at {corner}")
        slacks[corner] = min(values)
    return slacks


def check_derate(text):
    for edge, factor in DERATE.items():
        value = float(single(text, rf"^set_timing_derate -{edge} ({NUMBER})\s*$", "final SDC"))
        if abs(value - factor) > 1e-6:
            raise ReportError(f"final SDC: {edge} derate is {value}, not {factor}")


def run_flow():
    unset = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if unset:
        raise ReportError(f"{' and '.join(unset)} not set")

    # clear the last run, whose stages make would otherwise keep
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    # yosys-abc hangs under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", "NUM_CORES=2"]
    log = WORK / "flow.log"
    with log.open("w") as output:
        done = subprocess.run(command, cwd=WORK, env=env, stdin=subprocess.DEVNULL, stdout=output,
                              stderr=subprocess.STDOUT)
    if done.returncode:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-15:])
        raise ReportError(f"the flow failed with exit code {done.returncode}, see {log}\n{tail}")


def figures(work):
    reports, logs, results = work / "reports" / STAGE, work / "logs" / STAGE, work / "results" / STAGE
    check_derate(read(results / "6_final.sdc"))
    violations = route_violations(read(logs / "5_2_route.json")) + final_violations(read(reports / "6_finish.rpt"))
    slacks = corner_slacks(read(reports / "6_finish_corners.rpt"))
    return violations, slacks


def main(argv):
    try:
        if "--reports" not in argv[1:]:
            run_flow()
        violations, slacks = figures(WORK)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
