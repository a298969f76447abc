#!/usr/bin/env python3
"""Settling and tone phase after a power-up from zero."""

import measure

FINAL_WINDOW = 10e-6
TOLERANCE = 0.01
TONE_HZ = 100e3
PHASE_PERIODS = 2


def figures():
    # startup.txt: time pd time iin_ac time iout
    path = measure.signoff_file("startup.txt")
    t, data = measure.read_wrdata(path, ["pd", "iin_ac", "iout"])
    pd, iin, iout = data["pd"], data["iin_ac"], data["iout"]

    # PD falling edge, after its ramp with the supply
    pd_fall = measure.falling_edge(t, pd)

    # settling, tone averaged over each trailing period
    settled = measure.settle_time(t, iout, pd_fall, FINAL_WINDOW, TOLERANCE, 1 / TONE_HZ)

    # The phase is read over the last periods of the same run, so a dead or
    # second state that settles still fails its window.
    phase, gain = measure.phase_gain(t, iin, iout, TONE_HZ, PHASE_PERIODS)
    return {"settle_us": (settled - pd_fall) * 1e6, "phase_deg": phase, "gain_db": gain}


if __name__ == "__main__":
    measure.run_post(figures)
