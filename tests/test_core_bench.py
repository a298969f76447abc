"""Tests of the core bench's deck, without ngspice."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import core  # noqa: E402
import whole_circuit as wc  # noqa: E402


def needs_netlists():
    for name in core.FIXTURE_BLOCKS:
        if not (ROOT / f"build/xschem/{name}.spice").is_file():
            pytest.fail(f"build/xschem/{name}.spice is missing, run make netlists first")


def test_fixture_block_is_a_subcircuit():
    needs_netlists()
    text = core.fixture_block("precharge")
    assert re.search(r"(?m)^\.subckt precharge ", text) and re.search(r"(?m)^\.ends", text)
    assert not re.search(r"(?m)^\.end\s*$", text)


def test_deck_holds_the_core_and_its_fixture(tmp_path):
    needs_netlists()
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt core " + " ".join(["p"] * 19) + "\n.ends core\n")
    text = core.deck(tmp_path / "header.spice", cells)
    assert text.startswith("* core:")
    assert {"core", "caiman_analog", *core.FIXTURE_BLOCKS} <= wc.subcircuits(text)
    assert core.ANALOG_INCLUDE not in text
    assert str(ROOT / "benches/i0_range.inc") in text


def test_deck_refuses_a_fixture_block_from_the_cells(tmp_path):
    needs_netlists()
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt core a\n.ends core\n.subckt precharge a\n.ends precharge\n")
    with pytest.raises(wc.BenchError, match="fixture block"):
        core.deck(tmp_path / "header.spice", cells)


def test_deck_needs_the_core(tmp_path):
    needs_netlists()
    cells = tmp_path / "cells.spice"
    cells.write_text("* nothing\n")
    with pytest.raises(wc.BenchError, match="no subcircuit for core"):
        core.deck(tmp_path / "header.spice", cells)
