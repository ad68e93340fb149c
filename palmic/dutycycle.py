"""Duty-cycled wakes of the Verilog-A model with the sequencer in Icarus; writes the record doc/duty_cycle.rst.

    python3 -m palmic.dutycycle FOLDER RECORD
"""

import sys
from pathlib import Path

from . import measure, results, sequencerbench
from .sequencerbench import Case

VDD = 1.8
# Every wake holds en for 1.5 ms so that the whole 400 us to 1400 us window is measured; the duty
# is set by the standby time that follows.
ON_TIME = 1500e-6
DUTIES = (0.5, 0.1, 0.3, 0.2, 0.4)
ROUNDS = 4


def schedule():
    """Wakes in rounds of every duty, each round rotated so that each duty follows a different one."""
    cases = []
    for round_index in range(ROUNDS):
        for duty in DUTIES[round_index:] + DUTIES[:round_index]:
            period = ON_TIME / duty
            cases.append(Case(f"{duty:.0%} of {period * 1e3:.2f} ms", hold=ON_TIME, standby=period - ON_TIME))
    return cases


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def record(cases, starts, report, failures, dc, amplitude):
    rows, standby = [], None
    for index, (case, start, row) in enumerate(zip(cases, starts, report)):
        _, begin, dc_error, amplitude_error, gain = row
        period = starts[index + 1] - start if index + 1 < len(starts) else None
        held = dc_error <= sequencerbench.DC_LIMIT and amplitude_error <= sequencerbench.AMPLITUDE_LIMIT_DB
        rows.append([index + 1, f"{begin * 1e3:.3f}", f"{standby * 1e3:.2f}" if standby is not None else "power-on",
                     f"{period * 1e3:.2f}" if period else "last",
                     f"{ON_TIME / period:.0%}" if period else "", f"{dc_error * 1e3:.3f}", f"{amplitude_error:.3f}",
                     f"{gain:.2f}", "met" if held else "missed"])
        standby = case.standby
    lines = [
        "Duty-cycled wakes",
        "=================",
        "",
        f"This record is written by ``make duty-cycle`` (``python3 -m palmic.dutycycle``), here at revision",
        f"{results.revision()}. Edit the generator, not this file.",
        "",
        f"The Verilog-A model of the preamplifier was woken {len(cases)} times in one transient, with the wake",
        "sequencer in Icarus driving pd and fast through d_cosim and a 100 kHz clock. The electret input",
        "carries a 2 kHz tone of 0.5 mV rms at code 31, and the supply is 1.8 V. Every wake holds en for",
        f"{ON_TIME * 1e3:g} ms, and the standby time after it sets the duty between 10 % and 50 %. The",
        "sequencer's edges are checked against its specified sequence over the whole record, as in the",
        "sequencer bench.",
        "",
        "Each wake is judged from 400 us to 1400 us after en rises, against the settled output DC",
        f"({dc * 1e3:.3f} mV) and tone amplitude ({amplitude * 1e3:.3f} mV) of the model with pd and fast low.",
        f"The DC must stay within {sequencerbench.DC_LIMIT * 1e3:g} mV of its settled value and the amplitude within "
        f"{sequencerbench.AMPLITUDE_LIMIT_DB:g} dB.",
        "In the table, the standby is the time en was low before the wake, and the period runs from the",
        "wake's enable to the next one.",
        "",
        "Results",
        "-------",
        "",
        *table(["Wake", "en rises (ms)", "Standby (ms)", "Period (ms)", "Duty", "DC error (mV)",
                "Amplitude error (dB)", "Gain (dB)", "Result"], rows),
        "",
        "Failures",
        "--------",
        "",
    ]
    if failures:
        lines += ["The following departures were found:", ""] + [f"- {failure}" for failure in failures]
    else:
        lines += ["Every wake met both limits, and the sequencer's edges followed its specified sequence."]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    root, folder, target = Path.cwd(), Path(argv[1]).resolve(), Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    cases = schedule()
    try:
        dc, amplitude, data, starts = sequencerbench.simulate(root, folder, VDD, cases)
        failures, report = sequencerbench.check(data, VDD, dc, amplitude, starts, cases)
    except (measure.MeasureError, OSError) as error:
        print(f"duty-cycle run failed: {error}", file=sys.stderr)
        return 1
    target.write_text(record(cases, starts, report, failures, dc, amplitude))
    for failure in failures:
        print(f"FAILED {failure}")
    print(f"{len(report)} wakes, {len(failures)} failures; record in {target}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
