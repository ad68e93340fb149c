import numpy as np
import pytest

from palmic import post
from palmic.measure import MeasureError


def write_thd(folder, text=None):
    time = np.arange(0, 6e-3, 1e-6)
    signal = np.sin(2 * np.pi * 1000 * time) + 0.02 * np.sin(2 * np.pi * 3000 * time)
    path = folder / "thd.txt"
    if text is None:
        np.savetxt(path, np.column_stack([time, signal]))
    else:
        path.write_text(text)
    (folder / "run.log").write_text("tone_hz = 1.000000e+03\n")


def test_thd_post_prints_the_figure(tmp_path, capsys):
    write_thd(tmp_path)
    assert post.main(["post", "thd", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "thd_pct = 2"


def test_thd_post_fails_on_a_garbled_file(tmp_path):
    write_thd(tmp_path, "0 1\n1e-6 x\n")
    assert post.main(["post", "thd", str(tmp_path)]) == 1


def test_thd_post_fails_without_its_file(tmp_path):
    (tmp_path / "run.log").write_text("tone_hz = 1000\n")
    assert post.main(["post", "thd", str(tmp_path)]) == 1


def test_post_fails_without_a_log_value(tmp_path):
    write_thd(tmp_path)
    (tmp_path / "run.log").write_text("tone_hz = failed\n")
    assert post.main(["post", "thd", str(tmp_path)]) == 1


def test_post_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "thd"]) == 2


def test_gain_post_fails_on_a_missing_code(tmp_path):
    frequency = np.logspace(1, 6, 50)
    for code in range(31):
        np.savetxt(tmp_path / f"ac_0_{code}.txt", np.column_stack([frequency, 0 * frequency, frequency, 0 * frequency]))
    assert post.main(["post", "gain", str(tmp_path)]) == 1


def write_startup(folder, before=0.0, runs=5, final=0.5e-6, dip_before=0.5e-6, dip_rise=3e-6):
    time = np.linspace(0, 300e-6, 3001)
    log = []
    for run in range(1, runs + 1):
        if run < 4:
            start = 100e-6
            supply = 0 * time + 1.8 if run == 1 else np.minimum(time / start * 1.62, 1.8)
            current = np.where(time < start, before, final * np.minimum((time - start) / 2e-6, 1.0))
        else:
            start = 71.9e-6
            supply = np.interp(time, [0, 20e-6, 21e-6, 71e-6, 72e-6, 1], [1.8, 1.8, 0, 0, 1.8, 1.8])
            rising = 0.5e-6 * np.clip((time - start) / dip_rise, 0, 1)
            current = np.where(time < 20e-6, dip_before, np.where(time < start, 0, rising))
        np.savetxt(folder / f"startup_{run}.txt", np.column_stack([time, current, time, supply]))
        log += ["iref_op = 5.000000e-07", f"t_start = {start:.6e}"]
    (folder / "run.log").write_text("\n".join(log) + "\n")


def test_startup_post_fails_on_a_start_off_its_own_crossing(tmp_path):
    write_startup(tmp_path)
    log = (tmp_path / "run.log").read_text().splitlines()
    log[3] = "t_start = 7.190000e-05"
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    assert post.main(["post", "startup", str(tmp_path)]) == 1


def test_startup_post_gives_the_interpolated_time(tmp_path, capsys):
    write_startup(tmp_path, dip_rise=1e-6)
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "time_us = 1.8"


def test_startup_post_takes_the_slowest_dip(tmp_path, capsys):
    write_startup(tmp_path, dip_rise=4e-6)
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "run 4: dip from 1.800 V to 0.000 V" in out
    assert out.strip().splitlines()[-1] == "time_us = 3.6"


def test_startup_post_fails_when_the_reference_runs_before_release(tmp_path):
    write_startup(tmp_path, before=0.02e-6)
    assert post.main(["post", "startup", str(tmp_path)]) == 1


def test_startup_post_fails_without_all_runs(tmp_path):
    write_startup(tmp_path, runs=4)
    assert post.main(["post", "startup", str(tmp_path)]) == 1


def test_startup_post_fails_on_a_garbled_dip_run(tmp_path):
    write_startup(tmp_path)
    (tmp_path / "startup_5.txt").write_text("0 5e-7 0 1.8\n1e-7 x 1e-7 1.8\n")
    assert post.main(["post", "startup", str(tmp_path)]) == 1


def test_startup_post_fails_without_a_dip_run_file(tmp_path):
    write_startup(tmp_path)
    (tmp_path / "startup_4.txt").unlink()
    assert post.main(["post", "startup", str(tmp_path)]) == 1


def test_startup_post_fails_when_the_reference_is_off_before_the_dip(tmp_path):
    write_startup(tmp_path, dip_before=0.0)
    assert post.main(["post", "startup", str(tmp_path)]) == 1


def test_post_fails_on_an_operating_point_fallback(tmp_path):
    write_thd(tmp_path)
    (tmp_path / "run.log").write_text("Warning: source stepping failed\ntone_hz = 1000\n")
    assert post.main(["post", "thd", str(tmp_path)]) == 1


