#!/usr/bin/env python3
"""Harmonic phasors of the THD budget benches, each referred to the drive of its run."""

import argparse

import numpy as np

import measure

PERIODS = 4
TONES = ("5e3", "50e3", "100e3")
AC_POINTS = ("50e3", "100e3", "200e3")
TEST_NODES = ("n1", "n2", "sum", "b", "c")

# run name, tone, ports after the drive column, drive unit
RUNS = {
    "input": [(f"input_{tone}", tone, ["in_n2", "in_sum", "bias_n1", "bias_n2", "bias_sum", "iout"], "na")
              for tone in TONES],
    "cell": [(f"cell_{cell}_{tone}", tone, ["out", "in"], "mv") for cell in "abc" for tone in TONES]
            + [("cell_b_50e3_half", "50e3", ["out", "in"], "mv")],
    "mirror": [(f"mirror_{port}_{tone}", tone, ["n2", "iout"], "na") for port in "bcs" for tone in TONES],
}
SCALE = {"na": 1e9, "mv": 1e3}


def run_figures(name, tone, ports, unit):
    """Drive amplitude and each port's first two harmonics, phases against the drive."""
    t, data = measure.read_wrdata(measure.signoff_file(f"{name}.txt"), ["drive"] + ports)
    freq = float(tone)
    drive = measure.harmonic_phasors(t, data["drive"], freq, PERIODS, 1)[0]
    if abs(drive) == 0:
        raise measure.MeasureError(f"{name}: no drive at {freq:g} Hz")
    values = {f"{name}_drive_{unit}": abs(drive) * SCALE[unit]}
    for port in ports:
        first, second = measure.harmonic_phasors(t, data[port], freq, PERIODS, 2)
        values[f"{name}_{port}_h1_na"] = abs(first) * 1e9
        values[f"{name}_{port}_h1_deg"] = float(np.degrees(np.angle(first / drive)))
        values[f"{name}_{port}_h2_pa"] = abs(second) * 1e12
        values[f"{name}_{port}_h2_deg"] = float(np.degrees(np.angle(second / drive ** 2)))
    return values


def ac_figures():
    """Transfers at the tones and their second harmonics, from the input and from each test current."""
    values = {}
    sources = [("iin", ["iout", "n1", "n2"])] + [(node, ["iout"]) for node in TEST_NODES]
    for source, vectors in sources:
        f, data = measure.read_wrdata(measure.signoff_file(f"refer_ac_{source}.txt"), vectors,
                                      complex_values=True)
        for point in AC_POINTS:
            hits = np.flatnonzero(np.isclose(f, float(point), rtol=1e-6))
            if len(hits) != 1:
                raise measure.MeasureError(f"refer_ac_{source}.txt holds no point at {point} Hz")
            for vector in vectors:
                value = data[vector][hits[0]]
                if vector == "iout":
                    values[f"ac_{source}_{point}_iout_mag"] = abs(value)
                else:
                    values[f"ac_{source}_{point}_{vector}_mv_per_ua"] = abs(value) * 1e-3
                values[f"ac_{source}_{point}_{vector}_deg"] = float(np.degrees(np.angle(value)))
    return values


def tone_figures():
    """The whole filter's output at each tone, as the thd bench reads it."""
    values = {}
    for tone in TONES[1:]:
        name = f"tone_{tone}"
        t, data = measure.read_wrdata(measure.signoff_file(f"refer_{name}.txt"), ["drive", "iout"])
        freq = float(tone)
        drive = measure.harmonic_phasors(t, data["drive"], freq, PERIODS, 1)[0]
        if abs(drive) == 0:
            raise measure.MeasureError(f"{name}: no drive at {freq:g} Hz")
        first, second = measure.harmonic_phasors(t, data["iout"], freq, PERIODS, 2)
        values[f"{name}_drive_na"] = abs(drive) * 1e9
        values[f"{name}_iout_h1_na"] = abs(first) * 1e9
        values[f"{name}_iout_h1_deg"] = float(np.degrees(np.angle(first / drive)))
        values[f"{name}_iout_h2_pa"] = abs(second) * 1e12
        values[f"{name}_iout_h2_deg"] = float(np.degrees(np.angle(second / drive ** 2)))
        values[f"{name}_thd_db"] = measure.thd(t, data["iout"], freq, PERIODS)
    return values


def figures(kind):
    if kind == "refer":
        return {**ac_figures(), **tone_figures()}
    values = {}
    for run in RUNS[kind]:
        values.update(run_figures(*run))
    return values


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["refer", *RUNS], help="which budget bench wrote the run folder")
    measure.run_post(figures, parser.parse_args().kind)
