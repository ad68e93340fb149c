import numpy as np
import pytest

from palmic import modelbench, modeldoc
from palmic.measure import MeasureError


def sweep(start=1e3, stop=1e6, points=31):
    return np.logspace(np.log10(start), np.log10(stop), points)


def record(amplitude=0.05, frequency=1000.0, periods=4, step=1e-6):
    time = np.arange(int(round(periods / frequency / step)) + 1) * step
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


# poles and corners

def test_single_pole_of_a_known_response():
    frequency = sweep()
    response = 3.0 / (1 + 1j * frequency / 3e5)
    assert modelbench.single_pole(frequency, response) == pytest.approx(3e5, rel=1e-3)


def test_single_pole_tells_a_low_pole_from_a_high_one():
    frequency = sweep()
    low = modelbench.single_pole(frequency, 1 / (1 + 1j * frequency / 1e5))
    high = modelbench.single_pole(frequency, 1 / (1 + 1j * frequency / 2e6))
    assert low == pytest.approx(1e5, rel=1e-3) and high == pytest.approx(2e6, rel=1e-3)


def test_single_pole_needs_a_roll_off():
    frequency = sweep()
    with pytest.raises(MeasureError):
        modelbench.single_pole(frequency, 1 / (1 + 1j * frequency / 1e10))


@pytest.mark.parametrize("bad", [np.nan, 0.0])
def test_single_pole_refuses_garbled_data(bad):
    frequency = sweep()
    response = 1 / (1 + 1j * frequency / 3e5)
    response[5] = bad
    with pytest.raises(MeasureError):
        modelbench.single_pole(frequency, response)


def test_servo_corner_of_a_high_pass():
    frequency = sweep(0.3, 1e6, 200)
    s = 1j * frequency
    response = 133e3 * (s / 14.0) / (1 + s / 14.0) / (1 + s / 3e5)
    assert modelbench.servo_corner(frequency, response) == pytest.approx(14.0, rel=0.01)


# compression

def test_linear_range_of_a_known_tanh():
    time, stage_in = record()
    stage_out = 11.0 * 0.12 * np.tanh(stage_in / 0.12)
    assert modelbench.linear_range(time, stage_in, stage_out, 1000.0) == pytest.approx(0.12, rel=1e-3)


def test_linear_range_does_not_charge_the_input_distortion():
    time, stage_in = record()
    stage_in = 0.2 * np.tanh(stage_in / 0.2)
    stage_out = 0.3 * np.tanh(stage_in / 0.3)
    assert modelbench.linear_range(time, stage_in, stage_out, 1000.0) == pytest.approx(0.3, rel=1e-3)


def test_linear_range_needs_distortion_from_the_stage():
    time, stage_in = record()
    with pytest.raises(MeasureError):
        modelbench.linear_range(time, stage_in, 2 * stage_in, 1000.0)


def test_linear_range_refuses_unequal_records():
    time, stage_in = record()
    with pytest.raises(MeasureError):
        modelbench.linear_range(time, stage_in, np.tanh(stage_in[:-5]), 1000.0)


def test_third_harmonic_of_a_known_signal():
    time, signal = record(amplitude=1.0)
    signal = signal + 0.02 * np.sin(3 * 2 * np.pi * 1000.0 * time + 0.3)
    assert modelbench.third_harmonic(time, signal, 1000.0) == pytest.approx(0.02, rel=1e-3)


# noise

def test_noise_densities_of_a_known_spectrum():
    frequency = sweep(100, 1e4, 21)
    density = np.sqrt(30e-9 ** 2 + 1.2e-6 ** 2 / frequency)
    white, flicker = modelbench.noise_densities(frequency, density)
    assert white == pytest.approx(30e-9, rel=1e-3) and flicker == pytest.approx(1.2e-6, rel=1e-3)


def test_noise_densities_are_referred_by_the_gain():
    frequency = sweep(100, 1e4, 21)
    density = np.sqrt(30e-9 ** 2 + 1.2e-6 ** 2 / frequency)
    white, flicker = modelbench.noise_densities(frequency, density, gain=2.0)
    assert white == pytest.approx(60e-9, rel=1e-3) and flicker == pytest.approx(2.4e-6, rel=1e-3)


