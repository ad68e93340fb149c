import numpy as np
import pytest
from scipy.optimize import brentq

from palmic import measure
from palmic.measure import MeasureError


def tone(frequency=1000.0, step=1e-6, periods=8, harmonics=()):
    time = np.arange(int(round(periods / frequency / step))) * step
    signal = 0.3 + np.sin(2 * np.pi * frequency * time)
    for order, share in harmonics:
        signal += share * np.sin(2 * np.pi * order * frequency * time + 0.4)
    return time, signal


# thd

def test_thd_of_a_known_third_harmonic():
    assert measure.thd(*tone(harmonics=[(3, 0.01)]), 1000.0) == pytest.approx(1.0, rel=1e-3)


def test_thd_adds_harmonics_in_power():
    value = measure.thd(*tone(harmonics=[(2, 0.004), (3, 0.003)]), 1000.0)
    assert value == pytest.approx(0.5, rel=1e-3)


def test_thd_of_a_clean_tone_is_near_zero():
    assert measure.thd(*tone(), 1000.0) < 1e-6


def test_thd_refuses_uneven_sampling():
    time, signal = tone()
    time[10] += 3e-7
    with pytest.raises(MeasureError):
        measure.thd(time, signal, 1000.0)


def test_thd_refuses_a_short_record():
    with pytest.raises(MeasureError):
        measure.thd(*tone(periods=3), 1000.0, periods=5)


@pytest.mark.parametrize("bad", [np.array([]), np.array([0.0, np.nan, 1.0])])
def test_thd_refuses_missing_or_garbled_data(bad):
    with pytest.raises(MeasureError):
        measure.thd(np.arange(bad.size) * 1e-6, bad, 1000.0)


# band edges

def band(low=50.0, high=20000.0):
    frequency = np.logspace(0, 6, 601)
    s = 1j * frequency
    response = (s / low) / (1 + s / low) / (1 + s / high)
    return frequency, 20 * np.log10(np.abs(response)) + 40


def test_band_edges_of_a_known_response():
    low, high = measure.band_edges(*band())
    assert low == pytest.approx(50.0 * 1.0, rel=0.02)
    assert high == pytest.approx(20000.0, rel=0.02)


def test_band_edges_keep_their_order():
    # poles close to the reference: the edges are solved from the transfer function itself
    def level(frequency):
        s = 1j * frequency
        return 20 * np.log10(abs((s / 200) / (1 + s / 200) / (1 + s / 5000))) + 40

    target = level(1000.0) - 3.0
    low = brentq(lambda f: level(f) - target, 10.0, 1000.0)
    high = brentq(lambda f: level(f) - target, 1000.0, 1e5)
    assert measure.band_edges(*band(low=200.0, high=5000.0)) == pytest.approx((low, high), rel=0.01)


def test_band_edge_missing_is_an_error():
    frequency, gain = band(low=0.1)
    with pytest.raises(MeasureError):
        measure.band_edges(frequency[300:], gain[300:])


def test_band_edges_refuse_falling_frequencies():
    frequency, gain = band()
    with pytest.raises(MeasureError):
        measure.band_edges(frequency[::-1], gain[::-1])


# gain and steps

def test_gain_figures_of_the_ideal_ladder():
    codes = np.arange(32)
    assert measure.gain_figures(codes, measure.nominal_db(codes)) == pytest.approx((0.0, 1.5, 1.5))


@pytest.mark.parametrize("first, second", [(0.7, -0.9), (-0.9, 0.7)])
def test_gain_error_takes_the_worst_in_either_order(first, second):
    codes = np.arange(32)
    gains = measure.nominal_db(codes)
    gains[3] += first
    gains[20] += second
    error, step_min, step_max = measure.gain_figures(codes, gains)
    assert error == pytest.approx(0.9)
    assert step_min == pytest.approx(1.5 - 0.9 - 0.0 if second < first else 1.5 - 0.9)
    assert step_max == pytest.approx(1.5 + 0.9)


def test_gain_figures_sort_shuffled_codes():
    codes = np.arange(32)
    gains = measure.nominal_db(codes)
    gains[16] += 0.6
    order = np.random.default_rng(1).permutation(32)
    assert measure.gain_figures(codes[order], gains[order]) == pytest.approx((0.6, 0.9, 2.1))


def test_gain_figures_refuse_a_gap():
    with pytest.raises(MeasureError):
        measure.gain_figures([0, 1, 3], [0.0, 1.5, 4.5])


# wake window

def wake(dc_tail=0.0, amplitude_tail=1.0, decay=200e-6, frequency=2000.0):
    time = np.arange(0, 2e-3, 1e-6)
    envelope = np.exp(-time / decay)
    dc = 0.5 + dc_tail * envelope
    amplitude = 0.05 * (1 + (amplitude_tail - 1) * envelope)
    return time, dc + amplitude * np.sin(2 * np.pi * frequency * time)


