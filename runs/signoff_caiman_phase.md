# make record: signoff run -j 8 signoff/caiman_phase.toml, on commit b2790a6
# verdict: SIGNOFF OPEN caiman_phase (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -180 degree crossing at the lowest I0 of the declared range | at most 70 | 62.122 | kHz | fast_hot temp=-40 | 38.176 | 62.122 | met on the schematic |
| -180 degree crossing at the highest I0 of the declared range | at least 140 | 116.06 | kHz | slow_cold temp=85 | 116.06 | 222.12 | missed on the schematic |
| highest over lowest I0 of the declared range | at most 16 | 14.398 | ratio | typical | 14.398 | 14.398 | met on the schematic |
| magnitude ripple, peak to peak, 1 kHz to 1 MHz, with I0 set for a 100 kHz crossing | at most 1.5 | 0.96119 | dB | slow_cold | 0.59295 | 0.96119 | met on the schematic |
| mismatch spread of the crossing at fixed I0 before trim; 3 sigma of 4% is sigma/mean of 0.01333 | at most 0.01333 | 0.0095026 | ratio | typical, sigma/mean of 30 samples | 0.0095026 | 0.0095026 | met on the schematic |
| THD of a 4 uA-peak, 50 kHz tone on the 10 uA input bias, with I0 set for a 100 kHz crossing | at most -40 | -44.91 | dB | fast_hot | -47.663 | -44.91 | met on the schematic |
| output within 1% of its final value, from PD falling, with I0 set for a 100 kHz crossing | at most 30 | 14.634 | us | fast_hot | 11.059 | 14.634 | met on the schematic |
| READY rising, from PD falling | at most 30 | 23.251 | us | slow_cold | 23.25 | 23.251 | met on the schematic |
| analog supply current in power-down, clock held | at most 200 | 176.98 | nA | fast_hot | 176.98 | 176.98 | met on the schematic |
| power from both supplies, active, with I0 set for a 100 kHz crossing | at most 400 | 337.94 | uW | typical | 337.94 | 337.94 | met on the schematic |
| output DC offset before trim, mismatch | at most 50 | 1196.8 | nA | typical, sigma of 30 samples | 1196.8 | 1196.8 | missed on the schematic (stretch) |
| estimate from the model: .noise of the transistors and the THD limit | at least 50 | 38.71 | dB | fast_hot | 38.71 | 39.17 | missed on the schematic (stretch) |
| phase of the output against the input for a 100 kHz tone, whole circuit in transient, I0 set for a 100 kHz crossing | at least -183, at most -177 | -180.15 | deg | typical | -180.15 | -180.15 | met on the schematic |
| gain of the same 100 kHz tone | at least -0.5, at most 0.5 | -0.072438 | dB | typical | -0.072438 | -0.072438 | met on the schematic |
| crossing after I0 is searched within the declared range for 100 kHz | at least 99.5, at most 100.5 | 99.988 | kHz | typical temp=85 | 99.988 | 99.99 | met on the schematic |
| phase of the 100 kHz tone at every corner, whole circuit in transient, in the state that the wake-up itself reaches | at least -183, at most -177 | -180.17 | deg | fast_hot | -180.17 | -180.14 | met on the schematic |
| least phase margin of the local feedback loops (flipped voltage followers and any regulated cascode) | at least 45 | 55.46 | deg | slow_cold | 55.46 | 55.83 | met on the schematic |
| output within 1% of its final value from PD falling, after both supplies ramped up from zero in 10 us with PD held high and every node starting at zero | at most 30 | 19.969 | us | slow_cold | 12.846 | 19.969 | met on the schematic |
| phase of the 100 kHz tone once settled after that start-up, so that a dead or second state fails | at least -183, at most -177 | -180.18 | deg | slow_cold | -180.18 | -180.14 | met on the schematic |
| crossing from the model against the transistors, at the same corner and I0 | at most 3 | 0.9209 | % | fast_hot | 0.5762 | 0.9209 | met on the schematic |
| failed checks of the self-checking bench and the reset test (an unknown output is a failure) | at most 0 | 0 | count | typical | 0 | 0 | met |
| worst setup or hold slack at the slow library corner, 5% derate | at least 0 | 0.683 | ns | typical | 0.683 | 0.683 | met |
| worst setup or hold slack at the fast library corner, 5% derate | at least 0 | 0.2036 | ns | typical | 0.2036 | 0.2036 | met |
| routing and DRC violations after the stock flow | at most 0 | 0 | count | typical | 0 | 0 | met |
| READY minus the settle time from PD falling: READY rises only once the output has settled | at least 0 | 8.6164 | us | fast_hot | 8.6164 | 12.192 | met on the schematic |
| THD of the 4 uA-peak, 50 kHz tone with I0 set for a 100 kHz crossing, at both ends of the supply and of the temperature range on each corner | at most -40 | -41.029 | dB | slow_cold temp=85 vdd=1.7 | -49.784 | -41.029 | met on the schematic |
| largest difference of n1 and n2 between operating points started from every state held at 0.3 V and at VDDA - 0.3 V | at most 1 | 0 | mV | typical | 0 | 0 | met on the schematic |
| largest difference of n1 and n2 between that operating point and the state reached by a power-up from zero; the second state sat about 200 mV higher | at most 100 | 39.13 | mV | fast_hot | 14.28 | 39.13 | met on the schematic |
| largest difference of n1 and n2 at both ends of the declared range, and at 10 uA at -40 C, between the DC state that a power-up with the PD preset leads to and the state reached by continuation in I0 from the nominal | at most 3 | 0.05 | mV | fast_hot temp=85 | 0 | 0.05 | met on the schematic |