def test_noise_densities_refuse_a_garbled_spectrum():
    frequency = sweep(100, 1e4, 21)
    density = np.full(frequency.size, 30e-9)
    density[3] = -1.0
    with pytest.raises(MeasureError):
        modelbench.noise_densities(frequency, density)


# gain against the transistors

def test_gain_error_picks_the_worst_code_in_both_orders():
    model = np.zeros(32)
    transistors = np.zeros(32)
    model[3], transistors[20] = 0.2, 0.25
    assert modelbench.gain_error(model, transistors) == pytest.approx((0.25, 20))
    assert modelbench.gain_error(transistors, model) == pytest.approx((0.25, 20))
    model[3] = -0.3
    assert modelbench.gain_error(model, transistors) == pytest.approx((0.3, 3))


def test_gain_error_needs_every_code():
    with pytest.raises(MeasureError):
        modelbench.gain_error(np.zeros(31), np.zeros(32))


def test_divider_of_the_input_network():
    assert modelbench.divider(100e3, 500.0) == pytest.approx(100e3 / 100.5e3)


# reading the decks' output

def test_complex_table_reads_complex_vectors(tmp_path):
    path = tmp_path / "stage.txt"
    path.write_text("1e3 1.0 0.5 1e3 2.0 -1.0\n2e3 1.5 0.0 2e3 0.0 3.0\n")
    frequency, data = modelbench.complex_table(path, 2)
    assert list(frequency) == [1e3, 2e3]
    assert data[0, 1] == 2.0 - 1.0j and data[1, 1] == 3.0j


@pytest.mark.parametrize("text", ["1e3 1.0 0.5\n", "1e3 1.0 0.5 2e3 2.0 1.0\n", "1e3 nan 0.5 1e3 1.0 1.0\n",
                                  "garbled\n"])
def test_complex_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "stage.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        modelbench.complex_table(path, 2)


def test_complex_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        modelbench.complex_table(tmp_path / "stage.txt", 2)


def test_chain_gain_wants_the_gain_at_1_khz(tmp_path):
    path = tmp_path / "chain_3.txt"
    path.write_text(" 1.00000000e+03 -1.425\n")
    assert modelbench.chain_gain(path) == -1.425
    path.write_text(" 2.00000000e+03 -1.425\n")
    with pytest.raises(MeasureError):
        modelbench.chain_gain(path)


def test_logged_values_in_order_and_refuses_garbled():
    log = "out_dc_16 = 0.0642689\nout_dc_16 = 0.07\nactive_ua = nan\n"
    assert modelbench.logged_values(log, "out_dc_16") == [0.0642689, 0.07]
    with pytest.raises(MeasureError):
        modelbench.logged_values(log, "active_ua")
    with pytest.raises(MeasureError):
        modelbench.logged_values(log, "standby_ua")


def test_fit_fails_on_an_empty_run_folder(tmp_path):
    logs = {name: "" for name in modelbench.TRANSISTOR_DECKS}
    with pytest.raises(MeasureError):
        modelbench.fit(tmp_path, logs)


def test_bench_refuses_to_run_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main() != 0


# level at 1 % THD

def test_level_at_target_of_a_square_law():
    levels = np.array([1e-3, 2e-3, 4e-3, 8e-3])
    thds = 0.1 * (levels / 1e-3) ** 2
    assert modeldoc.level_at_target(levels, thds) == pytest.approx(1e-3 * np.sqrt(10), rel=1e-9)


def test_level_at_target_ignores_the_order_of_the_runs():
    levels = np.array([8e-3, 1e-3, 4e-3, 2e-3])
    thds = 0.1 * (levels / 1e-3) ** 2
    assert modeldoc.level_at_target(levels, thds) == pytest.approx(1e-3 * np.sqrt(10), rel=1e-9)


@pytest.mark.parametrize("thds", [[0.1, 0.2, 0.5], [1.5, 2.0, 3.0], [0.1, np.nan, 3.0]])
def test_level_at_target_needs_a_bracket(thds):
    with pytest.raises(MeasureError):
        modeldoc.level_at_target([1e-3, 2e-3, 4e-3], thds)
