# clean-clone CI run (.ci/run, empty HOME, 8 cores) on commit f8c17d9: signoff run -j 8 signoff/gm_cell.toml
# verdict: SIGNOFF PASS gm_cell: 5 passed; not applicable: lef, rebuilt, goals, faults

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD of the cell's output for vx 0.1 V peak at 50 kHz about V_pre, bias lines from reference devices: the filter's THD limit held by one cell | at most -40 | -43.766 | dB | fast_hot | -46.136 | -43.766 | met |
