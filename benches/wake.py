#!/usr/bin/env python3
"""Wake-up of the whole macro with a 100 kHz tone: READY, settling, the tone and the output's excursion.

One run gives every wake-up figure. The analog level's I0 search runs first in
a deck of its own; the whole macro then wakes from PD falling with that I0, and
post_wake.py reads READY, the settle time on the whole waveform, the tone's phase,
gain and THD over the last periods, and the output's peak and floor from PD falling.
"""

import sys

import measure
import post_wake
import whole_circuit as wc

PD_FALL = 50e-6
# PD falls on a whole microsecond and the clock rises a quarter after, so PD
# falls mid-way between edges; the clock runs five cycles before PD falls.
CLOCK_START = 45.25e-6
# The steady state is fitted over the last FIT_PERIODS periods, which start 25 us
# after PD falls: past READY, and nine time constants 2Q/w0 of the band-pass past
# the precharge's release.
FIT_PERIODS = 3
STOP = PD_FALL + 25e-6 + FIT_PERIODS / wc.TONE_HZ

BODY = f"""* supplies
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}

* PD is held 50 us after the input bias appears, as the pin requires, and falls with a 5 ns edge
Vpd pd 0 PWL(0 {{vddd}} {PD_FALL:g} {{vddd}} {PD_FALL + 5e-9:g} 0)
.param clock_start={CLOCK_START:g}

""" + wc.FIXTURE

CONTROL = f"""save v(pd) v(ready) i(vsrc) i(vout)
tran 20n {STOP:g} 0 50n
let iin_ac = i(vsrc)
let iout = i(vout)
wrdata wake.txt v(pd) v(ready) iin_ac iout"""


def main():
    return wc.bench("wake", "wake: READY, settling and the 100 kHz tone from PD falling, whole macro", BODY, CONTROL,
                    lambda: post_wake.figures(wc.TONE_HZ, FIT_PERIODS), (measure.MeasureError,))


if __name__ == "__main__":
    sys.exit(main())
