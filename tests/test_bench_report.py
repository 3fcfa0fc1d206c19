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
