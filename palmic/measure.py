"""Figures taken from simulated waveforms and sweeps."""

import numpy as np
from scipy.optimize import brentq, least_squares, nnls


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


# model fit: points, poles, corners, harmonics, noise

def at_frequency(frequency, values, target):
    """The row of `values` at `target`, which the sweep must hold to 0.1 %."""
    frequency = np.asarray(frequency, float)
    _check(frequency)
    if np.any(frequency <= 0):
        raise MeasureError("frequencies must be positive")
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(frequency[index] / target - 1) > 1e-3:
        raise MeasureError(f"no point at {target:g} Hz")
    return values[index]


def single_pole(frequency, response, reference_hz):
    """Frequency of the one pole that best fits |response| from reference_hz up, in Hz."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    _check(frequency, np.abs(response))
    if frequency.size != response.size:
        raise MeasureError("frequency and response differ in length")
    keep = frequency >= reference_hz * (1 - 1e-6)
    if keep.sum() < 4:
        raise MeasureError("too few points above the reference for a pole")
    frequency, magnitude = frequency[keep], np.abs(response[keep])
    if np.any(magnitude <= 0):
        raise MeasureError("a response without magnitude")
    level_db = 20 * np.log10(magnitude / magnitude[0])
    top = frequency[-1]
    if level_db[-1] > -0.01:
        raise MeasureError(f"no measurable roll-off by {top:g} Hz")

    # fitted as top / pole on a log scale, so that the pole stays positive
    def error(parameters):
        ratio = 10.0 ** parameters[0]
        shape = -10 * np.log10(1 + (frequency / top * ratio) ** 2)
        return shape - level_db + 10 * np.log10(1 + (frequency[0] / top * ratio) ** 2)

    fit = least_squares(error, [0.0], bounds=([-4.0], [4.0]))
    if not fit.success or not np.isfinite(fit.x[0]) or abs(fit.x[0]) >= 3.99:
        raise MeasureError("the pole fit did not converge")
    return float(top / 10.0 ** fit.x[0])


def lower_corner(frequency, response):
    """Lower -3 dB edge of a band-pass response against its peak."""
    level_db = 20 * np.log10(np.abs(np.asarray(response, complex)))
    _check(np.asarray(frequency, float), level_db)
    return crossing(frequency, level_db, level_db.max() - 3.0, below=True)


def harmonic(time, signal, frequency, order, periods):
    """Amplitude of one harmonic over the last whole periods of a uniformly sampled record."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    _check(time, signal)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    start = time[-1] - periods / frequency
    if start < time[0] - 1e-12:
        raise MeasureError("the record is shorter than the asked periods")
    keep = time >= start - 1e-12
    window, values = time[keep][:-1], signal[keep][:-1]
    values = values - values.mean()
    return float(2 * np.abs(np.mean(values * np.exp(-2j * np.pi * order * frequency * window))))


def third_harmonic(time, signal, frequency, periods=3):
    """Third harmonic against the fundamental, as a ratio."""
    fundamental = harmonic(time, signal, frequency, 1, periods)
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return harmonic(time, signal, frequency, 3, periods) / fundamental


def linear_range(time, stage_in, stage_out, frequency, periods=3):
    """The tanh linear range V for which V tanh(stage_in / V) has stage_out's third harmonic.

    The stage's own input waveform is used, so distortion from the stages before it is not
    charged to this one.
    """
    time, stage_in, stage_out = (np.asarray(array, float) for array in (time, stage_in, stage_out))
    _check(time, stage_in, stage_out)
    if not time.size == stage_in.size == stage_out.size:
        raise MeasureError("the waveforms differ in length")
    target = third_harmonic(time, stage_out, frequency, periods)
    centred = stage_in - stage_in.mean()
    peak = np.max(np.abs(centred))
    floor = third_harmonic(time, centred, frequency, periods)
    if peak <= 0 or target <= floor + 1e-5:
        raise MeasureError("the stage adds no measurable third harmonic")

    def excess(log_range):
        width = 10.0 ** log_range
        return third_harmonic(time, width * np.tanh(centred / width), frequency, periods) - target

    low, high = np.log10(peak) - 2, np.log10(peak) + 3
    if excess(low) * excess(high) > 0:
        raise MeasureError("no linear range gives the measured third harmonic")
    return float(10.0 ** brentq(excess, low, high, xtol=1e-6))


