import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_replica_schematic_is_its_generator_output():
    result = subprocess.run([sys.executable, "scripts/replica_bias_sch.py"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    assert result.stdout == (ROOT / "xschem" / "replica_bias.sch").read_text()


def read_clock(path):
    points = []
    for line in path.read_text().splitlines():
        if line.startswith("+ ") and "{" in line:
            time, level = line[2:].split(" ", 1)
            points.append((float(time), float(level.strip("{}").split("*")[0])))
    return points


def test_clock_is_one_megahertz_with_five_nanosecond_edges(tmp_path):
    output = tmp_path / "clock.inc"
    subprocess.run([sys.executable, "scripts/write_clock.py", "--output", str(output), "--stop", "5e-6"],
                   cwd=ROOT, check=True)
    points = read_clock(output)
    rises = [t for (t, v), (_, v_next) in zip(points, points[1:]) if v == 0 and v_next > 0]
    falls = [t for (t, v), (_, v_next) in zip(points, points[1:]) if v == 1 and v_next < 1]
    assert rises == [pytest.approx(0.25e-6 + k * 1e-6, abs=1e-12) for k in range(5)]
    assert falls == [pytest.approx(0.75e-6 + k * 1e-6, abs=1e-12) for k in range(5)]
    tops = [t for t, v in points if v == 1]
    assert tops[0] - rises[0] == pytest.approx(5e-9, abs=1e-12)
    assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))
