#!/usr/bin/env python3
"""Datasheet plots from a sign-off run's folder and the range sweep: phase and magnitude, tuning law, wake-up, and the model's cascade."""
import argparse
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import section as sec  # noqa: E402
from model.ngspice import read_table  # noqa: E402
from range_sweep import SweepError, read_range_sweep  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]


def load_section(path):
    data = json.loads(Path(path).read_text())
    cells = {k: sec.Cell(**{**data[k], "curvature": tuple(data[k]["curvature"])}) for k in ("cell_a", "cell_b", "cell_c")}
    nodes = {k: sec.Node(**data[k]) for k in ("node1", "node2")}
    copies = {k: sec.Copy(**data[k]) for k in ("w", "a", "b", "c_node", "c_sum", "out")}
    return sec.Section(**cells, **nodes, **copies, i_in=data["i_in"])


def with_i0(section, scale):
    cells = {name: replace(getattr(section, name), i0=getattr(section, name).i0 * scale)
             for name in ("cell_a", "cell_b", "cell_c")}
    return replace(section, **cells)


def phase_plot(run, label, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        table = read_table(folder / "analog_ac.txt", ["frequency", "h_re", "h_im"])
        h = table["h_re"] + 1j * table["h_im"]
        top.semilogx(table["frequency"], 20 * np.log10(np.abs(h)), label=f"{corner}, transistors")
        bottom.semilogx(table["frequency"], sec.unwrapped_phase_deg(h), label=f"{corner}, transistors")
        section = load_section(folder / "section.json")
        model = sec.response(section, table["frequency"])
        bottom.semilogx(table["frequency"], sec.unwrapped_phase_deg(model), "k:", linewidth=1)
    bottom.plot([], [], "k:", label="model")
    top.set_ylabel("magnitude (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.axhline(-180, color="grey", linewidth=0.5)
    bottom.legend(fontsize=7)
    top.grid(True, which="both", linewidth=0.3)
    bottom.grid(True, which="both", linewidth=0.3)
    top.set_title(f"i_out/i_in at the nominal I0 ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def tuning_plot(run, label, range_inc, sweep, out):
    text = Path(range_inc).read_text()
    values = {name: float(text.split(f"{name}=")[1].split("u")[0]) for name in ("i0_lo", "i0_nom", "i0_hi")}
    try:
        curves = read_range_sweep(sweep)
    except SweepError as error:
        raise SystemExit(str(error)) from None
    figure, axis = plt.subplots(figsize=(6, 4))
    i0 = np.geomspace(values["i0_lo"], values["i0_hi"], 25)
    colours = {corner: f"C{k}" for k, corner in enumerate(CORNERS)}
    for corner in CORNERS:
        section = load_section(run / "spec" / "model" / corner / "section.json")
        crossing = [sec.f180(with_i0(section, x / values["i0_nom"]), 1e3, 3e6) / 1e3 for x in i0]
        axis.loglog(i0, crossing, ":", color=colours[corner], linewidth=0.8)
    for (corner, temperature), pairs in sorted(curves.items()):
        current, crossing = zip(*pairs)
        axis.loglog(current, crossing, "-" if temperature < 0 else "--", marker=".",
                    color=colours.get(corner, "k"), label=f"{corner}, {temperature:g} C")
    axis.plot([], [], "k:", linewidth=0.8, label="model, corner's own temperature")
    for limit in (70, 140):
        axis.axhline(limit, color="grey", linewidth=0.8)
    axis.axvline(values["i0_nom"], color="grey", linewidth=0.5)
    axis.set_xlabel("I0 (uA)")
    axis.set_ylabel("-180 deg crossing (kHz)")
    axis.legend(fontsize=6)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"tuning law over the declared range, transistors from {Path(sweep).name} ({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def wake_plot(run, label, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        # wake.txt: time pd time ready time iin_ac time iout
        rows = np.loadtxt(run / "spec" / "wake" / corner / "wake.txt")
        if rows.ndim != 2 or rows.shape[1] != 8:
            raise SystemExit(f"{corner}: wake.txt holds {rows.shape} values, expected 8 columns")
        t = rows[:, 0] * 1e6
        bottom.plot(t, rows[:, 7] * 1e6, label=corner, linewidth=0.8)
        if corner == "typical":
            top.plot(t, rows[:, 1], label="PD")
            top.plot(t, rows[:, 3], label="READY")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    bottom.set_ylabel("i_out (uA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(45, t[-1])
    bottom.legend(fontsize=7)
    top.set_title(f"wake-up from PD falling with a 100 kHz tone ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def cascade_plot(run, label, out):
    section = load_section(run / "spec" / "model" / "typical" / "section.json")
    f = np.geomspace(1e3, 1e6, 300)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5))
    one = sec.response(section, f)
    two = sec.cascade_response([section, section], f)
    top.semilogx(f, sec.unwrapped_phase_deg(one), label="one section")
    top.semilogx(f, sec.unwrapped_phase_deg(two), label="two sections in cascade")
    top.set_xlabel("frequency (Hz)")
    top.set_ylabel("phase (deg)")
    top.legend(fontsize=7)
    top.grid(True, which="both", linewidth=0.3)

    thd, record = sec.tone(section, 4e-6, 50e3, periods=256, settle=16, samples=128)
    spectrum = np.abs(np.fft.rfft(record - record.mean())) * 2 / len(record)
    frequency = np.arange(len(spectrum)) * 50e3 / 256
    bottom.semilogy(frequency[1:] / 1e3, spectrum[1:] + 1e-15, linewidth=0.6)
    bottom.set_xlim(0, 500)
    bottom.set_xlabel("frequency (kHz)")
    bottom.set_ylabel("output (A peak)")
    bottom.set_title(f"model, 4 uA 50 kHz tone over 256 periods: THD {thd:.1f} dB", fontsize=8)
    top.set_title(f"model at typical ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/caiman_phase")
    parser.add_argument("--label", required=True, help="the run that made the figures, printed on each plot")
    parser.add_argument("--sweep", default="runs/range_sweep.txt", help="the record of make range-sweep")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    phase_plot(run, args.label, out / "datasheet_phase.png")
    tuning_plot(run, args.label, "benches/i0_range.inc", args.sweep, out / "datasheet_tuning.png")
    wake_plot(run, args.label, out / "datasheet_wake.png")
    cascade_plot(run, args.label, out / "datasheet_model.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
