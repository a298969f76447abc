# make record: signoff run -j 8 signoff/gm_cell.toml, on commit b2790a6
# verdict: SIGNOFF PASS gm_cell: 5 passed; not applicable: lef, rebuilt, goals, faults

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD of the cell's output for vx 0.1 V peak at 50 kHz about V_pre, bias lines from reference devices: the filter's THD limit held by one cell | at most -40 | -41.857 | dB | fast_hot | -43.627 | -41.857 | met |
| least phase margin of the cell's local feedback loops at the lowest, nominal and highest I0, on the extracted cell | at least 45 | 55.33 | deg | slow_cold | 55.33 | 55.67 | met |
