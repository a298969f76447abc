#!/usr/bin/env python3
"""READY and output settling after PD falls, from the wake-up bench."""

import argparse

import measure

FINAL_WINDOW = 10e-6
TOLERANCE = 0.01


def figures(tone_hz):
    # wake.txt: time pd time ready time iout
    path = measure.signoff_file("wake.txt")
    t, data = measure.read_wrdata(path, ["pd", "ready", "iout"])
    pd, ready, iout = data["pd"], data["ready"], data["iout"]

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

    # Output settling
    # With a tone on iout, the mean over each trailing tone period is judged.
    # The final window must then hold whole periods to average the tone out.
    period = None
    if tone_hz is not None:
        if tone_hz <= 0:
            raise measure.MeasureError(f"tone frequency must be positive, got {tone_hz}")
        cycles = FINAL_WINDOW * tone_hz
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise measure.MeasureError(f"{FINAL_WINDOW * 1e6:g} us is not a whole number "
                                       f"of periods of {tone_hz:g} Hz")
        period = 1 / tone_hz
    settled = measure.settle_time(t, iout, pd_fall, FINAL_WINDOW, TOLERANCE, period)

    return {"ready_us": (ready_rise - pd_fall) * 1e6, "settle_us": (settled - pd_fall) * 1e6}


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone-hz", type=float, help="frequency of a tone carried by iout")
    measure.run_post(figures, parser.parse_args().tone_hz)
