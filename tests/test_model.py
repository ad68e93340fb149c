import tomllib
from pathlib import Path

import numpy as np
import pytest

from palmic import modelbench, modeldoc
from palmic.measure import MeasureError

EVEN = np.arange(0, 16, 2)


UNITS = (0.130e-6, 0.131e-6, 0.132e-6, 0.134e-6)


def unit_tails(codes, units=UNITS):
    return np.array([units[code // 4] * modelbench.line_units(code) for code in codes])


def law_points(slope=-0.33, offsets=(17.1, 16.9, 16.8, 17.1), codes=EVEN):
    tails = unit_tails(codes)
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


def test_stage3_law_predicts_the_odd_codes_from_the_unit_currents():
    tails, transconductances = law_points()
    slope, offsets, _ = modelbench.stage3_law(tails, transconductances, EVEN)
    units, _ = modelbench.unit_currents(dict(zip(EVEN, tails)))
    parameters = {"gm_id3_slope": slope, **{f"gm_id3_{index}": value for index, value in enumerate(offsets)},
                  **{f"unit3_{index}": unit for index, unit in enumerate(units)}}
    _, expected = law_points(codes=range(16))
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


# stage 3 tail

def test_line_units_follow_the_dac():
    assert modelbench.line_units(0) == 9
    assert modelbench.line_units(1) == pytest.approx(9 * 38 / 32)
    assert modelbench.line_units(6) == pytest.approx(18 * 46 / 32)
    assert modelbench.line_units(15) == pytest.approx(72 * 55 / 32)


def test_unit_currents_from_the_even_codes_predict_the_odd_ones():
    units, residual = modelbench.unit_currents(dict(zip(EVEN, unit_tails(EVEN))))
    assert units == pytest.approx(UNITS, rel=1e-12)
    assert residual < 1e-12
    parameters = {f"unit3_{index}": unit for index, unit in enumerate(units)}
    odd = range(1, 16, 2)
    assert [modelbench.stage3_tail(parameters, code) for code in odd] == pytest.approx(unit_tails(odd), rel=1e-12)


def test_unit_currents_report_a_code_off_its_count():
    tails = dict(zip(EVEN, unit_tails(EVEN)))
    tails[10] *= 1.02
    assert 0.005 < modelbench.unit_currents(tails)[1] < 0.02


@pytest.mark.parametrize("bad", [{0: 0.0}, {8: -1e-6}, {16: 1e-6}])
def test_unit_currents_refuse_a_bad_tail(bad):
    tails = dict(zip(EVEN, unit_tails(EVEN)))
    tails.update(bad)
    with pytest.raises(MeasureError):
        modelbench.unit_currents(tails)


def test_unit_currents_need_every_group():
    with pytest.raises(MeasureError):
        modelbench.unit_currents(dict(zip(range(0, 12, 2), unit_tails(range(0, 12, 2)))))


# output edges

def logistic_loss(voltage, edge, width):
    return 1 / (1 + np.exp((edge - voltage) / width))


@pytest.mark.parametrize("edge, width", [(1.25, 0.04), (1.1, 0.08)])
def test_output_edge_recovers_a_known_edge(edge, width):
    voltage = np.arange(0.5, 1.8, 0.005)
    found = modelbench.output_edge(voltage, logistic_loss(voltage, edge, width))
    assert found == pytest.approx((edge, width), rel=1e-6)


def test_output_edge_needs_the_sweep_to_cross_the_edge():
    voltage = np.arange(0.5, 1.2, 0.005)
    with pytest.raises(MeasureError):
        modelbench.output_edge(voltage, logistic_loss(voltage, 1.25, 0.04))
    with pytest.raises(MeasureError):
        modelbench.output_edge(voltage[::-1], logistic_loss(voltage[::-1], 1.0, 0.04))


def test_output_edge_refuses_a_loss_that_falls():
    voltage = np.arange(0.5, 1.8, 0.005)
    loss = logistic_loss(voltage, 1.25, 0.04)
    with pytest.raises(MeasureError):
        modelbench.output_edge(voltage, loss[::-1])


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


def test_documents_read_the_offset_option():
    assert modeldoc.offset_option(["modeldoc", "thd", "f", "d", "tt", "--offset3", "-0.002"]) == (
        ["modeldoc", "thd", "f", "d", "tt"], -0.002)
    assert modeldoc.offset_option(["modeldoc", "thd", "f", "d", "tt"])[1] == 0.0
    for garbled in (["--offset3"], ["--offset3", "two"], ["--offset3", "nan"], ["--offset3", "2"]):
        assert modeldoc.offset_option(["modeldoc", "thd", "f", "d", "tt", *garbled])[1] is None
    assert modeldoc.main(["modeldoc", "thd", "f", "d", "tt", "--offset3", "two"]) == 2


def test_documents_name_the_offset_they_ran():
    assert "offset3) is 0 mV, the nominal part" in " ".join(modeldoc.model_note(0.0))
    assert "is -2 mV, a part with an offset" in " ".join(modeldoc.model_note(-0.002))


# instances

def test_instance_without_parameters_ships_the_defaults():
    line = modelbench.instance_line(None)
    assert line.split()[-1] == "palmic_fitted" and "=" not in line


def test_instance_with_parameters_carries_the_device_counts():
    terms = modelbench.instance_line({"io3": 1e-5}).split()[15:]
    assert "io3=1e-05" in terms and "units3_3=72" in terms and "fine3_3=55" in terms


def test_defaults_row_and_model_file_name_the_bench_corner():
    rows = tomllib.loads(Path("signoff/palmic_preamp.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "model_defaults_gain")
    assert row["corners"] == [modelbench.DEFAULTS_CORNER]
    assert modelbench.DEFAULTS_CORNER in Path("model/palmic_preamp.va").read_text().split("\n")[1]
