import numpy as np
import pytest

from palmic import measure, post


def test_level_step_of_known_levels():
    levels = np.full(32, 0.56)
    levels[16] = 0.575
    levels[31] = 0.551
    assert measure.level_step(levels, (0, 15, 16, 31)) == pytest.approx(0.024)


def test_level_step_looks_only_at_the_asked_codes():
    levels = np.full(32, 0.56)
    levels[7] = 0.9
    levels[15] = 0.565
    assert measure.level_step(levels, (0, 15, 16, 31)) == pytest.approx(0.005)
    assert measure.level_step(levels, (15, 0)) == pytest.approx(0.005)


@pytest.mark.parametrize("levels", [np.full(16, 0.56), np.array([0.56] * 31 + [np.nan])])
def test_level_step_needs_every_code(levels):
    with pytest.raises(measure.MeasureError):
        measure.level_step(levels, (0, 15, 16, 31))


def test_worst_gain_in_both_orders():
    assert measure.worst_gain_db([-52.0, -47.5, -60.0]) == -47.5
    assert measure.worst_gain_db([-47.5, -52.0, -60.0]) == -47.5


def test_worst_gain_refuses_a_missing_value():
    with pytest.raises(measure.MeasureError):
        measure.worst_gain_db([-50.0, np.nan])
    with pytest.raises(measure.MeasureError):
        measure.worst_gain_db([])


def write_points(folder, levels=None, gains=None, thd=True):
    levels = np.full(32, 0.56) if levels is None else levels
    gains = -6.0 + 1.5 * np.arange(32) if gains is None else gains
    log = []
    for code in range(32):
        if code in (0, 15, 16, 31):
            log.append(f"level_v = {levels[code]:.10e}")
        log.append(f"gain_1k_db = {gains[code]:.10e}")
    log.append("tone_hz = 1.000000e+03")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    if thd:
        time = np.arange(0, 7e-3 + 0.5e-6, 1e-6)
        signal = 0.56 + 0.2 * np.sin(2 * np.pi * 1000 * time) + 0.004 * np.sin(2 * np.pi * 2000 * time)
        np.savetxt(folder / "thd_code31.txt", np.column_stack([time, signal]))


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_points_post_gives_every_figure(tmp_path, capsys):
    gains = -6.0 + 1.5 * np.arange(32)
    gains[16] -= 0.6
    levels = np.full(32, 0.56)
    levels[31] = 0.52
    write_points(tmp_path, levels, gains)
    assert post.main(["post", "points", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["error_db"] == pytest.approx(0.6)
    assert found["step_min_db"] == pytest.approx(0.9)
    assert found["step_max_db"] == pytest.approx(2.1)
    assert found["out_step_mv"] == pytest.approx(40.0)
    assert found["thd_code31_pct"] == pytest.approx(2.0, rel=1e-3)
    assert "vdd_to_out_db" not in found


def test_points_post_fails_on_a_missing_code(tmp_path):
    write_points(tmp_path)
    log = (tmp_path / "run.log").read_text().splitlines()
    gain_lines = [index for index, line in enumerate(log) if line.startswith("gain_1k_db")]
    del log[gain_lines[17]]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    assert post.main(["post", "points", str(tmp_path)]) == 1


def write_psrr(folder, supply=(-50.0, -48.0, -44.0, -47.0)):
    """psrr.spice's log: at code 0 then code 31, the gain from vdd at 100 Hz and at 1 kHz."""
    log = []
    for index in (0, 2):
        log += [f"vdd_100_db = {supply[index]:.10e}", f"vdd_1k_db = {supply[index + 1]:.10e}"]
    (folder / "run.log").write_text("\n".join(log) + "\n")


def test_psrr_post_gives_the_worst_gain(tmp_path, capsys):
    write_psrr(tmp_path)
    assert post.main(["post", "psrr", str(tmp_path)]) == 0
    assert figures(capsys)["vdd_to_out_db"] == pytest.approx(-44.0)


def test_psrr_post_fails_on_a_garbled_supply_value(tmp_path):
    write_psrr(tmp_path)
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("vdd_1k_db = -4.7000000000e+01", "vdd_1k_db = nan"))
    assert post.main(["post", "psrr", str(tmp_path)]) == 1


def test_psrr_post_fails_on_a_missing_code(tmp_path):
    write_psrr(tmp_path)
    log = (tmp_path / "run.log").read_text().splitlines()
    (tmp_path / "run.log").write_text("\n".join(log[:2]) + "\n")
    assert post.main(["post", "psrr", str(tmp_path)]) == 1


def test_points_post_fails_without_the_tone(tmp_path):
    write_points(tmp_path, thd=False)
    assert post.main(["post", "points", str(tmp_path)]) == 1
