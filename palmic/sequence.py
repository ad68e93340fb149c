"""Edges of the wake sequencer's waveforms and their departures from the specified sequence."""

from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, _check

# ticks after the enable rises
PD_TICK = 2
FAST_TICK = 28
READY_TICK = 36

# An output edge is on time from its cause (a clock tick, or the enable falling) to TOLERANCE after it.
# The path itself takes about 15 ns, but ngspice can cross a clock edge in one step of a tenth of
# tmax (200 ns), and the bridge sees the edge only at the end of that step.
TOLERANCE = 0.5e-6
# edges further apart than this are never taken for one another
PAIR_WINDOW = 50e-6
# An enable edge this close to a tick leaves the count undecided, and a synchronous response to
# it could pass for an asynchronous one.
GUARD = 1e-6


@dataclass
class Edge:
    time: float
    rising: bool
    cause: str = ""

    def describe(self):
        return f"{'rose' if self.rising else 'fell'} at {self.time * 1e6:.3f} us"


def edges(time, signal, level):
    """Crossings of `level`, interpolated between samples, as Edge objects."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    _check(time, signal)
    if time.size != signal.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise and match the signal")
    above = signal > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append(Edge(float(time[index] + share * (time[index + 1] - time[index])), bool(above[index + 1])))
    return found


def enable_intervals(enable_edges):
    """(rise, fall) pairs of an enable that starts low. A fall of None means it is still high at the end."""
    intervals, rise = [], None
    for edge in enable_edges:
        if edge.rising and rise is None:
            rise = edge.time
        elif not edge.rising and rise is not None:
            intervals.append((rise, edge.time))
            rise = None
    if rise is not None:
        intervals.append((rise, None))
    return intervals


def expected_edges(intervals, ticks):
    """The specified edges of pd, fast and ready for the enable's high intervals and the clock's ticks.

    Raises MeasureError where an enable edge lies within GUARD of a tick, since the count is then
    the synchroniser's to decide.
    """
    ticks = np.asarray(ticks, float)
    expected = {"pd": [], "fast": [], "ready": []}
    for rise, fall in intervals:
        for moment in (rise, fall):
            if moment is not None and np.any(np.abs(ticks - moment) < GUARD):
                raise MeasureError(f"an enable edge at {moment * 1e6:.3f} us lies within {GUARD * 1e9:.0f} ns of a tick")
        after = ticks[(ticks > rise) & (ticks < fall if fall is not None else True)]
        for name, tick, rising in (("pd", PD_TICK, False), ("fast", FAST_TICK, False), ("ready", READY_TICK, True)):
            if after.size < tick:
                continue
            cause = f"tick {tick} after the enable rose at {rise * 1e6:.3f} us"
            expected[name].append(Edge(float(after[tick - 1]), rising, cause))
            if fall is not None:
                expected[name].append(Edge(fall, not rising, f"the enable fell at {fall * 1e6:.3f} us"))
    return expected


def on_time(expected, actual):
    return expected.rising == actual.rising and 0.0 <= actual.time - expected.time <= TOLERANCE


def departures(name, expected, actual):
    """Messages for the fewest departures that turn `expected` into `actual`.

    A late or early edge counts once, as does a missing or an extra one. Edges pair only with
    edges of the same direction within PAIR_WINDOW of each other.
    """
    rows, columns = len(expected), len(actual)
    cost = np.zeros((rows + 1, columns + 1), int)
    cost[:, 0] = np.arange(rows + 1)
    cost[0, :] = np.arange(columns + 1)
    for row in range(1, rows + 1):
        for column in range(1, columns + 1):
            want, got = expected[row - 1], actual[column - 1]
            best = min(cost[row - 1, column], cost[row, column - 1]) + 1
            if want.rising == got.rising and abs(got.time - want.time) <= PAIR_WINDOW:
                best = min(best, cost[row - 1, column - 1] + (0 if on_time(want, got) else 1))
            cost[row, column] = best

    # walk back through the table for the messages
    messages, row, column = [], rows, columns
    while row or column:
        want = expected[row - 1] if row else None
        got = actual[column - 1] if column else None
        if want and got and want.rising == got.rising and abs(got.time - want.time) <= PAIR_WINDOW:
            paired = cost[row - 1, column - 1] + (0 if on_time(want, got) else 1)
            if cost[row, column] == paired:
                if not on_time(want, got):
                    messages.append(f"{name} {got.describe()}, expected {want.time * 1e6:.3f} us to "
                                    f"{(want.time + TOLERANCE) * 1e6:.3f} us ({want.cause})")
                row, column = row - 1, column - 1
                continue
        if want and cost[row, column] == cost[row - 1, column] + 1:
            messages.append(f"{name} never {'rose' if want.rising else 'fell'} for {want.cause}, "
                            f"expected at {want.time * 1e6:.3f} us")
            row -= 1
        else:
            messages.append(f"{name} {got.describe()} with no cause in the sequence")
            column -= 1
    return messages[::-1]


def sequence_failures(time, waves, level, start):
    """Departures of pd, fast and ready from the sequence that en, rst_n and clk call for.

    waves maps clk, en, rst_n, pd, fast and ready to sampled voltages. The check begins at `start`,
    where the sequencer must be held in reset, and the enable is en and rst_n together.
    """
    time = np.asarray(time, float)
    missing = {"clk", "en", "rst_n", "pd", "fast", "ready"} - set(waves)
    if missing:
        raise MeasureError(f"no waveform for {', '.join(sorted(missing))}")
    if any(np.size(values) != time.size for values in waves.values()):
        raise MeasureError("a waveform and the time differ in length")
    if not time[0] <= start < time[-1]:
        raise MeasureError("the check's start lies outside the record")
    kept = time >= start
    time = time[kept]
    waves = {name: np.asarray(values, float)[kept] for name, values in waves.items()}
    enable = np.minimum(waves["en"], waves["rst_n"])

    failures = []
    if enable[0] > level:
        raise MeasureError(f"the enable is already high at {start * 1e6:.3f} us")
    for name, high in (("pd", True), ("fast", True), ("ready", False)):
        if (waves[name][0] > level) != high:
            failures.append(f"{name} is {'low' if high else 'high'} in reset at {start * 1e6:.3f} us")

    ticks = [edge.time for edge in edges(time, waves["clk"], level) if edge.rising]
    if len(ticks) < 2:
        raise MeasureError("the clock has fewer than two ticks")
    intervals = enable_intervals(edges(time, enable, level))
    expected = expected_edges(intervals, ticks)
    for name in ("pd", "fast", "ready"):
        failures += departures(name, expected[name], edges(time, waves[name], level))
    return failures, intervals