def write_noise(folder, parts):
    total = np.sqrt(sum(value ** 2 for value in parts.values()))
    lines = [f"onoise_total = {total:.6e}"]
    for name, value in parts.items():
        lines += [f"onoise_total.m.{name} = {value:.6e}", f"onoise_total.m.{name}.id = {value * 0.8:.6e}",
                  f"onoise_total.m.{name}.1overf = {value * 0.6:.6e}"]
    (folder / "noise_parts.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("input_uv = 6\n")


def test_noise_post_gives_the_share_of_the_five_largest(tmp_path, capsys):
    parts = {"a": 3.0, "b": 1.0, "c": 1.0, "d": 1.0, "e": 1.0, "f": 1.0, "g": 2.0}
    write_noise(tmp_path, parts)
    assert post.main(["post", "noise", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "noise of m.a: 50.0 %" in out
    assert "1overf" not in out
    assert out.strip().splitlines()[-1] == "top5_pct = 88.8889"


def test_noise_post_fails_without_the_total(tmp_path):
    (tmp_path / "noise_parts.txt").write_text("onoise_total.a = 1\nonoise_total.b = 2\n")
    (tmp_path / "run.log").write_text("\n")
    assert post.main(["post", "noise", str(tmp_path)]) == 1


def test_startup_post_gives_the_whole_run_to_a_reference_that_stays_off(tmp_path, capsys):
    write_startup(tmp_path, final=1e-9)
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "time_us = 200"


def write_levels(folder, thirds=(0.005, 0.02, 0.01), cases=3):
    time = np.arange(0, 6e-3, 1e-6)
    for case, code in enumerate((31, 15, 0)[:cases]):
        signal = 0.5 + 0.2 * np.sin(2 * np.pi * 1000 * time) + 0.2 * thirds[case] * np.sin(2 * np.pi * 3000 * time)
        np.savetxt(folder / f"thd_code{code}.txt", np.column_stack([time, signal]))
    (folder / "run.log").write_text("tone_hz = 1.000000e+03\n")


def test_thd_levels_prints_each_case_under_its_own_name(tmp_path, capsys):
    write_levels(tmp_path)
    assert post.main(["post", "thd_levels", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["thd_code31_pct"]) == pytest.approx(0.5, rel=1e-3)
    assert float(printed["thd_code15_pct"]) == pytest.approx(2.0, rel=1e-3)
    assert float(printed["thd_35mv_pct"]) == pytest.approx(1.0, rel=1e-3)


def test_thd_levels_fails_on_a_missing_case(tmp_path):
    write_levels(tmp_path, cases=2)
    assert post.main(["post", "thd_levels", str(tmp_path)]) == 1


def test_startup_post_gives_the_whole_run_to_a_dip_that_never_recovers(tmp_path, capsys):
    write_startup(tmp_path, dip_rise=1.0)
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "time_us = 228.1"


# readers for the model bench

def test_complex_table_reads_complex_vectors(tmp_path):
    path = tmp_path / "stage.txt"
    path.write_text("1e3 1.0 0.5 1e3 2.0 -1.0\n2e3 1.5 0.0 2e3 0.0 3.0\n")
    frequency, data = post.complex_table(path, 2)
    assert list(frequency) == [1e3, 2e3]
    assert data[0, 1] == 2.0 - 1.0j and data[1, 1] == 3.0j


@pytest.mark.parametrize("text", ["1e3 1.0 0.5\n", "1e3 1.0 0.5 2e3 2.0 1.0\n", "1e3 nan 0.5 1e3 1.0 1.0\n",
                                  "garbled\n"])
def test_complex_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "stage.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        post.complex_table(path, 2)


def test_complex_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        post.complex_table(tmp_path / "stage.txt", 2)


def test_logged_values_in_order_and_refuses_garbled():
    log = "o2_cm = 0.336\no2_cm = 0.337\nstage1_supply = nan\nstage2_supply = \n"
    assert post.logged_values(log, "o2_cm") == [0.336, 0.337]
    for name in ("stage1_supply", "stage2_supply", "stage3_supply"):
        with pytest.raises(MeasureError):
            post.logged_values(log, name)


def write_gain(folder, codes=range(32), start=0.0, error=0.0):
    frequency = np.logspace(start, start + 6, 37)
    s = 1j * frequency
    shape = 20 * np.log10(np.abs((s / 40) / (1 + s / 40) / (1 + s / 2e5)))
    shape -= np.interp(3.0, np.log10(frequency), shape)
    for sel in (0, 1):
        for code in codes:
            gain = -6.0 + 1.5 * code + (error if (sel, code) == (1, 20) else 0.0)
            np.savetxt(folder / f"ac_{sel}_{code}.txt",
                       np.column_stack([frequency, gain + shape, frequency, gain + shape - 0.1]))
    (folder / "run.log").write_text("No. of Data Rows : 37\n")


def test_gain_post_gives_the_figures_of_a_known_ladder(tmp_path, capsys):
    write_gain(tmp_path, error=-0.4)
    assert post.main(["post", "gain", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["error_db"]) == pytest.approx(0.4, abs=1e-6)
    assert float(figures["step_min_db"]) == pytest.approx(1.1, abs=1e-6)
    assert float(figures["step_max_db"]) == pytest.approx(1.9, abs=1e-6)
    low, high = float(figures["low_edge_hz"]), float(figures["high_edge_hz"])
    assert low == pytest.approx(40.0, rel=0.01) and high == pytest.approx(2e5, rel=0.01)


def test_gain_post_fails_without_a_1khz_point(tmp_path):
    write_gain(tmp_path, start=0.1)
    assert post.main(["post", "gain", str(tmp_path)]) == 1


def test_gain_post_fails_on_a_missing_code_of_the_sweep(tmp_path):
    write_gain(tmp_path, codes=[code for code in range(32) if code != 17])
    assert post.main(["post", "gain", str(tmp_path)]) == 1
