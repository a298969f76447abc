# signoff run -j 8 signoff/caiman_phase.toml, in the clean-clone CI run of 31142c2 (.ci/run, empty HOME)
# verdict: SIGNOFF OPEN caiman_phase (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -180 degree crossing at the lowest I0 of the declared range | at most 70 | 62.558 | kHz | fast_hot temp=-40 | 37.311 | 62.558 | met on the schematic |
| -180 degree crossing at the highest I0 of the declared range | at least 140 | 113.73 | kHz | slow_cold temp=85 | 113.73 | 221.09 | missed on the schematic |
| highest over lowest I0 of the declared range | at most 16 | 14.398 | ratio | typical | 14.398 | 14.398 | met on the schematic |
| magnitude ripple, peak to peak, 1 kHz to 1 MHz, with I0 set for a 100 kHz crossing | at most 1.5 | 0.74403 | dB | fast_hot | 0.16195 | 0.74403 | met on the schematic |
| mismatch spread of the crossing at fixed I0 before trim; 3 sigma of 4% is sigma/mean of 0.01333 | at most 0.01333 | 0.009513 | ratio | typical, sigma/mean of 30 samples | 0.009513 | 0.009513 | met on the schematic |
| THD of a 4 uA-peak, 50 kHz tone on the 10 uA input bias, with I0 set for a 100 kHz crossing | at most -40 | -42.546 | dB | fast_hot | -44.2 | -42.546 | met on the schematic |
| output within 1% of its final value, from PD falling, with I0 set for a 100 kHz crossing | at most 30 | 14.443 | us | fast_hot | 12.216 | 14.443 | met on the schematic |
| READY rising, from PD falling | at most 30 | 23.251 | us | slow_cold | 23.25 | 23.251 | met on the schematic |
| analog supply current in power-down, clock held | at most 200 | 172.47 | nA | fast_hot | 172.47 | 172.47 | met on the schematic |
| power from both supplies, active, with I0 set for a 100 kHz crossing | at most 400 | 345.3 | uW | typical | 345.3 | 345.3 | met on the schematic |
| output DC offset before trim, mismatch | at most 50 | 1050 | nA | typical, sigma of 30 samples | 1050 | 1050 | missed on the schematic (stretch) |
| estimate from the model: .noise of the transistors and the THD limit | at least 50 | 38.71 | dB | fast_hot | 38.71 | 39.23 | missed on the schematic (stretch) |
| phase of the output against the input for a 100 kHz tone, whole circuit in transient, I0 set for a 100 kHz crossing | at least -183, at most -177 | -180.08 | deg | typical | -180.08 | -180.08 | met on the schematic |
| gain of the same 100 kHz tone | at least -0.5, at most 0.5 | -0.21181 | dB | typical | -0.21181 | -0.21181 | met on the schematic |
| crossing after I0 is searched within the declared range for 100 kHz | at least 99.5, at most 100.5 | 99.987 | kHz | slow_cold temp=85 | 99.987 | 99.989 | met on the schematic |
| phase of the 100 kHz tone at every corner, whole circuit in transient, in the state that the wake-up itself reaches | at least -183, at most -177 | -180.09 | deg | fast_hot | -180.09 | -180.05 | met on the schematic |
| least phase margin of the local feedback loops (flipped voltage followers and any regulated cascode) | at least 45 | 55.58 | deg | slow_cold | 55.58 | 56.05 | met on the schematic |
| output within 1% of its final value from PD falling, after both supplies ramped up from zero in 10 us with PD held high and every node starting at zero | at most 30 | 17.377 | us | slow_cold | 12.125 | 17.377 | met on the schematic |
| phase of the 100 kHz tone once settled after that start-up, so that a dead or second state fails | at least -183, at most -177 | -180.08 | deg | fast_hot | -180.08 | -179.93 | met on the schematic |
| crossing from the model against the transistors, at the same corner and I0 | at most 3 | 1.0154 | % | fast_hot | 0.5421 | 1.0154 | met on the schematic |
| failed checks of the self-checking bench and the reset test (an unknown output is a failure) | at most 0 | 0 | count | typical | 0 | 0 | met |
| worst setup or hold slack at the slow library corner, 5% derate | at least 0 | 0.683 | ns | typical | 0.683 | 0.683 | met |
| worst setup or hold slack at the fast library corner, 5% derate | at least 0 | 0.2036 | ns | typical | 0.2036 | 0.2036 | met |
| routing and DRC violations after the stock flow | at most 0 | 0 | count | typical | 0 | 0 | met |
| READY minus the settle time from PD falling: READY rises only once the output has settled | at least 0 | 8.8077 | us | fast_hot | 8.8077 | 11.034 | met on the schematic |
| largest difference of n1 and n2 between operating points started from every state held at 0.3 V and at VDDA - 0.3 V | at most 1 | 0 | mV | typical | 0 | 0 | met on the schematic |
| largest difference of n1 and n2 between that operating point and the state reached by a power-up from zero; the second state sat about 200 mV higher | at most 100 | 39.73 | mV | fast_hot | 14.46 | 39.73 | met on the schematic |
| largest difference of n1 and n2 at both ends of the declared range, and at 10 uA at -40 C, between the DC state that a power-up with the PD preset leads to and the state reached by continuation in I0 from the nominal | at most 3 | 0.04 | mV | fast_hot temp=85 | 0 | 0.04 | met on the schematic |
