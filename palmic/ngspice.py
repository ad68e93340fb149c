"""ngspice runs for the command benches: a deck written into the run folder, its log kept beside it."""

import re
import subprocess

from . import measure

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|^undefined parameter|unable to open|message: .*(failed to|cannot open|mismatched)|"
                   r"too (few|many) parameters|failed!", re.I | re.M)
# d_cosim's own warnings: an output or input event it could not place in time
COSIM_WARNING = re.compile(r"impossible delay|event is in the past|output in the past|time is behind|queue overflow|"
                           r"mismatched xspice", re.I)


def problems(log_text):
    """Lines of an ngspice log that void its run, and a note for each fallen-back operating point."""
    bad = [line.strip() for line in log_text.split("\n") if ERROR.search(line) or COSIM_WARNING.search(line)]
    if measure.operating_point_fallbacks(log_text):
        bad.append("an operating point fell back to the transient one")
    return bad


def run(folder, name, lines, title):
    """Writes NAME.sp from `lines` in `folder`, runs it and returns its log; a voided run raises MeasureError."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text("\n".join([f"* {title}, {name}", *lines, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL, text=True, errors="replace")
    log.write_text(done.stdout)
    bad = problems(done.stdout)
    if done.returncode or bad:
        raise measure.MeasureError(f"ngspice {name} run failed: {(bad or ['exit code %d' % done.returncode])[0]}")
    return done.stdout
