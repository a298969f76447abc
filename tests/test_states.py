import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import states  # noqa: E402


# largest difference between two operating points
def test_difference_of_known_states():
    assert states.largest_difference([1.0, 1.2], [1.0, 1.25]) == pytest.approx(0.05)


@pytest.mark.parametrize("first, second", [([0.3, 1.0, 1.1], [0.3, 1.0, 1.4]), ([0.3, 1.0, 1.4], [0.3, 1.0, 1.1])])
def test_difference_in_both_orders(first, second):
    assert states.largest_difference(first, second) == pytest.approx(0.3)


def test_difference_of_unequal_lists_fails():
    with pytest.raises(states.StateError):
        states.largest_difference([1.0], [1.0, 1.1])


# reading the printed states
def test_read_states():
    text = "state_1 = 1.25\nnoise\nstate_0 = -0.5\n"
    assert states.read_states(text, 2) == [-0.5, 1.25]


@pytest.mark.parametrize("text", ["state_0 = 1.0\n", "state_0 = 1.0\nstate_1 = nan-ish\n", ""])
def test_missing_or_garbled_states_fail(text):
    with pytest.raises(states.StateError):
        states.read_states(text, 2)


SCHEMATIC_CORE = ".subckt core a b\nXgm_a a b gm_cell\nXgm_b a b gm_cell\nXgm_c a b gm_cell\n.ends core\n"


def flat_core():
    nets = " ".join(f"xgm_{cell}_{node}" for cell in "abc" for node in states.CELL_NODES)
    return f".subckt core a b\nX0 a b {nets} sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends core\n"


def test_every_cell_and_the_replica_are_listed():
    names = states.nodes(SCHEMATIC_CORE)
    assert names[:2] == ["xdut.n1", "xdut.n2"]
    assert all(f"xdut.xcore.xgm_{cell}.q" in names for cell in "abc")
    assert "xdut.xbias.rr" in names and len(names) == len(set(names))


def test_an_extracted_core_names_the_cell_nodes_flat():
    names = states.nodes(flat_core())
    assert all(f"xdut.xcore.xgm_{cell}_q" in names for cell in "abc")
    assert len(names) == len(states.nodes(SCHEMATIC_CORE))


# points of the range whose state is checked
LIMITS = {"i0_lo": 0.889e-6, "i0_nom": 4.157e-6, "i0_hi": 12.8e-6}


def test_range_points_at_minus_40_include_10_ua():
    assert states.range_points(-40.0, LIMITS) == {"lo": 0.889e-6, "hi": 12.8e-6, "10ua": 10e-6}


@pytest.mark.parametrize("temperature", [85.0, 27.0, -39.0])
def test_range_points_elsewhere_are_the_ends(temperature):
    assert states.range_points(temperature, LIMITS) == {"lo": 0.889e-6, "hi": 12.8e-6}


class Walker:
    """Stands in for a chain: records each ramp and answers with the targets."""

    start = 4.157e-6

    def __init__(self):
        self.ramps = []

    def walk(self, name, targets):
        self.ramps.append((name, list(targets)))
        return [f"state at {target:g}" for target in targets]


def test_continued_walks_away_from_the_nominal_in_order():
    walker = Walker()
    found = states.continued(walker, {"lo": 0.889e-6, "hi": 12.8e-6, "10ua": 10e-6})
    assert walker.ramps == [("ramp_down", [0.889e-6]), ("ramp_up", [10e-6, 12.8e-6])]
    assert found == {"lo": "state at 8.89e-07", "hi": "state at 1.28e-05", "10ua": "state at 1e-05"}
