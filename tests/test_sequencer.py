import numpy as np
import pytest

from palmic import sequence, sequencerbench
from palmic.measure import MeasureError

VDD = 1.8
RAMP = 10e-9
DELAY = 15e-9


def corners(times, start_high):
    """PWL corners of a logic wave that toggles at `times`, with 10 ns ramps."""
    points, level = [(0.0, VDD if start_high else 0.0)], start_high
    for time in times:
        points += [(time, VDD if level else 0.0), (time + RAMP, 0.0 if level else VDD)]
        level = not level
    return points


def record(pd=None, fast=None, ready=None, stop=1100e-6):
    """A sequencer record: en high from 105 us to 1005 us, ticks every 10 us from 10 us.

    The outputs follow the sequence unless their toggle times are given.
    """
    ticks = np.arange(10e-6, stop, 10e-6)
    clock = [time for tick in ticks for time in (tick, tick + 5e-6)]
    crossing = RAMP / 2 + DELAY
    waves = {
        "clk": corners(clock, False),
        "en": corners([105e-6, 1005e-6], False),
        "rst_n": corners([3e-6], False),
        "pd": corners(pd if pd is not None else [120e-6 + crossing, 1005e-6 + crossing], True),
        "fast": corners(fast if fast is not None else [380e-6 + crossing, 1005e-6 + crossing], True),
        "ready": corners(ready if ready is not None else [460e-6 + crossing, 1005e-6 + crossing], False),
    }
    time = np.unique(np.concatenate([[point[0] for point in points] for points in waves.values()] + [[stop]]))
    return time, {name: np.interp(time, *zip(*points)) for name, points in waves.items()}


def failures(**toggles):
    time, waves = record(**toggles)
    found, _ = sequence.sequence_failures(time, waves, VDD / 2, 1e-6)
    return found


# edges

def test_edges_at_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    found = sequence.edges(time, signal, 0.45)
    assert [edge.rising for edge in found] == [True, False]
    assert [edge.time for edge in found] == pytest.approx([0.25, 2.75])


def test_edges_refuse_a_time_that_does_not_rise():
    with pytest.raises(MeasureError):
        sequence.edges([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)


def test_edges_refuse_non_finite_samples():
    with pytest.raises(MeasureError):
        sequence.edges([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5)


# the sequence

def test_the_specified_sequence_has_no_failure():
    assert failures() == []


def test_pd_a_tick_late_is_one_failure():
    found = failures(pd=[130e-6 + 20e-9, 1005e-6 + 20e-9])
    assert len(found) == 1
    assert found[0].startswith("pd fell at 130.025 us")


def test_fast_a_tick_early_is_one_failure():
    found = failures(fast=[370e-6 + 20e-9, 1005e-6 + 20e-9])
    assert len(found) == 1 and found[0].startswith("fast fell")


def test_ready_late_by_more_than_the_tolerance_is_one_failure():
    assert len(failures(ready=[460e-6 + 20e-9 + 2 * sequence.TOLERANCE, 1005e-6 + 20e-9])) == 1


def test_pd_rising_on_the_next_tick_after_en_falls_is_one_failure():
    found = failures(pd=[120e-6 + 20e-9, 1010e-6 + 20e-9])
    assert len(found) == 1 and "the enable fell" in found[0]


def test_a_missing_wake_is_counted_edge_by_edge():
    found = failures(ready=[])
    assert len(found) == 2
    assert all(message.startswith("ready never") for message in found)


def test_an_extra_pulse_is_counted_edge_by_edge():
    assert len(failures(fast=[380e-6 + 20e-9, 600e-6, 601e-6, 1005e-6 + 20e-9])) == 2


def test_outputs_wrong_in_reset_fail():
    found = failures(ready=[0.5e-6, 460e-6 + 20e-9, 1005e-6 + 20e-9])
    assert any("ready is high in reset" in message for message in found)


def test_a_missing_waveform_fails():
    time, waves = record()
    del waves["fast"]
    with pytest.raises(MeasureError):
        sequence.sequence_failures(time, waves, VDD / 2, 1e-6)


def test_an_enable_edge_next_to_a_tick_is_undecided():
    intervals = [(100e-6 + 0.5e-6, None)]
    with pytest.raises(MeasureError):
        sequence.expected_edges(intervals, np.arange(10e-6, 500e-6, 10e-6))


def test_a_short_drop_gives_a_fresh_wake():
    ticks = np.arange(10e-6, 1000e-6, 10e-6)
    expected = sequence.expected_edges([(105e-6, 402e-6), (407e-6, None)], ticks)
    assert [edge.time for edge in expected["pd"]] == pytest.approx([120e-6, 402e-6, 420e-6])
    assert [edge.time for edge in expected["fast"]] == pytest.approx([380e-6, 402e-6, 680e-6])
    assert [edge.time for edge in expected["ready"]] == pytest.approx([760e-6])


# the bench's stimulus and record

def test_stimulus_keeps_enable_edges_clear_of_ticks():
    en, rst, starts, stop = sequencerbench.stimulus(sequencerbench.CASES, VDD)
    edges = [time for points in (en, rst[3:]) for (time, level), (_, after) in zip(points, points[1:])
             if level != after]
    offsets = np.mod(np.array(edges), 10e-6)
    assert np.all((offsets > 1.9e-6) & (offsets < 8.1e-6))
    assert len(starts) == len(sequencerbench.CASES)
    assert stop > starts[-1] + sequencerbench.WINDOW[1]


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        sequencerbench.load(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    row = " ".join(f"0 {value}" for value in range(len(sequencerbench.SAVED)))
    (tmp_path / "sequencer.txt").write_text(row + "\n" + row.replace("3", "x") + "\n")
    with pytest.raises(MeasureError):
        sequencerbench.load(tmp_path)


def test_a_record_whose_time_stalls_fails(tmp_path):
    rows = [" ".join(f"{time} 0" for _ in sequencerbench.SAVED) for time in (0, 1e-6, 1e-6)]
    (tmp_path / "sequencer.txt").write_text("\n".join(rows) + "\n")
    time, waves = sequencerbench.waves(sequencerbench.load(tmp_path))
    with pytest.raises(MeasureError):
        sequence.sequence_failures(time, waves, VDD / 2, 0.0)
