"""The wake sequencer's self-checking bench on the Verilog-A model, and its reset test in Icarus.

    python3 -m palmic.sequencerbench [FOLDER]

Runs in FOLDER, or in $SIGNOFF_DIR when signoff runs it as a command bench.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, ngspice, post, sequence

TONE_HZ = 2000.0
WINDOW = (400e-6, 1400e-6)
DC_LIMIT = 2e-3
AMPLITUDE_LIMIT_DB = 0.5
# the check starts after the first step, while rst_n still holds the sequencer in reset
CHECK_FROM = 1e-6
RESET_RELEASE = 3e-6
HOLD = 1450e-6
STANDBY = 100e-6
# The first step must end inside d_cosim's 1 ns output delay, or Icarus's time-zero reset values
# reach the outputs late and d_cosim warns of a negative delay. ngspice's first step is a hundredth
# of tstep, so tstep stays at 10 ns; tmax sets the real step.
TRAN = "tran 10n {stop} 0 2u"
SAVED = ["clk", "en", "rst_n", "pd", "fast", "ready", "out", "in_mic"]


@dataclass
class Case:
    name: str
    drop_at: float = 0.0  # after the enable rises; 0 for a plain wake
    length: float = 0.0
    pin: str = "en"
    hold: float = HOLD  # from the last enable to the fall
    standby: float = STANDBY


# Every drop starts 2 us after a tick and every enable rises 5 us after one, so no enable edge comes
# within 2 us of a tick. Before ready, the drop comes after fast has fallen (tick 28, 275 us) and
# before ready rises (tick 36, 355 us).
CASES = [Case("plain wake"), Case("en low 5 us in fast-settle", 147e-6, 5e-6)] + [
    Case(f"en low {length:g} us {when} ready", drop_at, length * 1e-6)
    for when, drop_at in (("before", 297e-6), ("after", 397e-6))
    for length in (3, 5, 15, 95)
] + [Case("rst_n low 5 us after ready", 397e-6, 5e-6, "rst_n")]


def next_slot(time, offset=5e-6):
    """The first time at or after `time` that lies `offset` after a multiple of 10 us."""
    return np.ceil((time - offset) / 10e-6 - 1e-9) * 10e-6 + offset


def stimulus(cases, vdd, first=105e-6):
    """PWL points of en and rst_n for the cases, the time each case's measured wake begins, and the stop."""
    en, rst = [(0.0, 0.0), (first, 0.0)], [(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + 10e-9, vdd)]
    starts, time = [], first
    for case in cases:
        en += [(time + 10e-9, vdd)]
        woken = time
        if case.length:
            points = en if case.pin == "en" else rst
            drop = time + case.drop_at
            points += [(drop, vdd), (drop + 10e-9, 0.0), (drop + case.length, 0.0), (drop + case.length + 10e-9, vdd)]
            woken = drop + case.length
        starts.append(woken)
        fall = woken + case.hold
        en += [(fall, vdd), (fall + 10e-9, 0.0)]
        time = next_slot(fall + case.standby)
        en += [(time, 0.0)]
    return en, rst, starts, time