def noise_densities(frequency, density, gain=1.0):
    """White density and flicker density at 1 Hz of a spectrum in V/sqrt(Hz), each times `gain`.

    The power is fitted as white^2 + flicker^2 / f, each point weighted by its own size.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    _check(frequency, density)
    if frequency.size != density.size or frequency.size < 4 or np.any(density <= 0) or np.any(frequency <= 0):
        raise MeasureError("the noise spectrum is short or not positive")
    power = (density * gain) ** 2
    basis = np.column_stack([np.ones_like(frequency), 1.0 / frequency]) / power[:, None]
    solution, _ = nnls(basis, np.ones_like(frequency))
    fitted = solution[0] + solution[1] / frequency
    if not np.all(np.isfinite(solution)) or np.max(np.abs(fitted / power - 1)) > 0.5:
        raise MeasureError("the noise fit does not follow the spectrum")
    return float(np.sqrt(solution[0])), float(np.sqrt(solution[1]))


def worst_difference(first, second):
    """Largest |first - second| over two equal series, and its index."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    _check(first, second)
    if first.shape != second.shape or first.ndim != 1:
        raise MeasureError("the two series differ in shape")
    difference = np.abs(first - second)
    return float(difference.max()), int(np.argmax(difference))


def level_at_target(levels, thds, target):
    """Input level where THD first reaches `target`, interpolated in log level and log THD between the bracketing runs."""
    levels, thds = np.asarray(levels, float), np.asarray(thds, float)
    _check(levels, thds)
    if levels.shape != thds.shape:
        raise MeasureError("levels and THD differ in length")
    order = np.argsort(levels)
    levels, thds = levels[order], thds[order]
    if np.any(levels <= 0) or np.any(thds <= 0):
        raise MeasureError("levels and THD must be positive")
    above = np.flatnonzero(thds >= target)
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"the levels do not bracket {target:g} % THD")
    high = above[0]
    low = high - 1
    share = np.log(target / thds[low]) / np.log(thds[high] / thds[low])
    return float(np.exp(np.log(levels[low]) + share * np.log(levels[high] / levels[low])))


FALLBACK = "source stepping failed"


def operating_point_fallbacks(log_text):
    """How many operating points of a run fell back to ngspice's transient one."""
    return sum(1 for line in log_text.splitlines() if FALLBACK in line.lower())


# band edges from a coarse sweep

def spline_band_edges(frequency, gain_db, reference_hz=1000.0):
    """Lower and upper -3 dB edges against the gain at reference_hz, which must be a point of the sweep.

    Each edge is bracketed on the sweep, walking out from the peak as crossing() does, and then
    solved on a cubic spline of gain against log f. At six points a decade the edges land within
    0.02 % of the same spline through twelve, where straight lines between points are up to 0.7 % off.
    """
    from scipy.interpolate import CubicSpline

    frequency, gain_db = np.asarray(frequency, float), np.asarray(gain_db, float)
    _check(frequency, gain_db)
    if frequency.size != gain_db.size or frequency.size < 4:
        raise MeasureError("the sweep is short or its columns differ in length")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rise")
    level = at_frequency(frequency, gain_db, reference_hz) - 3.0
    logs = np.log10(frequency)
    curve = CubicSpline(logs, gain_db)
    peak = int(np.argmax(gain_db))
    edges = []
    for below in (True, False):
        side = range(peak, 0, -1) if below else range(peak, frequency.size - 1)
        for index in side:
            far = index - 1 if below else index + 1
            if gain_db[far] < level <= gain_db[index]:
                ends = sorted((logs[index], logs[far]))
                edges.append(float(10 ** brentq(lambda log: curve(log) - level, *ends, xtol=1e-9)))
                break
        else:
            raise MeasureError(f"the response does not cross {level:.2f} dB {'below' if below else 'above'} its peak")
    return edges[0], edges[1]


def level_step(levels, codes):
    """Largest difference of a per-code level between any two of `codes`; levels holds every code from 0 up."""
    levels = np.asarray(levels, float)
    _check(levels)
    if levels.ndim != 1 or not all(0 <= code < levels.size for code in codes) or len(codes) < 2:
        raise MeasureError("the levels do not hold every asked code")
    chosen = levels[list(codes)]
    return float(chosen.max() - chosen.min())


def worst_gain_db(gains_db):
    """The highest of several gains in dB; a gain that is not a finite number fails."""
    gains_db = np.asarray(gains_db, float)
    _check(gains_db)
    return float(gains_db.max())
