"""Model of the all-pass section: analytic responses, fits and garbled simulator output."""
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import fit
from model import section as sec
from model.ngspice import OutputError, read_figures, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))
import fit_model  # noqa: E402


# analytic all-pass
def test_ideal_section_is_the_textbook_all_pass():
    s = sec.ideal(f0=100e3, q=0.7)
    f = np.geomspace(1e3, 1e6, 61)
    h = sec.response(s, f)
    w = 2 * math.pi * f / (2 * math.pi * 100e3)
    s_norm = 1j * w
    expected = (s_norm ** 2 - s_norm / 0.7 + 1) / (s_norm ** 2 + s_norm / 0.7 + 1)
    assert np.max(np.abs(h - expected)) < 1e-6
    assert np.max(np.abs(np.abs(h) - 1)) < 1e-9


def test_phase_and_gain_at_f0():
    s = sec.ideal(f0=100e3)
    h = sec.response(s, [100e3])[0]
    assert abs(abs(h) - 1) < 1e-9
    assert abs(math.degrees(np.angle(h)) - 180) < 1e-4 or abs(math.degrees(np.angle(h)) + 180) < 1e-4
    assert abs(sec.f180(s) - 100e3) < 1.0


def test_group_delay_at_f0_is_4q_over_w0():
    s = sec.ideal(f0=100e3, q=0.7)
    delay = sec.group_delay(s, [100e3])[0]
    assert delay == pytest.approx(4.456e-6, rel=2e-3)
    assert delay == pytest.approx(4 * 0.7 / (2 * math.pi * 100e3), rel=1e-4)


def test_crossing_follows_the_square_root_of_i0():
    s = sec.ideal(f0=100e3)
    cell = replace(s.cell_a, i0=4 * s.cell_a.i0)
    quadrupled = replace(s, cell_a=cell, cell_b=cell, cell_c=cell)
    assert sec.f180(quadrupled) == pytest.approx(200e3, rel=1e-4)


def test_a_wrong_depth_shows_in_the_gain():
    s = sec.ideal()
    half = replace(s, a=sec.Copy(0.25))
    gain_db = 20 * math.log10(abs(sec.response(half, [100e3])[0]))
    assert gain_db == pytest.approx(20 * math.log10(1.5), abs=1e-3)


def test_cascade_crosses_minus_360_at_f0():
    s = sec.ideal(f0=100e3)
    f = np.geomspace(1e3, 1e6, 400)
    phase = sec.unwrapped_phase_deg(sec.cascade_response([s, s], f))
    assert sec.crossing(f, phase, -360) == pytest.approx(100e3, rel=1e-3)


def test_ideal_tone_has_no_distortion_and_curvature_adds_it():
    s = sec.ideal()
    thd, out = sec.tone(s, 4e-6, 50e3, periods=8, settle=4)
    assert thd < -120
    assert np.ptp(out) == pytest.approx(8e-6, rel=1e-2)
    bent = replace(s.cell_a, curvature=(2e-6,))
    thd_bent, _ = sec.tone(replace(s, cell_a=bent, cell_b=bent, cell_c=bent), 4e-6, 50e3, periods=8, settle=4)
    assert -80 < thd_bent < -20


def test_crossing_picks_the_first_fall_either_order():
    f = np.array([1.0, 2.0, 3.0, 4.0])
    assert sec.crossing(f, [-170, -190, -170, -190]) == pytest.approx(math.exp(math.log(1) + 0.5 * math.log(2)))
    assert sec.crossing(f, [-170, -175, -185, -190]) == pytest.approx(math.exp(0.5 * (math.log(2) + math.log(3))))
    with pytest.raises(sec.ModelError):
        sec.crossing(f, [-10, -20, -30, -40])
    with pytest.raises(sec.ModelError):
        sec.crossing(f, [-170, float("nan"), -185, -190])


def test_thd_of_known_harmonics():
    assert sec.thd_db([1.0, 0.01, 0.0]) == pytest.approx(-40.0)
    assert sec.thd_db([2.0, 0.0, 0.02]) == pytest.approx(-40.0)
    with pytest.raises(sec.ModelError):
        sec.harmonics(np.zeros(10), 3)


# fits
def test_cell_fit_recovers_beta_and_vt():
    beta, vt, i0, v_op = 30e-6, 0.7, 4e-6, 1.08
    v = np.linspace(v_op - 0.2, v_op + 0.2, 81)
    current = math.sqrt(i0 * beta) * (v - vt) + 1e-6 * (v - v_op) ** 2
    cell = fit.fit_cell(v, current, v_op, i0)
    assert cell.beta == pytest.approx(beta, rel=1e-9)
    assert cell.vt == pytest.approx(vt, abs=1e-9)
    assert cell.curvature[0] == pytest.approx(1e-6, rel=1e-6)


def test_lag_from_phase():
    tau = 50e-9
    h = 0.5 / (1 + 2j * math.pi * 100e3 * tau)
    copy = fit.lag(0.5 + 0j, h, 100e3)
    assert copy.gain == pytest.approx(0.5)
    assert copy.delay == pytest.approx(tau, rel=1e-9)
    with pytest.raises(sec.ModelError):
        fit.lag(-0.5 + 0j, h, 100e3)