def pwl(name, node, points):
    text = " ".join(f"{time:.9g} {level:.6g}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def run(folder, name, lines):
    """Runs one ngspice deck in `folder` and returns its log; any error or d_cosim warning fails the run."""
    return ngspice.run(folder, name, lines, "sequencer bench")


def value(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({post.NUMBER})\s*$", text)
    if not found:
        raise measure.MeasureError(f"no value for {name}")
    return float(found[-1])


def reset_test(root, folder):
    """Compiles and runs the Icarus reset test; returns its count of unknown outputs."""
    program = folder / "reset_tb.vvp"
    steps = [["iverilog", "-g2012", "-Wall", "-o", str(program), str(root / "tb/wake_sequencer_reset_tb.sv"),
              str(root / "rtl/wake_sequencer.sv")], ["vvp", "-n", str(program)]]
    text = ""
    for step in steps:
        done = subprocess.run(step, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, text=True, errors="replace")
        text += done.stdout
        if done.returncode:
            (folder / "reset.log").write_text(text)
            raise measure.MeasureError(f"{step[0]} failed: {done.stdout.strip()[-300:]}")
    (folder / "reset.log").write_text(text)
    if value(text, "samples") < 1:
        raise measure.MeasureError("the reset test took no samples")
    for line in text.splitlines():
        if line.startswith("unknown:"):
            print(f"reset test: {line}")
    return int(value(text, "reset_unknowns"))


def simulate(root, folder, vdd, cases):
    """Settled values, then the transient; returns (settled dc, settled amplitude, data, wake starts)."""
    osdi = root / "build" / "palmic_preamp.osdi"
    vvp = root / "build" / "wake_sequencer.vvp"
    for needed in (osdi, vvp):
        if not needed.is_file():
            raise measure.MeasureError(f"{needed.relative_to(root)} is missing: run make")
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    common = [f".param vdd={vdd}", ".control", f"pre_osdi {osdi}", ".endc"]

    settled = run(folder, "settled", common + [f".include {root}/tb/sequencer_settled.spice"])
    dc, amplitude = value(settled, "settled_dc"), value(settled, "settled_amp")

    en, rst, starts, stop = stimulus(cases, vdd)
    (folder / "sequencer.txt").unlink(missing_ok=True)
    vectors = " ".join(f"v({name})" for name in SAVED)
    run(folder, "tran", common + [pwl("ven", "len", en), pwl("vrst", "lrst", rst),
                                  f".include {root}/tb/sequencer_tran.spice",
                                  ".control", "set num_threads=1", "set numdgt=12", f"save {vectors}",
                                  TRAN.format(stop=f"{stop:.9g}"), f"wrdata sequencer.txt {vectors}", ".endc"])
    return dc, amplitude, load(folder), starts


def load(folder):
    return post.table(Path(folder) / "sequencer.txt", len(SAVED))


def waves(data):
    """The record's time and its waveforms by name."""
    return data[:, 0], {name: data[:, 1 + index] for index, name in enumerate(SAVED)}


def check(data, vdd, dc, amplitude, starts, cases):
    """Every departure from the sequence and the wake figures, as messages, and a line for each wake."""
    time, record = waves(data)
    failures, intervals = sequence.sequence_failures(time, record, vdd / 2, CHECK_FROM)
    rises = [rise for rise, _ in intervals]
    if len(rises) != len(starts) + sum(1 for case in cases if case.length):
        raise measure.MeasureError(f"the record holds {len(rises)} enable rises, not the stimulus's")

    # wake figures from each case's last enable
    report = []
    for start, label in zip(starts, (case.name for case in cases)):
        near = [rise for rise in rises if abs(rise - start) < 1e-6]
        if not near:
            failures.append(f"{label}: the enable never rose at {start * 1e6:.3f} us")
            continue
        begin = near[0]
        dc_error, amplitude_error = measure.wake_window(time, record["out"], begin + WINDOW[0], begin + WINDOW[1],
                                                        TONE_HZ, dc, amplitude)
        gain = measure.tone_gain_db(time, record["out"], record["in_mic"], begin + WINDOW[0], begin + WINDOW[1], TONE_HZ)
        report.append((label, begin, dc_error, amplitude_error, gain))
        if dc_error > DC_LIMIT:
            failures.append(f"{label}: output DC {dc_error * 1e3:.3f} mV from settled, over {DC_LIMIT * 1e3:g} mV")
        if amplitude_error > AMPLITUDE_LIMIT_DB:
            failures.append(f"{label}: tone amplitude {amplitude_error:.3f} dB from settled, "
                            f"over {AMPLITUDE_LIMIT_DB:g} dB")
    return failures, report


def main(argv):
    root = Path.cwd()
    named = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not named or not Path(named).is_dir():
        print("the sequencer bench needs a run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(named).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        unknowns = reset_test(root, folder)
        dc, amplitude, data, starts = simulate(root, folder, vdd, CASES)
        failures, report = check(data, vdd, dc, amplitude, starts, CASES)
    except (measure.MeasureError, OSError) as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        return 1

    print(f"settled: dc {dc * 1e3:.3f} mV, amplitude {amplitude * 1e3:.3f} mV")
    for label, begin, dc_error, amplitude_error, gain in report:
        print(f"{label}: woken at {begin * 1e6:.3f} us, dc error {dc_error * 1e3:.3f} mV, "
              f"amplitude error {amplitude_error:.3f} dB, gain {gain:.3f} dB")
    for failure in failures:
        print(f"FAILED {failure}")
    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
