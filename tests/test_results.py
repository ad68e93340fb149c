import json

from palmic import results


def run_folder(tmp_path, lines):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    items = [{"name": "wake_dc", "status": "pass"}, {"name": "wake_dc_hot", "status": "pass"}]
    (tmp_path / "report.json").write_text(json.dumps({"checks": [{"name": "spec", "items": items}]}))
    return tmp_path


def table_row(text, name):
    return next(line for line in text.split("\n") if line.startswith(f"| {name} |")).split("|")[1:-1]


def test_own_conditions_stay_out_of_the_corner_columns(tmp_path, capsys):
    folder = run_folder(tmp_path, ["wake_dc,tt_1v80_27c,0.5,mV,schematic",
                                   "wake_dc_hot,tt_1v80_27c temp=70 vdd=1.98,1.3,mV,schematic",
                                   "wake_dc_hot,ss_1v62_0c temp=70 vdd=1.62,1.1,mV,schematic"])
    assert results.main(["results", str(folder)]) == 0
    text = capsys.readouterr().out
    assert [cell.strip() for cell in table_row(text, "wake_dc_hot")[2:6]] == ["–", "–", "–", "1.3"]
    assert table_row(text, "wake_dc")[2].strip() == "0.5"


def test_worst_of_samples_and_conditions_either_order(tmp_path, capsys):
    folder = run_folder(tmp_path, ["wake_dc_hot,ss_1v62_0c temp=70 vdd=1.62,1.7,mV,schematic",
                                   "wake_dc_hot,tt_1v80_27c temp=70 vdd=1.98,0.2,mV,schematic"])
    results.main(["results", str(folder)])
    assert table_row(capsys.readouterr().out, "wake_dc_hot")[5].strip() == "1.7"
