# signoff run -j 8 signoff/core.toml, in the clean-clone CI run of 31142c2 (.ci/run, empty HOME)
# verdict: SIGNOFF OPEN core (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| magnitude ripple of the output, peak to peak, 1 kHz to 1 MHz, with I0 set for a 100 kHz crossing: the specification's ripple limit, held by the drawn core driven as the macro drives it | at most 1.5 | 0.74407 | dB | fast_hot | 0.162 | 0.74407 | met |
| centre of the band-pass state on node 2, with I0 searched for the 100 kHz all-pass crossing; the all-pass notch H = 1 - 2 BP needs it on the crossing, and 2% of f0 is the tone rows' 3 degree window | at least 98, at most 102 | 108.26 | kHz | fast_hot | 106.08 | 108.26 | missed |
