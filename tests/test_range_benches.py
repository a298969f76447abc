"""The range, range-sweep and headroom benches' own logic, without ngspice."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import headroom  # noqa: E402
import range as range_bench  # noqa: E402
from continuation import ContinuationError  # noqa: E402
from range_sweep import SweepError, read_range_sweep  # noqa: E402


# the generator's grid

def test_grid_is_quarter_octaves_from_0_4_ua():
    assert len(range_bench.GRID) == 26
    assert range_bench.GRID[0] == pytest.approx(0.4e-6)
    assert range_bench.GRID[4] == pytest.approx(0.8e-6)
    assert range_bench.GRID[-1] == pytest.approx(0.4e-6 * 2 ** 6.25)


class Walker:
    start = 4e-6
    state = "nominal state"

    def __init__(self):
        self.ramps = []

    def walk(self, name, targets):
        self.ramps.append((name, list(targets)))
        return [f"at {target:g}" for target in targets]


def test_reach_splits_the_points_about_the_nominal():
    walker = Walker()
    states = range_bench.reach(walker, [1e-6, 2e-6, 4e-6, 8e-6, 16e-6])
    assert walker.ramps == [("ramp_down", [2e-6, 1e-6]), ("ramp_up", [8e-6, 16e-6])]
    assert states[4e-6] == "nominal state" and states[1e-6] == "at 1e-06"


# headroom readout

def test_read_headroom():
    log = "noise\nleast headroom: gm_b mrs\nheadroom_mv = -32.5\n"
    assert headroom.read_headroom(log) == (-32.5, "gm_b mrs")


@pytest.mark.parametrize("log", [
    "least headroom: gm_b mrs\n",
    "headroom_mv = 12\n",
    "least headroom: gm_b mrs\nheadroom_mv = twelve\n",
    "least headroom: none\nheadroom_mv = 10000\n",
    "least headroom: a\nheadroom_mv = 1\nleast headroom: b\nheadroom_mv = 2\n",
])
def test_missing_or_garbled_headroom_fails(log):
    with pytest.raises(ContinuationError):
        headroom.read_headroom(log)


@pytest.mark.parametrize("i0, crossing, expected", [
    (4e-6, 50e3, 12.8e-6),      # four times the current, held at the top
    (4e-6, 80e3, 6.25e-6),
    (4e-6, 125e3, 2.56e-6),
    (4e-6, 400e3, 0.889e-6),    # a sixteenth, held at the bottom
])
def test_search_step_follows_the_square_law_within_the_range(i0, crossing, expected):
    assert headroom.next_current(i0, crossing, 0.889e-6, 12.8e-6) == pytest.approx(expected)


# record of make range-sweep

SWEEP = """# make range-sweep: signoff sim ...
typical_temp_-40.0: point_i0_ua_1 = 2.0000
typical_temp_-40.0: point_f180_khz_1 = 80.0
typical_temp_-40.0: point_ripple_db_1 = 0.5
typical_temp_-40.0: point_i0_ua_0 = 1.0000
typical_temp_-40.0: point_f180_khz_0 = 60.0
slow_cold_temp_85.0: point_i0_ua_0 = 1.0000
slow_cold_temp_85.0: point_f180_khz_0 = 40.0
slow_cold_temp_85.0: no point point 1 at 12.8 uA: the ramp from 4.157 uA stopped at 12.1 uA
"""


def write(tmp_path, text):
    path = tmp_path / "range_sweep.txt"
    path.write_text(text)
    return path


def test_read_range_sweep(tmp_path):
    curves = read_range_sweep(write(tmp_path, SWEEP))
    assert curves == {("typical", -40.0): [(1.0, 60.0), (2.0, 80.0)], ("slow_cold", 85.0): [(1.0, 40.0)]}


@pytest.mark.parametrize("change", [
    ("= 80.0", "= eighty"),
    ("= 80.0", "= nan"),
    ("typical_temp_-40.0: point_i0_ua_1 = 2.0000\n", ""),
    ("point_ripple_db_1", "point_gain_db_1"),
    ("slow_cold_temp_85.0: point_i0_ua_0", "slow_cold 85: point_i0_ua_0"),
    ("slow_cold_temp_85.0: point_f180_khz_0 = 40.0\n", ""),
])
def test_garbled_range_sweep_fails(tmp_path, change):
    with pytest.raises(SweepError):
        read_range_sweep(write(tmp_path, SWEEP.replace(*change)))


def test_missing_or_empty_range_sweep_fails(tmp_path):
    with pytest.raises(SweepError):
        read_range_sweep(tmp_path / "none.txt")
    with pytest.raises(SweepError):
        read_range_sweep(write(tmp_path, "# make range-sweep\n"))
