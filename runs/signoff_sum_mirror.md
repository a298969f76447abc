# signoff run -j 8 signoff/sum_mirror.toml, in the clean-clone CI run of 31142c2 (.ci/run, empty HOME)
# verdict: SIGNOFF PASS sum_mirror: 6 passed; not applicable: lef, rebuilt, goals

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the four sum copies of GM_c against its node-2 copy, each ratio's share of the all-pass depth | at least -0.8, at most 0.8 | 0.24223 | % | fast_hot | 0.19304 | 0.24223 | met |
