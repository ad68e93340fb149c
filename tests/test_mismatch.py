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
