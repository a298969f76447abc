#!/usr/bin/env python3
"""READY, output settling, the tone and its THD after PD falls, from the wake-up bench."""

import argparse

import measure

TOLERANCE = 0.01
HARMONICS = 5
MEAN_WINDOW = 10e-6


def figures(tone_hz, periods):
    # wake.txt: time pd time ready time iin_ac time iout
    path = measure.signoff_file("wake.txt")
    t, data = measure.read_wrdata(path, ["pd", "ready", "iin_ac", "iout"])
    pd, ready, iin, iout = data["pd"], data["ready"], data["iin_ac"], data["iout"]

    # PD edge
    pd_high = pd.max()
    pd_fall = measure.falling_edge(t, pd)

    # READY edge
    # A READY stuck low would put half of its high level in the noise, so we
    # require it to reach half of the PD level before trusting the edge.
    ready_high = ready[t >= pd_fall].max()
    if ready_high < pd_high / 2:
        raise measure.MeasureError(f"ready peaks at {ready_high:.4g}, below half of "
                                   f"the pd level {pd_high:.4g}")
    ready_rise = measure.first_crossing(t, ready, ready_high / 2, pd_fall)

    # settling onto the steady state
    settled, residual = measure.periodic_settle_time(t, iout, pd_fall, tone_hz, periods,
                                                     HARMONICS, TOLERANCE)

    # tone over the fit window
    phase, gain = measure.phase_gain(t, iin, iout, tone_hz, periods)
    tone_thd = measure.thd(t, iout, tone_hz, periods, HARMONICS)

    # output excursion
    floor, peak = measure.extremes(t, iout, pd_fall)

    # trailing-mean settling
    # This older figure is kept beside the new one for comparison. Its final
    # window must hold whole periods so that the tone averages out.
    cycles = MEAN_WINDOW * tone_hz
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise measure.MeasureError(f"{MEAN_WINDOW * 1e6:g} us is not a whole number "
                                   f"of periods of {tone_hz:g} Hz")
    settled_mean = measure.settle_time(t, iout, pd_fall, MEAN_WINDOW, TOLERANCE, 1 / tone_hz)

    ready_us = (ready_rise - pd_fall) * 1e6
    settle_us = (settled - pd_fall) * 1e6
    return {
        "ready_us": ready_us,
        "settle_us": settle_us,
        "fit_residual_pct": residual * 100,
        "order_us": ready_us - settle_us,
        "phase_deg": phase,
        "gain_db": gain,
        "tone_thd_db": tone_thd,
        "peak_ua": peak * 1e6,
        "floor_ua": floor * 1e6,
        "settle_mean_us": (settled_mean - pd_fall) * 1e6,
    }


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone-hz", type=float, required=True,
                        help="frequency of the tone carried by iin_ac and iout")
    parser.add_argument("--periods", type=int, default=3,
                        help="whole tone periods at the end of the record for the steady-state fit")
    arguments = parser.parse_args()
    measure.run_post(figures, arguments.tone_hz, arguments.periods)
