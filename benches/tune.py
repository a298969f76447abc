#!/usr/bin/env python3
"""Crossing at both ends of the declared I0 range, each reached by continuation from the nominal I0."""
import sys

from continuation import ContinuationError, ac_point, open_chain


def main():
    opened = open_chain("tune.py")
    if opened is None:
        return 1
    limits, chain = opened
    print(f"i0_span = {limits['i0_hi'] / limits['i0_lo']:.4f}")

    # A failed operating point is a result here: its end prints a reason instead of a figure.
    try:
        chain.nominal(limits["i0_nom"])
    except ContinuationError as error:
        print(f"no figure at either end of the range: {error}")
        return 0
    for end, place in (("lo", "bottom"), ("hi", "top")):
        i0 = limits[f"i0_{end}"]
        try:
            state = chain.walk(f"ramp_{end}", [i0])[0]
            if isinstance(state, ContinuationError):
                raise state
            crossing, _ = ac_point(chain, f"ac_{end}", state, i0)
        except ContinuationError as error:
            print(f"no f180_{end}_khz at the {place} of the range, {i0 * 1e6:.4g} uA: {error}")
            continue
        print(f"f180_{end}_khz = {crossing / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
