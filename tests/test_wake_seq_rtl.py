"""Icarus run of the wake_seq testbench on the RTL, through the sequencer bench."""

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_rtl_testbench(tmp_path, capsys):
    status = logic.main(["--out", str(tmp_path), "--builds", "rtl_default,rtl_3_5"])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert re.findall(r"(?m)^failures = (\d+)$", captured.out) == ["0"], captured.out
    assert len(re.findall(r"(?m)^rtl_(default|3_5) clock_\w+: [1-9]\d* checks, 0 failed", captured.out)) == 4, captured.out
