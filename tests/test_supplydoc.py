from palmic import supplydoc


def log_text(codes=32, frequencies=("100", "1k")):
    lines = [f"level {code} {0.5 + code * 1e-4:.6f}" for code in range(codes)]
    for code in (0, 31):
        for frequency in frequencies:
            lines.append(f"supply {code} {frequency} out_per_vdd_db -32.1")
            lines.append(f"signal {code} {frequency} out_per_input_db {-6.0 if code == 0 else 40.5}")
    return "\n".join(lines) + "\n"


def write_runs(folder, text):
    for corner in supplydoc.CORNERS:
        run = folder / f"{corner}_1_0"
        run.mkdir()
        (run / "run.log").write_text(text)


def test_document_gives_levels_and_rejection(tmp_path):
    write_runs(tmp_path, log_text())
    output = tmp_path / "out.rst"
    assert supplydoc.main(["supplydoc", str(tmp_path), str(output)]) == 0
    text = output.read_text()
    assert "   31, 0.5031, 0.5031, 0.5031" in text
    assert "tt_1v80_27c, 31, 1 kHz, -32.1, 72.6" in text
    assert "tt_1v80_27c, 0, 100 Hz, -32.1, 26.1" in text


def test_an_unfinished_run_fails(tmp_path):
    write_runs(tmp_path, log_text(codes=30))
    assert supplydoc.main(["supplydoc", str(tmp_path), str(tmp_path / "out.rst")]) == 1


def test_a_missing_run_fails(tmp_path):
    assert supplydoc.main(["supplydoc", str(tmp_path), str(tmp_path / "out.rst")]) == 1
