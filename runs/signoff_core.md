# make record: signoff run -j 8 signoff/core.toml, on commit b2790a6
# verdict: SIGNOFF OPEN core (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| magnitude ripple of the output, peak to peak, 1 kHz to 1 MHz, with I0 set for a 100 kHz crossing: the specification's ripple limit, held by the drawn core driven as the macro drives it | at most 1.5 | 1.0189 | dB | slow_cold | 0.6168 | 1.0189 | met |
| centre of the band-pass state on node 2, with I0 searched for the 100 kHz all-pass crossing; the all-pass notch H = 1 - 2 BP needs it on the crossing, and 2% of f0 is the tone rows' 3 degree window | at least 98, at most 102 | 108.83 | kHz | fast_hot | 106.81 | 108.83 | missed |
