# make record: signoff run -j 8 signoff/sum_mirror.toml, on commit b2790a6
# verdict: SIGNOFF PASS sum_mirror: 6 passed; not applicable: lef, rebuilt, goals

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the four sum copies of GM_c against its node-2 copy, each ratio's share of the all-pass depth | at least -0.8, at most 0.8 | 0.24501 | % | fast_hot | 0.19358 | 0.24501 | met |
