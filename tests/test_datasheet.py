import pytest

from palmic import datasheet

TABLE = """Title
=====

Levels
------

.. csv-table::
   :header: Code, Input (mV)

   0, 17.6
   16, 2.03
"""


def write(tmp_path, text):
    path = tmp_path / "doc.rst"
    path.write_text(text)
    return path


def test_table_read_in_order(tmp_path):
    header, rows = datasheet.rst_table(write(tmp_path, TABLE), "Levels")
    assert header == ["Code", "Input (mV)"]
    assert rows == [["0", "17.6"], ["16", "2.03"]]


def test_missing_section_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rst_table(write(tmp_path, TABLE), "Spectra")


def test_short_row_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rst_table(write(tmp_path, TABLE.replace("16, 2.03", "16")))


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rst_table(tmp_path / "none.rst")


def test_fill_replaces_only_its_block():
    text = "a\n.. begin run\nold\n.. end run\nb\n"
    once = datasheet.fill(text, "run", ["new"])
    assert once == "a\n.. begin run\n\nnew\n\n.. end run\nb\n"
    assert datasheet.fill(once, "run", ["new"]) == once


def test_fill_without_markers_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("no markers\n", "run", ["new"])


def test_run_without_values_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path)


def test_garbled_value_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nnoise,tt_1v80_27c,four,uV,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path)


def output_document(codes=32):
    level = "\n".join(f"   {code}, 0.56, 0.52, 0.63" for code in range(codes))
    return (".. csv-table::\n   :header: Code, tt, ss, ff\n\n" + level + "\n\n"
            ".. csv-table::\n   :header: Corner, Code, Frequency, vdd to out, Input-referred rejection\n\n"
            "   tt, 0, 100 Hz, -32.1, 26.0\n")


def test_output_tables_need_every_code(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "OUTPUT", write(tmp_path, output_document(codes=31)))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.output_tables()


def test_output_tables_keep_both_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "OUTPUT", write(tmp_path, output_document()))
    lines = datasheet.output_tables()
    assert "   31, 0.56, 0.52, 0.63" in lines
    assert "   tt, 0, 100 Hz, -32.1, 26.0" in lines


def test_output_tables_fail_without_the_document(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "OUTPUT", tmp_path / "missing.rst")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.output_tables()


def test_conditions_name_processes_and_settings():
    row = {"name": "wake_dc_hot", "corners": ["tt_1v80_27c", "ss_1v62_0c"], "at": {"temp": 70, "vdd": [1.62, 1.98]}}
    assert datasheet.conditions(row) == "tt and ss at 70 C, 1.62 V and 1.98 V"
    row = {"name": "cold", "corners": ["ff_1v98_70c"], "at": {"vdd": 1.62, "temp": [0, 27]}}
    assert datasheet.conditions(row) == "ff at 0 C and 27 C, 1.62 V"


def test_conditions_without_temp_or_vdd_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.conditions({"name": "odd", "at": {"cload": ["1p"]}})


def test_wake_stimulus_read_from_the_deck():
    assert datasheet.wake_stimulus() == "2 kHz tone of 0.5 mV rms at the source, code 31"


def test_wake_stimulus_without_its_lines_fails(tmp_path, monkeypatch):
    deck = tmp_path / "wake_circuit.spice"
    deck.write_text("* wake\n.param code=31\n.param tone=2k amp=1m\n")
    monkeypatch.setattr(datasheet, "WAKE_CIRCUIT", deck)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wake_stimulus()
    monkeypatch.setattr(datasheet, "WAKE_CIRCUIT", tmp_path / "missing.spice")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wake_stimulus()


def test_wake_rows_name_their_stimulus(tmp_path, monkeypatch):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value\nwake_dc,tt_1v80_27c,0.5\nfunction,tt_1v80_27c,0.3\nnoise,tt_1v80_27c,4.1\n")
    (tmp_path / "report.json").write_text(
        '{"checks": [{"name": "spec", "items": [{"name": "wake_dc", "status": "pass"},'
        ' {"name": "function", "status": "pass"}, {"name": "noise", "status": "pass"}]}]}')
    monkeypatch.setattr(datasheet, "rows", lambda: [
        {"name": "wake_dc", "figure": "wake.dc_error_mv", "max": 2.0, "unit": "mV"},
        {"name": "function", "figure": "wake.gain_error_db", "max": 1.0, "unit": "dB"},
        {"name": "noise", "figure": "noise.input_uv", "max": 7.0, "unit": "uV"}])
    lines = datasheet.electrical(tmp_path)
    wake, function, noise = (next(line for line in lines if line.startswith(f'   "{name}"'))
                             for name in ("wake_dc", "function", "noise"))
    assert '"three corners; 2 kHz tone of 0.5 mV rms at the source, code 31"' in wake
    assert '"three corners"' in function and "tone" not in function
    assert '"three corners"' in noise and "tone" not in noise
