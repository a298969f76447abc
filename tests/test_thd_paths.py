"""Tests of benches/post_thd_paths.py and benches/thd_paths.py."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import thd_paths  # noqa: E402
import post_thd_paths  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_columns(path, t, *vectors):
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e")


def tone_record(freq, drive, phase, gain, gain_deg, second, second_deg, stop_periods=6):
    """Drive and one port: port = gain * drive + second * drive^2 term, phases against the drive."""
    t = np.linspace(0, stop_periods / freq, 6001)
    w = 2 * np.pi * freq * t
    x = drive * np.cos(w + phase)
    y = (3e-6 + gain * drive * np.cos(w + phase + np.radians(gain_deg))
         + second * drive ** 2 * np.cos(2 * (w + phase) + np.radians(second_deg)))
    return t, x, y


# post_thd_paths

@pytest.mark.parametrize("gain, gain_deg, expected_deg", [(10e-6, 20, 20), (-10e-6, 20, -160)])
def test_run_figures_cell(tmp_path, monkeypatch, gain, gain_deg, expected_deg):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, x, y = tone_record(50e3, 0.1, 0.7, gain, gain_deg, 3e-7, -60)
    write_columns(tmp_path / "cell_b_50e3.txt", t, x, y, 0.01 * y)
    values = post_thd_paths.run_figures("cell_b_50e3", "50e3", ["out", "in"], "mv")
    assert values["cell_b_50e3_drive_mv"] == pytest.approx(100, rel=1e-4)
    assert values["cell_b_50e3_out_h1_na"] == pytest.approx(1000, rel=1e-4)
    assert values["cell_b_50e3_out_h1_deg"] == pytest.approx(expected_deg, abs=0.01)
    assert values["cell_b_50e3_out_h2_pa"] == pytest.approx(3000, rel=1e-4)
    assert values["cell_b_50e3_out_h2_deg"] == pytest.approx(-60, abs=0.01)
    assert values["cell_b_50e3_in_h2_pa"] == pytest.approx(30, rel=1e-4)


def test_run_figures_current_drive(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, x, y = tone_record(100e3, 4e-6, -1.2, 2.0, 180, 500.0, 45)
    write_columns(tmp_path / "mirror_s_100e3.txt", t, x, y, y)
    values = post_thd_paths.run_figures("mirror_s_100e3", "100e3", ["n2", "iout"], "na")
    assert values["mirror_s_100e3_drive_na"] == pytest.approx(4000, rel=1e-4)
    assert values["mirror_s_100e3_iout_h1_na"] == pytest.approx(8000, rel=1e-4)
    assert abs(values["mirror_s_100e3_iout_h1_deg"]) == pytest.approx(180, abs=0.01)
    assert values["mirror_s_100e3_iout_h2_pa"] == pytest.approx(500 * 16e-12 * 1e12, rel=1e-4)
    assert values["mirror_s_100e3_iout_h2_deg"] == pytest.approx(45, abs=0.01)


def test_run_figures_rejects_bad_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="cannot read"):
        post_thd_paths.run_figures("cell_a_5e3", "5e3", ["out", "in"], "mv")
    t, x, y = tone_record(50e3, 0.1, 0, 1e-5, 0, 0, 0)
    write_columns(tmp_path / "cell_a_50e3.txt", t, x, y)
    with pytest.raises(MeasureError, match="columns"):
        post_thd_paths.run_figures("cell_a_50e3", "50e3", ["out", "in"], "mv")
    write_columns(tmp_path / "cell_a_50e3.txt", t, 0 * x, y, y)
    with pytest.raises(MeasureError, match="no drive"):
        post_thd_paths.run_figures("cell_a_50e3", "50e3", ["out", "in"], "mv")


def write_ac(path, points, *vectors):
    rows = []
    for index, f in enumerate(points):
        row = []
        for vector in vectors:
            row += [f, vector[index].real, vector[index].imag]
        rows.append(row)
    np.savetxt(path, np.array(rows), fmt="% .10e")


def test_ac_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    points = [50e3, 100e3, 150e3, 200e3]
    ones = np.ones(4, dtype=complex)
    write_ac(tmp_path / "refer_ac_iin.txt", points, ones * -1j, ones * 2e4 * np.exp(-1j * np.pi / 4), ones)
    for node in post_thd_paths.TEST_NODES:
        write_ac(tmp_path / f"refer_ac_{node}.txt", points, np.array([1, -8, 3, 2j]))
    values = post_thd_paths.ac_figures()
    assert values["ac_iin_50e3_iout_mag"] == pytest.approx(1.0)
    assert values["ac_iin_50e3_iout_deg"] == pytest.approx(-90)
    assert values["ac_iin_100e3_n1_mv_per_ua"] == pytest.approx(20.0)
    assert values["ac_iin_100e3_n1_deg"] == pytest.approx(-45)
    assert values["ac_n2_100e3_iout_mag"] == pytest.approx(8.0)
    assert abs(values["ac_n2_100e3_iout_deg"]) == pytest.approx(180)
    assert values["ac_c_200e3_iout_deg"] == pytest.approx(90)

    write_ac(tmp_path / "refer_ac_sum.txt", points[:3], np.array([1, -8, 3]))
    with pytest.raises(MeasureError, match="200e3"):
        post_thd_paths.ac_figures()


def test_post_thd_paths_command_fails_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_thd_paths.py"), "mirror"],
                            cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


# budget

def neutral():
    """Figures of a budget with unit gains and no harmonics anywhere."""
    values = {"i0_ua": 4.0}
    for kind, runs in post_thd_paths.RUNS.items():
        for run, tone, ports, unit in runs:
            values[f"{run}_drive_{unit}"] = 100.0 if unit == "mv" else 1000.0
            for port in ports:
                values.update({f"{run}_{port}_h1_na": 1000.0, f"{run}_{port}_h1_deg": 0.0,
                               f"{run}_{port}_h2_pa": 0.0, f"{run}_{port}_h2_deg": 0.0})
    for point in post_thd_paths.AC_POINTS:
        values.update({f"ac_iin_{point}_iout_mag": 1.0, f"ac_iin_{point}_iout_deg": 0.0})
        for state in ("n1", "n2"):
            values.update({f"ac_iin_{point}_{state}_mv_per_ua": 25.0, f"ac_iin_{point}_{state}_deg": -40.0})
        for node in post_thd_paths.TEST_NODES:
            values.update({f"ac_{node}_{point}_iout_mag": 2.0, f"ac_{node}_{point}_iout_deg": 0.0})
    for tone in ("50e3", "100e3"):
        values.update({f"tone_{tone}_drive_na": 4000.0, f"tone_{tone}_iout_h2_pa": 40000.0,
                       f"tone_{tone}_iout_h2_deg": -60.0})
    return values


def row(rows, name):
    return next(value for path, _, value in rows if path == name)


def test_budget_refers_a_cell():
    values = neutral()
    values.update({"cell_b_50e3_out_h2_pa": 3000.0, "cell_b_50e3_out_h2_deg": 30.0,
                   "ac_b_100e3_iout_mag": 8.0, "ac_b_100e3_iout_deg": 180.0})
    rows, whole, fundamental = thd_paths.budget(values, values, "50e3")

    # 3e-7 A/V^2 at 30 deg, state 0.1 V at -40 deg, 8 at 180 deg: 24 nA at 130 deg
    value = row(rows, "GM_b output")
    assert abs(value) == pytest.approx(24e-9, rel=1e-6)
    assert np.degrees(np.angle(value)) == pytest.approx(130, abs=1e-6)
    assert sum(abs(v) for p, _, v in rows if p != "GM_b output") == pytest.approx(0, abs=1e-15)
    assert abs(whole) == pytest.approx(40e-9) and np.degrees(np.angle(whole)) == pytest.approx(-60)
    assert fundamental == pytest.approx(4e-6)
    assert thd_paths.dbc(value, fundamental) == pytest.approx(20 * np.log10(24e-9 / 4e-6))


def test_budget_sign_and_square_law():
    values = neutral()
    values.update({"input_100e3_in_n2_h2_pa": 1000.0, "ac_n2_200e3_iout_mag": 8.0})
    first = row(thd_paths.budget(values, values, "100e3")[0], "input mirror, node-2 copy")
    values["ac_n2_200e3_iout_deg"] = 180.0
    flipped = row(thd_paths.budget(values, values, "100e3")[0], "input mirror, node-2 copy")
    assert flipped == pytest.approx(-first)

    # the same harmonic for twice the bench drive is a quarter of the curvature
    values["input_100e3_drive_na"] = 2000.0
    quarter = row(thd_paths.budget(values, values, "100e3")[0], "input mirror, node-2 copy")
    assert quarter == pytest.approx(-first / 4)
    assert abs(first) == pytest.approx(1e-9 / 1e-12 * 16e-12 * 8)


def test_budget_takes_the_output_copy_out_of_the_sum_copies():
    values = neutral()
    values.update({"mirror_s_50e3_iout_h1_na": 2000.0, "mirror_s_50e3_iout_h1_deg": 180.0,
                   "mirror_s_50e3_iout_h2_pa": 4000.0,
                   "mirror_c_50e3_iout_h1_na": 8000.0, "mirror_c_50e3_iout_h2_pa": 64000.0})
    rows = thd_paths.budget(values, values, "50e3")[0]
    assert abs(row(rows, "GM_c sum copies")) == pytest.approx(0, abs=1e-18)
    assert abs(row(rows, "output copy")) > 0

    values["mirror_c_50e3_iout_h2_pa"] = 128000.0
    rows = thd_paths.budget(values, values, "50e3")[0]
    assert abs(row(rows, "GM_c sum copies")) > 0


def test_budget_failures():
    values = neutral()
    with pytest.raises(MeasureError, match="no budget"):
        thd_paths.budget(values, values, "5e3")
    del values["ac_sum_50e3_iout_deg"]
    with pytest.raises(MeasureError, match="ac_sum_50e3_iout_deg"):
        thd_paths.budget(values, values, "50e3")
    values = neutral()
    values["cell_a_50e3_drive_mv"] = 0.0
    with pytest.raises(MeasureError, match="no drive"):
        thd_paths.budget(values, values, "50e3")
