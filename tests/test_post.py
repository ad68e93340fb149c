import numpy as np
import pytest

from palmic import post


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