def test_wake_window_of_settled_signal():
    dc, amplitude = measure.wake_window(*wake(), 400e-6, 1400e-6, 2000.0, 0.5, 0.05)
    assert dc < 1e-5 and amplitude < 1e-3


def test_wake_window_finds_a_decaying_offset():
    dc, _ = measure.wake_window(*wake(dc_tail=0.1), 400e-6, 1400e-6, 2000.0, 0.5, 0.05)
    # worst period is the first, 400 us to 900 us: mean of the decay over it
    expected = 0.1 * 200e-6 / 500e-6 * (np.exp(-2) - np.exp(-4.5))
    assert dc == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("tail", [0.5, 1.5])
def test_wake_window_amplitude_either_sign(tail):
    _, amplitude = measure.wake_window(*wake(amplitude_tail=tail, decay=1e-3), 400e-6, 1400e-6, 2000.0, 0.5, 0.05)
    first_period = 1 + (tail - 1) * np.mean(np.exp(-np.linspace(400e-6, 900e-6, 500) / 1e-3))
    assert amplitude == pytest.approx(abs(20 * np.log10(first_period)), rel=0.05)


def test_wake_window_outside_the_record():
    with pytest.raises(MeasureError):
        measure.wake_window(*wake(), 1.5e-3, 2.5e-3, 2000.0, 0.5, 0.05)


def two_tones(gain=10.0, frequency=2000.0, step=1e-6):
    time = np.arange(0, 3e-3, step)
    pin = 0.7e-3 * np.sin(2 * np.pi * frequency * time) + 0.2
    out = gain * 0.7e-3 * np.sin(2 * np.pi * frequency * time + 0.3) + 0.9
    return time, out, pin


def test_tone_gain_of_a_known_ratio():
    time, out, pin = two_tones(gain=100.0)
    assert measure.tone_gain_db(time, out, pin, 0.4e-3, 1.4e-3, 2000.0) == pytest.approx(40.0, abs=0.01)


def test_tone_gain_keeps_its_sign():
    time, out, pin = two_tones(gain=2.0)
    assert measure.tone_gain_db(time, out, pin, 0.4e-3, 1.4e-3, 2000.0) == pytest.approx(6.02, abs=0.01)
    assert measure.tone_gain_db(time, pin, out, 0.4e-3, 1.4e-3, 2000.0) == pytest.approx(-6.02, abs=0.01)


def test_tone_gain_needs_a_tone_at_the_input():
    time, out, pin = two_tones()
    with pytest.raises(measure.MeasureError):
        measure.tone_gain_db(time, out, 0 * pin + 0.2, 0.4e-3, 1.4e-3, 2000.0)


def test_tone_gain_refuses_a_window_outside_the_record():
    time, out, pin = two_tones()
    with pytest.raises(measure.MeasureError):
        measure.tone_gain_db(time, out, pin, 2.5e-3, 3.5e-3, 2000.0)


def test_settling_time_is_interpolated():
    time = np.linspace(0, 10e-6, 11)
    current = np.minimum(time / 8e-6, 1.0) * 0.5e-6
    # 90 % of 0.5 uA is reached at 7.2 us, between samples
    assert measure.settling_time(time, current, 0.5e-6, 1e-6) == pytest.approx(6.2e-6, rel=1e-6)


def test_settling_time_takes_the_last_excursion():
    time = np.linspace(0, 10e-6, 101)
    current = np.full_like(time, 0.5e-6)
    current[time < 2e-6] = 0.0
    current[(time > 5e-6) & (time < 6e-6)] = 0.7e-6
    assert measure.settling_time(time, current, 0.5e-6, 0.0) == pytest.approx(6.0e-6, abs=0.11e-6)


def test_settling_time_of_a_settled_signal_is_zero():
    time = np.linspace(0, 10e-6, 11)
    assert measure.settling_time(time, np.full(11, 0.5e-6), 0.5e-6, 2e-6) == 0.0


@pytest.mark.parametrize("final", [0.0, np.nan])
def test_settling_time_refuses_a_bad_final_value(final):
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.full(11, 0.5e-6), final, 2e-6)


def test_settling_time_refuses_a_signal_that_ends_outside():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.full(11, 0.3e-6), 0.5e-6, 2e-6)


def test_operating_point_fallbacks_are_counted():
    log = "Warning: spice3 gmin stepping failed\nNote: converged\n" \
          "Warning: spice3 gmin stepping failed\nWarning: source stepping failed\n"
    assert measure.operating_point_fallbacks(log) == 1
    assert measure.operating_point_fallbacks("Warning: spice3 gmin stepping failed\n") == 0


