#!/usr/bin/env python3
"""Settling and tone phase after a power-up from zero."""

import measure

TOLERANCE = 0.01
TONE_HZ = 100e3
HARMONICS = 5
PERIODS = 2
MEAN_WINDOW = 10e-6


def figures():
    # startup.txt: time pd time iin_ac time iout
    path = measure.signoff_file("startup.txt")
    t, data = measure.read_wrdata(path, ["pd", "iin_ac", "iout"])
    pd, iin, iout = data["pd"], data["iin_ac"], data["iout"]

    # PD falling edge, after its ramp with the supply
    pd_fall = measure.falling_edge(t, pd)

    # settling onto the steady state, a mean and five harmonics fitted over the last periods
    settled, residual = measure.periodic_settle_time(t, iout, pd_fall, TONE_HZ, PERIODS,
                                                     HARMONICS, TOLERANCE)

    # The phase is read over the same last periods, so a dead or second state
    # that settles still fails its window.
    phase, gain = measure.phase_gain(t, iin, iout, TONE_HZ, PERIODS)

    # trailing-mean settling, the older figure, kept beside the new one for comparison
    settled_mean = measure.settle_time(t, iout, pd_fall, MEAN_WINDOW, TOLERANCE, 1 / TONE_HZ)
    return {"settle_us": (settled - pd_fall) * 1e6, "fit_residual_pct": residual * 100,
            "phase_deg": phase, "gain_db": gain, "settle_mean_us": (settled_mean - pd_fall) * 1e6}


if __name__ == "__main__":
    measure.run_post(figures)
