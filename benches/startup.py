#!/usr/bin/env python3
"""Start-up of the whole macro from zero: both supplies ramp with every node at zero, PD falls 50 us later.

The analog level's I0 search runs first in a deck of its own; the whole macro
then powers up with uic, so no operating point presets the replica filter, and
post_startup.py reads the settling and the tone's phase from PD falling.
"""

import sys

import measure
import post_startup
import whole_circuit as wc

PD_FALL = 60e-6
# The clock starts once the digital supply is up and runs five cycles before PD falls.
CLOCK_START = 55.25e-6
STOP = 110e-6

BODY = f"""* both supplies ramp over 10 us
Vdda vdda 0 PWL(0 0 10u {{vdd}})
Vddd vddd 0 PWL(0 0 10u {{vddd}})

* PD follows the digital supply up, is held 50 us, then falls with a 5 ns edge
Vpd pd 0 PWL(0 0 10u {{vddd}} {PD_FALL:g} {{vddd}} {PD_FALL + 5e-9:g} 0)
.param clock_start={CLOCK_START:g}

""" + wc.FIXTURE

# uic skips the operating point, so the replica filter starts empty
CONTROL = f"""save v(pd) i(vsrc) i(vout)
tran 20n {STOP:g} 0 50n uic
let iin_ac = i(vsrc)
let iout = i(vout)
wrdata startup.txt v(pd) iin_ac iout"""


def main():
    return wc.bench("startup", "startup: power-up from zero, then PD falling, whole macro", BODY, CONTROL,
                    post_startup.figures, (measure.MeasureError,))


if __name__ == "__main__":
    sys.exit(main())