# model fit

def sweep(start=1e3, stop=1e6, points=31):
    return np.logspace(np.log10(start), np.log10(stop), points)


def record(amplitude=0.05, frequency=1000.0, periods=4, step=1e-6):
    time = np.arange(int(round(periods / frequency / step)) + 1) * step
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_at_frequency_picks_the_row():
    frequency = sweep()
    values = np.arange(frequency.size)
    assert measure.at_frequency(frequency, values, frequency[7]) == 7
    with pytest.raises(MeasureError):
        measure.at_frequency(frequency, values, 1.1e3)


def test_single_pole_of_a_known_response():
    frequency = sweep()
    response = 3.0 / (1 + 1j * frequency / 3e5)
    assert measure.single_pole(frequency, response, 1e3) == pytest.approx(3e5, rel=1e-3)


def test_single_pole_tells_a_low_pole_from_a_high_one():
    frequency = sweep()
    low = measure.single_pole(frequency, 1 / (1 + 1j * frequency / 1e5), 1e3)
    high = measure.single_pole(frequency, 1 / (1 + 1j * frequency / 2e6), 1e3)
    assert low == pytest.approx(1e5, rel=1e-3) and high == pytest.approx(2e6, rel=1e-3)


def test_single_pole_needs_a_roll_off():
    frequency = sweep()
    with pytest.raises(MeasureError):
        measure.single_pole(frequency, 1 / (1 + 1j * frequency / 1e10), 1e3)


@pytest.mark.parametrize("bad", [np.nan, 0.0])
def test_single_pole_refuses_garbled_data(bad):
    frequency = sweep()
    response = 1 / (1 + 1j * frequency / 3e5)
    response[5] = bad
    with pytest.raises(MeasureError):
        measure.single_pole(frequency, response, 1e3)


def test_lower_corner_of_a_band_pass():
    frequency = sweep(0.3, 1e6, 200)
    s = 1j * frequency
    response = 133e3 * (s / 14.0) / (1 + s / 14.0) / (1 + s / 3e5)
    assert measure.lower_corner(frequency, response) == pytest.approx(14.0, rel=0.01)


def test_linear_range_of_a_known_tanh():
    time, stage_in = record()
    stage_out = 11.0 * 0.12 * np.tanh(stage_in / 0.12)
    assert measure.linear_range(time, stage_in, stage_out, 1000.0) == pytest.approx(0.12, rel=1e-3)


def test_linear_range_does_not_charge_the_input_distortion():
    time, stage_in = record()
    stage_in = 0.2 * np.tanh(stage_in / 0.2)
    stage_out = 0.3 * np.tanh(stage_in / 0.3)
    assert measure.linear_range(time, stage_in, stage_out, 1000.0) == pytest.approx(0.3, rel=1e-3)


def test_linear_range_needs_distortion_from_the_stage():
    time, stage_in = record()
    with pytest.raises(MeasureError):
        measure.linear_range(time, stage_in, 2 * stage_in, 1000.0)


def test_linear_range_refuses_unequal_records():
    time, stage_in = record()
    with pytest.raises(MeasureError):
        measure.linear_range(time, stage_in, np.tanh(stage_in[:-5]), 1000.0)


def test_third_harmonic_of_a_known_signal():
    time, signal = record(amplitude=1.0)
    signal = signal + 0.02 * np.sin(3 * 2 * np.pi * 1000.0 * time + 0.3)
    assert measure.third_harmonic(time, signal, 1000.0) == pytest.approx(0.02, rel=1e-3)


