"""Figures taken from simulated waveforms and sweeps."""

import numpy as np


class MeasureError(ValueError):
    """The data cannot give the figure asked for."""


def _check(*arrays):
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasureError("empty or non-finite data")


def thd(time, signal, frequency, periods=5, harmonics=9):
    """Total harmonic distortion in percent over the last whole periods of a uniformly sampled signal.

    The window holds an exact number of periods, so every harmonic falls on a bin and no
    window function is needed.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    _check(time, signal)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("the signal is not uniformly sampled")
    per_period = 1.0 / (frequency * step.mean())
    count = int(round(periods * per_period))
    if abs(periods * per_period - count) > 1e-3 * count or count > signal.size:
        raise MeasureError("the record does not hold the asked periods on whole samples")
    window = signal[-count:] - signal[-count:].mean()
    spectrum = np.abs(np.fft.rfft(window)) / count
    bins = [periods * k for k in range(1, harmonics + 1) if periods * k < spectrum.size]
    if len(bins) < 3:
        raise MeasureError("too few samples a period for the harmonics")
    fundamental = spectrum[bins[0]]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return 100.0 * np.sqrt(np.sum(spectrum[bins[1:]] ** 2)) / fundamental


def crossing(frequency, gain_db, level_db, below):
    """The frequency, interpolated in log f, where gain_db crosses level_db; below picks the side of the peak."""
    frequency, gain_db = np.asarray(frequency, float), np.asarray(gain_db, float)
    _check(frequency, gain_db)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    peak = int(np.argmax(gain_db))
    side = range(peak, 0, -1) if below else range(peak, frequency.size - 1)
    for index in side:
        near, far = (index, index - 1) if below else (index, index + 1)
        if gain_db[far] < level_db <= gain_db[near]:
            share = (gain_db[near] - level_db) / (gain_db[near] - gain_db[far])
            logs = np.log10(frequency[[near, far]])
            return float(10 ** (logs[0] + share * (logs[1] - logs[0])))
    raise MeasureError(f"the response does not cross {level_db:.2f} dB {'below' if below else 'above'} its peak")


def band_edges(frequency, gain_db, reference_hz=1000.0):
    """Lower and upper -3 dB edges against the gain at reference_hz."""
    frequency, gain_db = np.asarray(frequency, float), np.asarray(gain_db, float)
    _check(frequency, gain_db)
    if not frequency[0] < reference_hz < frequency[-1]:
        raise MeasureError("the sweep does not hold the reference frequency")
    level = np.interp(np.log10(reference_hz), np.log10(frequency), gain_db) - 3.0
    return crossing(frequency, gain_db, level, True), crossing(frequency, gain_db, level, False)


def nominal_db(code):
    return -6.0 + 1.5 * np.asarray(code, float)


def gain_figures(codes, gain_db):
    """Worst error against nominal and the smallest and largest step between adjacent codes."""
    codes, gain_db = np.asarray(codes, int), np.asarray(gain_db, float)
    _check(codes.astype(float), gain_db)
    order = np.argsort(codes)
    codes, gain_db = codes[order], gain_db[order]
    if codes.size < 2 or np.any(np.diff(codes) != 1):
        raise MeasureError("the codes must be adjacent")
    steps = np.diff(gain_db)
    return float(np.max(np.abs(gain_db - nominal_db(codes)))), float(steps.min()), float(steps.max())


def wake_window(time, signal, start, stop, frequency, settled_dc, settled_amplitude):
    """DC and amplitude errors over [start, stop] against the settled values.

    Each whole period of the tone in the window gives a mean (its DC) and the amplitude of its
    fundamental; the worst period is returned as (dc error in volts, amplitude error in dB).
    """
    time, signal = _windowed(time, signal, start, stop)
    if settled_amplitude <= 0:
        raise MeasureError("the settled amplitude must be positive")
    period = 1.0 / frequency
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("the window holds no whole period")
    dc_error, amplitude_error = 0.0, 0.0
    for index in range(count):
        grid = start + index * period + np.linspace(0.0, period, 200, endpoint=False)
        values = np.interp(grid, time, signal)
        phase = 2 * np.pi * frequency * grid
        mean = values.mean()
        amplitude = 2 * np.hypot(np.mean((values - mean) * np.sin(phase)), np.mean((values - mean) * np.cos(phase)))
        dc_error = max(dc_error, abs(mean - settled_dc))
        if amplitude <= 0:
            raise MeasureError("no tone in the window")
        amplitude_error = max(amplitude_error, abs(20 * np.log10(amplitude / settled_amplitude)))
    return dc_error, amplitude_error


def _windowed(time, signal, start, stop):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    _check(time, signal)
    if time.size != signal.size or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise and match the signal")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the window lies outside the record")
    return time, signal


def tone_amplitude(time, signal, start, stop, frequency):
    """Amplitude of the tone at `frequency` over the whole periods in [start, stop]."""
    time, signal = _windowed(time, signal, start, stop)
    count = int(np.floor((stop - start) * frequency + 1e-9))
    if count < 1:
        raise MeasureError("the window holds no whole period")
    grid = start + np.linspace(0.0, count / frequency, 200 * count, endpoint=False)
    values = np.interp(grid, time, signal)
    values = values - values.mean()
    phase = 2 * np.pi * frequency * grid
    return float(2 * np.hypot(np.mean(values * np.sin(phase)), np.mean(values * np.cos(phase))))


def tone_gain_db(time, output, pin, start, stop, frequency):
    """Gain in dB of the tone from pin to output over the whole periods in [start, stop]."""
    amplitude_in = tone_amplitude(time, pin, start, stop, frequency)
    if amplitude_in <= 0:
        raise MeasureError("no tone at the input")
    amplitude_out = tone_amplitude(time, output, start, stop, frequency)
    if amplitude_out <= 0:
        raise MeasureError("no tone at the output")
    return float(20 * np.log10(amplitude_out / amplitude_in))


def settling_time(time, signal, final, start, band=0.1):
    """Time from `start` until `signal` stays within `band` of `final`, interpolated between samples.

    A signal already inside the band at `start` has waited no time, so the answer is never below 0.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    _check(time, signal)
    if time.size != signal.size or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise and match the signal")
    if not np.isfinite(final) or final == 0:
        raise MeasureError("the final value must be finite and non-zero")
    if not time[0] <= start < time[-1]:
        raise MeasureError("the start lies outside the record")
    error = np.abs(signal - final) - band * abs(final)
    if error[-1] > 0:
        raise MeasureError("the signal ends outside its band")
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    share = error[last] / (error[last] - error[last + 1])
    settled = time[last] + share * (time[last + 1] - time[last])
    return float(max(settled - start, 0.0))


FALLBACK = "source stepping failed"


def operating_point_fallbacks(log_text):
    """How many operating points of a run fell back to ngspice's transient one."""
    return sum(1 for line in log_text.splitlines() if FALLBACK in line.lower())
