import importlib.util
import os

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "bench_report.py")
spec = importlib.util.spec_from_file_location("bench_report", SCRIPT)
bench_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_report)


def test_before_rows_take_their_cpu_line(tmp_path):
    path = tmp_path / "before.txt"
    path.write_text("| INVx1_ASAP7_75t_R | 1 | 160 | 218711 | 31.6 |\nINVx1 cpu 58.60 4.95\n"
                    "| BUFx8_ASAP7_75t_R | 1 | 81 | 144844 | 60.8 |\nBUFx8 cpu 108.58 3.10\n")
    before = bench_report.read_before(str(path))
    assert before["INVx1_ASAP7_75t_R"] == (160, 218711, pytest.approx(63.55))
    assert before["BUFx8_ASAP7_75t_R"][2] == pytest.approx(111.68)


def test_a_before_row_with_no_cpu_line_fails(tmp_path):
    path = tmp_path / "before.txt"
    path.write_text("| INVx1_ASAP7_75t_R | 1 | 160 | 218711 | 31.6 |\n")
    with pytest.raises(SystemExit, match="no CPU line for INVx1_ASAP7_75t_R"):
        bench_report.read_before(str(path))


def test_after_rows_read_the_cpu_column(tmp_path):
    path = tmp_path / "after.md"
    path.write_text("Made by `acsent bench` at commit abc.\n\n| INVx1_ASAP7_75t_R | 1 | 152 | 56177 | 370 | 44.8 | 28.2 |\n"
                    "| all | 1 | 152 | 56177 | 370 | 44.8 | 28.2 |\n")
    head, after = bench_report.read_after(str(path))
    assert head.startswith("Made by") and after == {"INVx1_ASAP7_75t_R": (152, 56177, 44.8)}


def test_a_cell_new_after_stays_out_of_the_compared_totals(tmp_path, monkeypatch, capsys):
    before = tmp_path / "before.txt"
    before.write_text("| INVx1_ASAP7_75t_R | 1 | 160 | 218711 | 31.6 |\nINVx1 cpu 58.60 4.95\n")
    after = tmp_path / "after.md"
    after.write_text("Made by `acsent bench` at commit abc.\n\n| INVx1_ASAP7_75t_R | 1 | 152 | 56177 | 370 | 44.8 | 28.2 |\n"
                     "| FAx1_ASAP7_75t_R | 24 | 1464 | 520670 | 356 | 845.6 | 430.4 |\n")
    monkeypatch.setattr("sys.argv", ["bench_report.py", "--before", str(before), "--before-commit", "559b716",
                                     "--after", str(after)])
    bench_report.main()
    out = capsys.readouterr().out
    assert "| FAx1_ASAP7_75t_R | - | 1464 | - | 520670 | - | 356 | - | 845.6 | - |" in out
    assert "| all but FAx1_ASAP7_75t_R | 160 | 152 | 218711 | 56177 |" in out
    assert "1.1 CPU-minutes before, 0.7 after" in out and "14.8 after for all 2 cells" in out


def test_a_cell_run_before_and_not_after_fails(tmp_path, monkeypatch):
    before = tmp_path / "before.txt"
    before.write_text("| INVx1_ASAP7_75t_R | 1 | 160 | 218711 | 31.6 |\nINVx1 cpu 58.60 4.95\n")
    after = tmp_path / "after.md"
    after.write_text("Made by `acsent bench` at commit abc.\n\n| FAx1_ASAP7_75t_R | 24 | 1464 | 520670 | 356 | 845.6 | 430.4 |\n")
    monkeypatch.setattr("sys.argv", ["bench_report.py", "--before", str(before), "--before-commit", "559b716",
                                     "--after", str(after)])
    with pytest.raises(SystemExit, match="cells run before and not after: INVx1_ASAP7_75t_R"):
        bench_report.main()