def test_harmonic_amplitudes_by_order():
    time, signal = record(amplitude=0.5)
    signal = signal + 0.1 * np.cos(2 * 2 * np.pi * 1000.0 * time)
    assert measure.harmonic(time, signal, 1000.0, 1, 3) == pytest.approx(0.5, rel=1e-3)
    assert measure.harmonic(time, signal, 1000.0, 2, 3) == pytest.approx(0.1, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.harmonic(time, signal, 1000.0, 1, 5)


def test_noise_densities_of_a_known_spectrum():
    frequency = sweep(100, 1e4, 21)
    density = np.sqrt(30e-9 ** 2 + 1.2e-6 ** 2 / frequency)
    white, flicker = measure.noise_densities(frequency, density)
    assert white == pytest.approx(30e-9, rel=1e-3) and flicker == pytest.approx(1.2e-6, rel=1e-3)


def test_noise_densities_are_referred_by_the_gain():
    frequency = sweep(100, 1e4, 21)
    density = np.sqrt(30e-9 ** 2 + 1.2e-6 ** 2 / frequency)
    white, flicker = measure.noise_densities(frequency, density, gain=2.0)
    assert white == pytest.approx(60e-9, rel=1e-3) and flicker == pytest.approx(2.4e-6, rel=1e-3)


def test_noise_densities_refuse_a_garbled_spectrum():
    frequency = sweep(100, 1e4, 21)
    density = np.full(frequency.size, 30e-9)
    density[3] = -1.0
    with pytest.raises(MeasureError):
        measure.noise_densities(frequency, density)


def test_worst_difference_in_both_orders():
    model = np.zeros(32)
    transistors = np.zeros(32)
    model[3], transistors[20] = 0.2, 0.25
    assert measure.worst_difference(model, transistors) == pytest.approx((0.25, 20))
    assert measure.worst_difference(transistors, model) == pytest.approx((0.25, 20))
    model[3] = -0.3
    assert measure.worst_difference(model, transistors) == pytest.approx((0.3, 3))


def test_worst_difference_needs_equal_series():
    with pytest.raises(MeasureError):
        measure.worst_difference(np.zeros(31), np.zeros(32))


def test_level_at_target_of_a_square_law():
    levels = np.array([1e-3, 2e-3, 4e-3, 8e-3])
    thds = 0.1 * (levels / 1e-3) ** 2
    assert measure.level_at_target(levels, thds, 1.0) == pytest.approx(1e-3 * np.sqrt(10), rel=1e-9)


def test_level_at_target_ignores_the_order_of_the_runs():
    levels = np.array([8e-3, 1e-3, 4e-3, 2e-3])
    thds = 0.1 * (levels / 1e-3) ** 2
    assert measure.level_at_target(levels, thds, 1.0) == pytest.approx(1e-3 * np.sqrt(10), rel=1e-9)


@pytest.mark.parametrize("thds", [[0.1, 0.2, 0.5], [1.5, 2.0, 3.0], [0.1, np.nan, 3.0]])
def test_level_at_target_needs_a_bracket(thds):
    with pytest.raises(MeasureError):
        measure.level_at_target([1e-3, 2e-3, 4e-3], thds, 1.0)


# band edges on a coarse sweep

def coarse_band(low=40.0, high=200e3, per_decade=6):
    frequency = np.logspace(0, 6, 6 * per_decade + 1)
    s = 1j * frequency
    response = (s / low) / (1 + s / low) / (1 + s / high) ** 2
    return frequency, 20 * np.log10(np.abs(response)) + 40


def exact_edges(low=40.0, high=200e3):
    def level(frequency):
        s = 1j * frequency
        return 20 * np.log10(abs((s / low) / (1 + s / low) / (1 + s / high) ** 2)) + 40

    target = level(1000.0) - 3.0
    return brentq(lambda f: level(f) - target, 1.0, 1000.0), brentq(lambda f: level(f) - target, 1000.0, 1e6)


def test_spline_band_edges_of_a_known_response():
    assert measure.spline_band_edges(*coarse_band()) == pytest.approx(exact_edges(), rel=2e-4)


def test_spline_band_edges_beat_straight_lines_on_the_same_sweep():
    frequency, gain = coarse_band(per_decade=4)
    spline = np.array(measure.spline_band_edges(frequency, gain)) / exact_edges() - 1
    straight = np.array(measure.band_edges(frequency, gain)) / exact_edges() - 1
    assert np.all(np.abs(spline) < 0.2 * np.abs(straight))


def test_spline_band_edges_keep_their_order():
    low, high = measure.spline_band_edges(*coarse_band(low=300.0, high=3000.0))
    assert (low, high) == pytest.approx(exact_edges(low=300.0, high=3000.0), rel=1e-3)


def test_spline_band_edges_need_the_reference_on_the_sweep():
    frequency, gain = coarse_band()
    keep = np.abs(frequency - 1000.0) > 1.0
    with pytest.raises(MeasureError):
        measure.spline_band_edges(frequency[keep], gain[keep])


def test_spline_band_edge_missing_is_an_error():
    frequency, gain = coarse_band(low=0.5)
    with pytest.raises(MeasureError):
        measure.spline_band_edges(frequency[6:], gain[6:])


@pytest.mark.parametrize("damage", ["nan", "falling", "short"])
def test_spline_band_edges_refuse_garbled_sweeps(damage):
    frequency, gain = coarse_band()
    if damage == "nan":
        gain[10] = np.nan
    elif damage == "falling":
        frequency, gain = frequency[::-1], gain[::-1]
    else:
        frequency, gain = frequency[17:20], gain[17:20]
    with pytest.raises(MeasureError):
        measure.spline_band_edges(frequency, gain)
