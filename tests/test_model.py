import numpy as np
import pytest

from palmic import modelbench, modeldoc
from palmic.measure import MeasureError

EVEN = np.arange(0, 16, 2)


def law_points(slope=-0.33, offsets=(17.1, 16.9, 16.8, 17.1), codes=EVEN):
    tails = 1.2e-6 * 1.19 ** np.asarray(codes)
    gm_id = np.array(offsets)[np.asarray(codes) // 4] + slope * np.log(tails / 1e-6)
    return tails, 0.5 * tails * gm_id


# stage 3 law

@pytest.mark.parametrize("slope", [-0.33, 0.2])
def test_stage3_law_recovers_a_known_law(slope):
    tails, transconductances = law_points(slope)
    fitted, offsets, residual = modelbench.stage3_law(tails, transconductances, EVEN)
    assert fitted == pytest.approx(slope, abs=1e-9)
    assert offsets == pytest.approx([17.1, 16.9, 16.8, 17.1], abs=1e-9)
    assert residual < 1e-12


def test_stage3_law_predicts_the_odd_codes_at_half_the_tail():
    tails, transconductances = law_points()
    slope, offsets, _ = modelbench.stage3_law(tails, transconductances, EVEN)
    parameters = {"gm_id3_slope": slope, **{f"gm_id3_{index}": value for index, value in enumerate(offsets)}}
    all_tails, expected = law_points(codes=range(16))
    parameters.update({f"tail3_{code}": tail for code, tail in enumerate(all_tails)})
    predicted = [modelbench.stage3_transconductance(parameters, code) for code in range(16)]
    assert predicted == pytest.approx(expected, rel=1e-9)


def test_stage3_law_reports_its_residual():
    tails, transconductances = law_points()
    transconductances[3] *= 1.02
    assert modelbench.stage3_law(tails, transconductances, EVEN)[2] > 0.005


def test_stage3_law_needs_every_group():
    tails, transconductances = law_points(codes=[0, 2, 4, 6, 8, 10])
    with pytest.raises(MeasureError):
        modelbench.stage3_law(tails, transconductances, [0, 2, 4, 6, 8, 10])


@pytest.mark.parametrize("bad", [0.0, -1e-6, np.nan])
def test_stage3_law_refuses_a_bad_point(bad):
    tails, transconductances = law_points()
    transconductances[2] = bad
    with pytest.raises(MeasureError):
        modelbench.stage3_law(tails, transconductances, EVEN)


# the bench

def test_divider_of_the_input_network():
    assert modelbench.divider(100e3, 500.0) == pytest.approx(100e3 / 100.5e3)


def test_chain_gain_wants_the_gain_at_1_khz(tmp_path):
    path = tmp_path / "chain_3.txt"
    path.write_text(" 1.00000000e+03 -1.425\n")
    assert modelbench.chain_gain(path) == -1.425
    path.write_text(" 2.00000000e+03 -1.425\n")
    with pytest.raises(MeasureError):
        modelbench.chain_gain(path)


def test_fit_fails_on_an_empty_run_folder(tmp_path):
    logs = {name: "" for name in ("dac", "stage1", "stage2", "stage3")}
    with pytest.raises(MeasureError):
        modelbench.fit(tmp_path, logs)


def test_bench_refuses_to_run_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main() != 0


def test_documents_need_each_corner_folder(tmp_path):
    (tmp_path / "tt_1v80_27c").mkdir()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / "tt_1v80_27c" / name).write_text("* empty\n")
    document = tmp_path / "levels.rst"
    assert modeldoc.main(["modeldoc", "levels", str(tmp_path), str(document), "tt_1v80_27c", "ss_1v62_0c"]) == 1
    assert modeldoc.main(["modeldoc", "thd", str(tmp_path), str(document)]) == 2
    assert not document.exists()
