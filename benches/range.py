#!/usr/bin/env python3
"""Crossing against I0, each point reached by continuation from the nominal I0."""
import argparse
import sys

from continuation import ContinuationError, ac_point, open_chain, geometric_points

# The generator's grid: 26 points from 0.4 uA, a quarter octave apart (to 30.4 uA)
GRID = [0.4e-6 * 2 ** (k / 4) for k in range(26)]


def reach(chain, currents):
    """The continuation's state at each current, or the reason it has none."""
    below = sorted((i0 for i0 in currents if i0 < chain.start), reverse=True)
    above = sorted(i0 for i0 in currents if i0 > chain.start)
    states = {i0: chain.state for i0 in currents if i0 == chain.start}
    for name, targets in (("ramp_down", below), ("ramp_up", above)):
        if targets:
            states.update(zip(targets, chain.walk(name, targets)))
    return states


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--declared", type=int, metavar="COUNT",
                        help="COUNT geometric points across the declared range, with the ripple, "
                             "in place of the generator's grid")
    args = parser.parse_args()
    opened = open_chain("range.py")
    if opened is None:
        return 1
    limits, chain = opened
    if args.declared is not None and args.declared < 2:
        print("range.py: error: --declared needs two points at least", file=sys.stderr)
        return 1

    if args.declared:
        currents, prefix = geometric_points(limits["i0_lo"], limits["i0_hi"], args.declared), "point"
    else:
        currents, prefix = GRID, "grid"
    try:
        chain.nominal(limits["i0_nom"])
        states = reach(chain, currents)
    except ContinuationError as error:
        print(f"no point measured: {error}")
        return 0

    # A point that the continuation misses prints its reason and no figure.
    for step, i0 in enumerate(currents):
        try:
            state = states[i0]
            if isinstance(state, ContinuationError):
                raise state
            crossing, ripple = ac_point(chain, f"ac_{step}", state, i0, ripple=bool(args.declared))
        except ContinuationError as error:
            print(f"no {prefix} point {step} at {i0 * 1e6:.4g} uA: {error}")
            continue
        print(f"{prefix}_i0_ua_{step} = {i0 * 1e6:.4f}")
        print(f"{prefix}_f180_khz_{step} = {crossing / 1e3:.4f}")
        if ripple is not None:
            print(f"{prefix}_ripple_db_{step} = {ripple:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
