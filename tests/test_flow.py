import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

FINAL = """
==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 2

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 0

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 1
"""

ROUTE = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 4,
         "detailedroute__antenna__violating__pins": 9}

SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def corners(slow=(7997.8529, 0.7513), fast=(7999.3890, 0.2361)):
    text = ""
    for name, (setup, hold) in (("slow", slow), ("fast", fast)):
        text += f"\n=====\ncorner {name}\n-----\n  0.75   slack (MET)\n\nsetup slack {setup}\nhold slack {hold}\n"
    return text


def write_run(work, final=FINAL, route=ROUTE, corner_text=None, sdc=SDC):
    folders = {kind: work / kind / run.STAGE for kind in ("reports", "logs", "results")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    (folders["reports"] / "6_finish.rpt").write_text(final)
    (folders["reports"] / "6_finish_corners.rpt").write_text(corners() if corner_text is None else corner_text)
    (folders["logs"] / "5_2_route.json").write_text(json.dumps(route))
    (folders["results"] / "6_final.sdc").write_text(sdc)


def test_known_reports_give_their_figures(tmp_path):
    write_run(tmp_path)
    violations, slacks = run.figures(tmp_path)
    assert violations == 3 + 4 + 2 + 0 + 1
    assert slacks == {"slow": 0.7513, "fast": 0.2361}


def test_negative_slack_stays_negative():
    slacks = run.corner_slacks(corners(slow=(-1.25, 0.5), fast=(3.0, -0.0312)))
    assert slacks == {"slow": -1.25, "fast": -0.0312}


@pytest.mark.parametrize("setup, hold", [(0.4, 2.0), (2.0, 0.4)])
def test_worst_of_setup_and_hold_in_either_order(setup, hold):
    assert run.corner_slacks(corners(slow=(setup, hold)))["slow"] == 0.4


def test_corners_are_not_swapped():
    slacks = run.corner_slacks(corners(slow=(5.0, 1.5), fast=(5.0, 0.2)))
    assert slacks["slow"] == 1.5 and slacks["fast"] == 0.2


def test_missing_corner_section_fails():
    text = corners().split("corner fast")[0]
    with pytest.raises(run.ReportError, match="fast"):
        run.corner_slacks(text)


def test_unconstrained_corner_fails():
    with pytest.raises(run.ReportError, match="constrained"):
        run.corner_slacks(corners(fast=(1e30, 1e30)))


def test_garbled_slack_fails():
    with pytest.raises(run.ReportError):
        run.corner_slacks(corners().replace("hold slack 0.2361", "hold slack nan"))


def test_missing_final_count_fails(tmp_path):
    write_run(tmp_path, final=FINAL.replace("max cap violation count 1", ""))
    with pytest.raises(run.ReportError, match="cap"):
        run.figures(tmp_path)


def test_missing_route_metric_fails(tmp_path):
    write_run(tmp_path, route={"detailedroute__route__drc_errors": 0})
    with pytest.raises(run.ReportError, match="antenna"):
        run.figures(tmp_path)


def test_missing_report_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "reports" / run.STAGE / "6_finish_corners.rpt").unlink()
    with pytest.raises(run.ReportError, match="missing"):
        run.figures(tmp_path)


def test_missing_derate_fails(tmp_path):
    write_run(tmp_path, sdc="set_timing_derate -early 0.9500\n")
    with pytest.raises(run.ReportError, match="late"):
        run.figures(tmp_path)


def test_main_fails_on_a_missing_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "WORK", tmp_path)
    assert run.main(["run.py", "--reports"]) == 1
    assert "missing" in capsys.readouterr().err
