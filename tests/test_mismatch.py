import numpy as np
import pytest

from palmic import measure, mismatch


def test_statistics_per_code():
    nominal = -6.0 + 1.5 * np.arange(32)
    gains = np.vstack([nominal + 0.1, nominal - 0.1, nominal + 0.3])
    figures = mismatch.statistics(gains)
    assert figures["mean"][5] == pytest.approx(0.1)
    assert figures["sigma"][5] == pytest.approx(0.2)
    assert figures["worst_error"] == pytest.approx(0.3)
    assert figures["step_min"] == pytest.approx(1.5)


def test_statistics_finds_the_worst_step_in_either_order():
    nominal = -6.0 + 1.5 * np.arange(32)
    low = nominal.copy()
    low[10] -= 0.4
    for order in ((low, nominal), (nominal, low)):
        figures = mismatch.statistics(np.vstack(order))
        assert figures["step_min"] == pytest.approx(1.1)
        assert figures["step_max"] == pytest.approx(1.9)
        assert figures["worst_error"] == pytest.approx(0.4)


def test_statistics_needs_32_codes():
    with pytest.raises(measure.MeasureError):
        mismatch.statistics(np.zeros((3, 31)))


def test_level_statistics_at_the_level_codes():
    first, second = np.full(4, 0.56), np.full(4, 0.56)
    first[3] = 0.60
    second[2] = 0.55
    for order in ((first, second), (second, first)):
        figures = mismatch.level_statistics(np.vstack(order), [0.6, 1.4])
        assert list(figures["high"]) == pytest.approx([0.56, 0.56, 0.56, 0.60])
        assert list(figures["low"]) == pytest.approx([0.56, 0.56, 0.55, 0.56])
        assert figures["mean"][3] == pytest.approx(0.58)
        assert figures["step_max"] == pytest.approx(0.04)
        assert figures["thd_max"] == pytest.approx(1.4)
        assert figures["thd_over_1pct"] == 1


def test_level_statistics_needs_a_thd_per_sample():
    with pytest.raises(measure.MeasureError):
        mismatch.level_statistics(np.full((3, 4), 0.56), [0.5, 0.6])
    with pytest.raises(measure.MeasureError):
        mismatch.level_statistics(np.full((3, 3), 0.56), [0.5, 0.6, 0.7])


def test_report_fails_on_a_missing_sample(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for corner in mismatch.CORNERS:
        for sample in range(2):
            (tmp_path / "run" / "spec" / "gain" / f"{corner}_sample_{sample}").mkdir(parents=True)
    assert mismatch.main(["mismatch", str(tmp_path / "run"), "--samples", "3", "--report"]) == 1
    assert not (tmp_path / "doc").exists()
