"""Tests of the log reading of the sequencer bench."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

RESET = "reset_clock_running"


def test_clean_log():
    assert logic.read_log_file(CASES / "clean.log", RESET) == (9195, 0)


def test_log_with_failures():
    assert logic.read_log_file(CASES / "failures.log", RESET) == (9195, 3)


def test_truncated_log():
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.read_log_file(CASES / "truncated.log", RESET)


def test_missing_log(tmp_path):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.read_log_file(tmp_path / "absent.log", RESET)


def test_empty_log():
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.read_log("", RESET)


def test_summary_without_finish():
    text = (CASES / "clean.log").read_text().rsplit("\n", 2)[0]
    with pytest.raises(logic.BenchError, match=r"no \$finish"):
        logic.read_log(text, RESET)


def test_garbled_line():
    text = (CASES / "clean.log").read_text().replace("CASE clock_stopped checks 304", "CASE clock_stopped checks 3O4")
    with pytest.raises(logic.BenchError, match="not a line of the testbench"):
        logic.read_log(text, RESET)


def test_unexpected_message():
    lines = (CASES / "clean.log").read_text().splitlines()
    lines.insert(3, "VCD warning: something the bench does not print")
    with pytest.raises(logic.BenchError, match="not a line of the testbench"):
        logic.read_log("\n".join(lines), RESET)


def test_failure_lines_against_summary():
    text = (CASES / "failures.log").read_text()
    dropped = "\n".join(line for line in text.splitlines() if "21605.000" not in line)
    with pytest.raises(logic.BenchError, match="3 failures"):
        logic.read_log(dropped, RESET)


def test_missing_case():
    text = "\n".join(line for line in (CASES / "clean.log").read_text().splitlines()
                     if "random_sequence" not in line)
    with pytest.raises(logic.BenchError, match="random_sequence"):
        logic.read_log(text, RESET)


def test_wrong_reset_case():
    with pytest.raises(logic.BenchError, match="reset_clock_unknown"):
        logic.read_log_file(CASES / "clean.log", "reset_clock_unknown")


def test_checks_against_summary():
    text = (CASES / "clean.log").read_text().replace("checks 9195", "checks 9196")
    with pytest.raises(logic.BenchError, match="9196 checks"):
        logic.read_log(text, RESET)


def test_missing_tool(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--out", str(tmp_path / "run"), "--builds", "rtl_default"]) == 1
    captured = capsys.readouterr()
    assert "iverilog is not on PATH" in captured.err
    assert "failures =" not in captured.out


def test_compile_failure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "wake_seq.sv"
    broken.write_text("module wake_seq (input logic clk;\nendmodule\n")
    monkeypatch.setattr(logic, "RTL", ["rtl/wake_clock_gate.sv", str(broken)])
    assert logic.main(["--out", str(tmp_path / "run"), "--builds", "rtl_default"]) == 1
    captured = capsys.readouterr()
    assert "iverilog exited" in captured.err
    assert "failures =" not in captured.out


def test_unknown_build(tmp_path, capsys):
    assert logic.main(["--out", str(tmp_path), "--builds", "rtl_n99"]) == 1
    assert "unknown build rtl_n99" in capsys.readouterr().err


def test_rtl_defaults(tmp_path):
    top = tmp_path / "wake_seq.sv"
    top.write_text("module wake_seq #(\n    parameter int PRECHARGE_CYCLES = 4,\n"
                   "    parameter int READY_CYCLES = 22\n) ();\nendmodule\n")
    assert logic.rtl_defaults(top) == (4, 22)


def test_rtl_defaults_missing(tmp_path):
    top = tmp_path / "wake_seq.sv"
    top.write_text("module wake_seq #(\n    parameter int PRECHARGE_CYCLES = 4\n) ();\nendmodule\n")
    with pytest.raises(logic.BenchError, match="0 defaults of READY_CYCLES"):
        logic.rtl_defaults(top)
    with pytest.raises(logic.BenchError, match="missing"):
        logic.rtl_defaults(tmp_path / "absent.sv")