def test_node_fit_recovers_the_lead_branch():
    f = np.geomspace(1e3, 1e7, 81)
    w = 2 * math.pi * f
    c_direct, c_lead, r_lead, g = 5e-12, 20e-12, 4e3, 20e-9
    y = g + 1j * w * (c_direct + c_lead / (1 + 1j * w * r_lead * c_lead))
    node = fit.fit_node(f, y, points=2000)
    assert node.conductance == pytest.approx(g, rel=1e-2)
    assert node.c_direct == pytest.approx(c_direct, rel=2e-2)
    assert node.c_lead == pytest.approx(c_lead, rel=2e-2)
    assert node.r_lead * node.c_lead == pytest.approx(r_lead * c_lead, rel=2e-2)


# simulator output
def test_table_reads_named_columns():
    table = read_table(CASES / "good.txt", ["frequency", "y_re", "y_im"], rows=2)
    assert list(table["y_im"]) == [0.5, 0.4]


@pytest.mark.parametrize("name", ["truncated.txt", "nan.txt", "missing_vector.txt", "no_header.txt", "absent.txt"])
def test_garbled_tables_fail(name):
    with pytest.raises(OutputError):
        read_table(CASES / name, ["frequency", "y_re", "y_im"])


def test_wrong_column_count_fails():
    with pytest.raises(OutputError):
        read_table(CASES / "columns.txt", ["frequency", "y_re", "y_im"])


def test_wrong_row_count_fails():
    with pytest.raises(OutputError):
        read_table(CASES / "good.txt", ["frequency"], rows=3)


def test_figures_must_appear_once_as_numbers():
    assert read_figures("op_v1 = 1.08\nop_v2 = 1.09\n", ["v1", "v2"], prefix="op_") == {"v1": 1.08, "v2": 1.09}
    for text in ("op_v1 = 1.08\nop_v1 = 1.09\n", "op_v2 = 1.0\n", "op_v1 = nan\n", "op_v1 = 1.0.0\n"):
        with pytest.raises(OutputError):
            read_figures(text, ["v1"], prefix="op_")


# the bench's netlists
def cell_file(tmp_path, names):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core a b\n.ends core\n" + "".join(f".subckt {name} a b\n.ends {name}\n" for name in names))
    return path


def test_state_networks_hold_both_nodes_from_the_core(monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = fit_model.state_networks((ROOT / "spice/core.spice").read_text()).splitlines()
    first = {line.split()[0].upper(): line.split()[1:3] for line in lines}
    assert first["XSTATE_R1"] == ["p1", "pc1"] and first["XSTATE_R2"] == ["p2", "pc2"]
    assert sum(nodes == ["pc1", "0"] for nodes in first.values()) == 11
    assert sum(nodes == ["p1", "0"] for name, nodes in first.items() if name.startswith("XSTATE_CP")) == 3
    assert sum(nodes == ["pc2", "0"] for nodes in first.values()) == 5
    assert {"CW_N1", "CW_N2"} <= set(first)


def test_state_networks_take_the_wiring_of_a_drawn_core(monkeypatch):
    monkeypatch.chdir(ROOT)
    cells = """.subckt core n1 n2 vss
X1 n1 c1 vss sky130_fd_pr__res_high_po_0p35 l=4.1
X2 n2 c2 vss sky130_fd_pr__res_high_po_0p35 l=20.6
X3 c1 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 xgm_a_q n1 vss vss sky130_fd_pr__nfet_01v8 l=10 w=3
C1 c1 vss 80f
C2 n1 b_out
+ 24f
C3 c1 c2 2f
.ends core
"""
    lines = fit_model.state_networks(cells).splitlines()
    nodes = {line.split()[0]: line.split()[1:3] for line in lines}
    assert nodes["Xstate_3"] == ["pc1", "0"] and "Xstate_4" not in nodes and "Xstate_5" not in nodes
    assert nodes["Cstate_1"] == ["pc1", "0"] and nodes["Cstate_2"] == ["p1", "0"] and nodes["Cstate_3"] == ["pc1", "pc2"]
    assert "Cstate_2 p1 0 24f" in lines


def test_state_networks_need_both_lead_resistors(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(fit_model.BenchError, match="lead resistors"):
        fit_model.state_networks(".subckt core n1 vss\nX3 c1 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n.ends core\n")


def test_metered_level_keeps_the_supplied_core_apart(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = fit_model.metered(cell_file(tmp_path, ["gm_cell", "sum_mirror", "input_mirror", "replica_bias", "precharge"]))
    assert len(re.findall(r"(?im)^\.subckt core\b", text)) == 1
    assert re.search(r"(?im)^Xcore .* core_metered$", text)
    for meter in ("Vmeter_b", "Vmeter_c", "Vmeter_ia", "Vmeter_ib", "Vmeter_ic", "Vmeter_in", "Vmeter_t"):
        assert len(re.findall(rf"(?m)^{meter} ", text)) == 1


def test_metered_level_needs_the_core_blocks(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(fit_model.BenchError, match="gm_cell, sum_mirror"):
        fit_model.metered(cell_file(tmp_path, ["input_mirror", "replica_bias", "precharge"]))
