# caiman_phase

caiman_phase is a tunable second-order current-mode all-pass phase shifter, built as a hard
macro for a resonant-sensor interface on SKY130. It takes the pick-off current of a 100 kHz
MEMS resonator and shifts its phase so that it lines up with the synchronous demodulator.
The tuning current I0 places the −180° crossing at 100 kHz, with flat magnitude, and a
power-down pin with a defined wake-up stops it between measurements.

The transfer is H(s) = (s²τ² − sτ/Q + 1)/(s²τ² + sτ/Q + 1) with Q = 0.7, formed as the
input minus twice a band-pass current. The band-pass is a square-root-domain state-space
filter: each state is a grounded MIM capacitor voltage, read by an expander nfet and fed to
a geometric-mean cell built from flipped voltage followers, whose I_x compressor is an
exact copy of the expander. Each cell returns g·(V − V_T) with g = sqrt(I0·β), so f0
follows sqrt(I0).

```
            IIN (10 uA bias + signal, from 1 MOhm || 2 pF)
             |
     +-------+--------+-------------------------------+
     | input_mirror   |  w = 1/4 into node 2,         |
     | (diode + copies)  1/2 into the sum             |
     +---+--------+---+                               |
         |        |                                   |
         |   n2 --+-- C2 --+    GM_a: V2 -> n1 (sink) |
         |        |        |    GM_b: V1 -> n2 (source)
         |   n1 --+-- C1 --+    GM_c: V2 -> n2 (damping) and 4 copies to the sum
         |                                            |
     +---+------------------+   +------------------+  |
     | core: gm_a gm_b gm_c |   | replica_bias:    |  |
     | sum_mirror           |<--| I0 copies, I_T,  |  |
     +----------+-----------+   | I_S, vpre, biases|  |
                | sum (half scale)                 |  |
                +--> IOUT (1:2) into the demodulator's diode nfet
     precharge: ties C1, C2 to vpre while pre is high
     wake_seq (sky130_fd_sc_hd): PD synchroniser, precharge counter, READY, clock gate
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| IIN | in | signal current on a 10 µA bias, from a 1 MΩ ∥ 2 pF source |
| I0 | in | tuning current within the declared range (`benches/i0_range.inc`), set for a 100 kHz crossing at the operating temperature and supply, since a held I0 moves the crossing (datasheet, "Operating conditions") |
| IOUT | out | output current into the demodulator's diode-connected nfet_01v8 |
| PD | in | power-down, active high, asynchronous; held high for 50 µs after the input bias appears |
| CLK | in | 1 MHz clock of the sequencer |
| READY | out | high once the output has settled after PD falls (a count of 22 clock cycles after the synchroniser's two; the precharge ends after 4) |
| VDDA, VDDD, VSS | supply | 1.7 V to 1.9 V analog and digital supplies, one ground |

## Results

The figures below are from `make record` on commit b2790a6 (`signoff run -j 8` of every
configuration), whose tables are kept in `runs/signoff_caiman_phase.md`,
`runs/signoff_core.md`, `runs/signoff_gm_cell.md` and `runs/signoff_sum_mirror.md`. The
clean-clone CI run of 1bcf113, which adds only records, documents, comments and the plot
target's install of matplotlib to it, gave the same four tables (`.ci/run` with an empty
HOME, exit 0 in 23 min 22 s on 8 cores). The datasheet, `doc/datasheet.rst`, gives the
same figures for an integrator. Every row of `signoff/caiman_phase.toml` simulates the
whole circuit with the core (the three cells, `sum_mirror`, C1 and C2 with their lead resistors) from its extracted
layout (capacitance only) and the other blocks from their schematics, with junction areas
and estimated wire loads between the blocks. signoff's table calls these figures "on the
schematic", because part of the circuit is still schematic. Each bench that needs f0 =
100 kHz searches I0 for it within the declared range, and the range benches reach each end
of the range by continuation in I0 from a converged operating point. Rows that are not met
stand in `signoff/pending` with their reasons and best figures.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| crossing at the lowest I0 | ≤ 70 kHz | 55.1 kHz (−40 °C) | 62.1 kHz (fast_hot, −40 °C) | met |
| crossing at the highest I0 | ≥ 140 kHz | 198.1 kHz (−40 °C), 131.5 kHz (85 °C) | 116.1 kHz (slow_cold, 85 °C) | open, out of reach on the cell's voltage budget (`runs/tune_high.txt`) |
| declared I0 span | ≤ 16 | 14.4 (0.889 µA to 12.8 µA) | | met |
| ripple, 1 kHz to 1 MHz | ≤ 1.5 dB | 0.59 dB | 0.96 dB (slow_cold) | met |
| crossing spread, σ/mean of 30 samples | ≤ 0.01333 | 0.0095 | | met |
| THD, 4 µA at 50 kHz, at both supply ends and both temperature ends of every corner | ≤ −40 dB | −47.0 dB | −41.0 dB (slow_cold, 85 °C, 1.7 V) | met |
| output settled from PD falling, judged on the whole waveform | ≤ 30 µs | 12.47 µs | 14.63 µs (fast_hot) | met |
| READY from PD falling | ≤ 30 µs | 23.25 µs | 23.25 µs | met |
| READY minus the settle time (project row) | ≥ 0 µs | 10.78 µs | 8.62 µs (fast_hot) | met |
| power-down current, fast_hot | ≤ 200 nA | | 177.0 nA | met |
| active power | ≤ 400 µW | 337.9 µW | | met |
| tone phase at 100 kHz | −183° to −177° | −180.15° | | met |
| tone gain at 100 kHz | ±0.5 dB | −0.07 dB | | met |
| tone phase at every corner | −183° to −177° | −180.15° | −180.17° (fast_hot) | met |
| crossing after the search | 99.5 to 100.5 kHz | 99.99 kHz | 99.988 kHz (typical, 85 °C) | met |
| least loop phase margin | ≥ 45° | 55.5° | 55.5° (slow_cold) | met |
| settled after a power-up from zero | ≤ 30 µs | 12.85 µs | 19.97 µs (slow_cold) | met |
| tone phase after that power-up | −183° to −177° | −180.14° | −180.18° (slow_cold) | met |
| one state at the range ends, power-up against continuation (project row) | ≤ 3 mV | 0.03 mV (85 °C) | 0.05 mV (fast_hot, 85 °C) | met |
| output offset σ (stretch) | ≤ 50 nA | 1.20 µA | | missed |
| model crossing against the transistors | ≤ 3% | 0.92% | 0.92% (fast_hot) | met |
| dynamic range, estimate from the model and .noise (stretch) | ≥ 50 dB | 39.02 dB | 38.71 dB (fast_hot) | missed |
| sequencer bench failures | 0 | 0 | | met |
| sequencer slack, slow and fast library, 5% derate | ≥ 0 ns | 0.68 ns slow, 0.20 ns fast | | met |
| sequencer routing and DRC violations | 0 | 0 | | met |

The tone's phase and gain, READY and the settle time all come from one wake-up run at each
corner, whose transient took 354 to 410 s in that run, beside the other benches. At
wake-up the output overshoots before it settles: it peaks at 71.3 µA at typical, 67.6 µA at
slow_cold and 61.2 µA at fast_hot, 7.1 times the 10 µA bias at typical, and dips to
−0.30 µA, so it is not held between 0 and twice its bias; that item stands in `signoff/pending`. The 100 kHz tone of the same run
reads −37.5, −39.1 and −35.4 dB of THD at typical, slow_cold and fast_hot, which is
recorded and gates nothing. The THD row of the specification was run at typical,
slow_cold and fast_hot only, and the project row `thd_supply_temperature` runs the same
bench at 1.7 V and 1.9 V and at −40 °C and 85 °C on each corner, where the turn-round
mirrors and the cells' copies of I_x once ran out of V_DS (design notes, "THD at the ends
of supply and temperature"). With the core drawn, the extracted capacitance of the state
nets (about 6% of C1 and C2) lowers the crossing at a given I0 by about 7%, so the I0 for
100 kHz is 4.77 µA at typical against 4.08 µA on the schematics (`signoff sim` of trim
with `--schematic` on the same commit), and the top of the range at 85 °C falls further
short (design notes, "MIM units extract with their plate overlap").
R2 was shortened for the wiring that the drawn core puts on n2 and lengthened again to
19 µm for the slower cells (design notes, "R2 for the drawn core", "R2 for the slower
cells").

The cell's voltage budget, the headroom of every device and the range sweep are records
outside CI (`make budget`, `make headroom`, `make range-sweep`). Every device of the cells,
the replica and the sources into n1 and n2 keeps 50 mV of V_DS − V_dsat at each corner's own
100 kHz I0 at both temperature ends (54.0 mV at least, on commit b2790a6), but not at the
ends of the range. The range sweep on the same commit reads a ripple above 1.5 dB at the top
of the range at every corner and temperature end (up to 4.00 dB at fast_hot, 85 °C) and at
its bottom at 85 °C (up to 1.78 dB at slow_cold, where the crossing sits at 38 kHz). Both
stand in `signoff/pending`.

The drawn cells pass DRC in the kit's KLayout deck and in Magic and match their schematics
in LVS. `gm_cell` (25,521 µm²) holds its own linearity row, THD −43.2 dB at typical and
−41.9 dB at fast_hot for 0.1 V peak against −40 dB, and its loops' margin on the extracted
cell, 55.3° at least. `sum_mirror` (8,150 µm²) holds its GM_c
copy ratio within +0.19% to +0.25% against ±0.8%. The drawn `core` (151,210 µm²) passes DRC
in both decks and matches `spice/core.spice` in LVS, and holds its own ripple row (1.02 dB at
slow_cold against 1.5 dB) driven through the input mirror, the replica and the precharge.
Its second row, the band-pass crossing read on the node voltage of node 2, reads 106.8 to
108.8 kHz against 98 to 102 kHz, because the delay from node 2 to the output puts the
node's centre above the output's crossing, so `signoff/core.toml` gives SIGNOFF OPEN with
that row in `signoff/pending`. Five planted faults are [[fault]] entries and are
caught: a drain of `sum_mirror` on the wrong net (LVS), a MIM unit of C1 drawn on C2's net in
the core (LVS), the power-down short of the replica
filter (power-down current), a unit of the input's copy to the sum with its gate on the
wrong net, which moves the model's fitted gain a from 0.50 to 0.25 and fails the ripple, and a sequencer counter that
releases READY one cycle early (the sequencer bench).

Each block's shortest bench was also run once at the crossings of the specification's
ranges (ss at −40 °C and 1.7 V, ff at 85 °C and 1.7 V, ss with low passives and ff with high
passives, each also at −40 °C and 85 °C for the ripple), recorded in `runs/crossings.txt` on
bea5f65, before the core was drawn and before the present cells; the present circuit has
not been run there, which stands in `signoff/pending`. On that circuit every block worked
there, the ripple read 1.233 dB at ff with high passives at −40 °C and 1.09 dB or less at
every other crossing, against the plan's goal of 1.2 dB, and the 100 kHz tone's gain, which
the specification holds at typical only, read −1.03 dB at ss, −40 °C, 1.7 V.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `gm_cell`, `input_mirror`, `sum_mirror`, `replica_bias`, `precharge` |
| `spice/` | hand-written levels: `core`, `caiman_analog`, `caiman_phase` |
| `layout/` | Magic Tcl scripts that draw `gm_cell` and `sum_mirror` from the kit's devices, and `core` from those two and the kit's MIM and resistor generators |
| `rtl/` | `wake_seq` and its clock gate in SystemVerilog |
| `benches/` | ngspice decks and their post scripts, the bench clock, the command benches (tune, range, headroom, states, loop, wake, start-up, model, voltage budget), the THD path benches, the core's band-pass bench, the sequencer's testbench |
| `scripts/` | sequencer synthesis and netlist writer, I0 range, range sweep reader, THD budget runner, datasheet plots, layout pictures |
| `signoff/` | the configurations, the copy of the locked limits, and the pending list |
| `runs/` | records of runs kept out of CI, each headed by its command |
| `model/` | the Python state-space model of the section, its fits and its readers of ngspice output |
| `flow/` | the stock OpenROAD flow's configuration and constraints for `wake_seq` |
| `doc/` | datasheet and its plots, design review, design notes and layout pictures |
| `tests/` | tests of the project's own measurement code and generators; planted faults in `tests/cases/faults/` |

`benches/i0_range.inc` is typed out by `scripts/i0_range.py` and the datasheet plots `doc/datasheet_*.png` by `scripts/datasheet_plots.py`. The schematics,
the SPICE levels, the layout scripts and the decks are hand-written.

## Layout

`gm_cell` and `sum_mirror` are drawn by short Magic scripts that place the kit's device
generators and wire them by hand. In `gm_cell` the nfets hang in one row under a channel
of metal3 tracks, one track for each net, and the pfets stand in one n-well above it. The
nfet terminals rise to their tracks on metal2 and the pfet terminals fall on metal4, so the
two rows never share a strap layer. The expander sits beside its exact copy, each pfet
mirror pair is interleaved A B B A, and a p-tap ring with a tap column in every gap of the
nfet row keeps every diffusion within the latch-up distance. `sum_mirror` puts GM_c's
reference, its node-2 copy and its four sum copies in one common-centroid array of halves.

`core` stacks the three `gm_cell`s in one column in the same orientation, `Xgm_a` at the
bottom, with `sum_mirror` at their lower left and the integrating capacitors at their
right. Every track of `gm_cell` runs the full width of the cell, so the channel at the
left ends carries the shared bias and power-down nets, the supplies and the outputs into
`sum_mirror`, and the channel at the right ends carries n1, n2 and vss to the capacitors.
In the left channel each net has its own vertical metal2 line, which the cells' metal3
track ends and the straps of `sum_mirror` reach through via2, and every port leaves on
its line at the bottom edge (n1 on its metal4 collector). The 20 MIM units of C1 and C2
(30 × 30 µm) form a 4 × 5 array inside a ring of 22 shorted dummies, with the six units
of C2 placed about the centre of the array. Their top plates reach one metal4 collector
for each of c1, n1, c2 and n2 through metal5 rows over the array, and their bottom plates
form one metal3 sheet on vss. The lead resistors R1 and R2 stand between the cells and
the collectors.

Each drawn cell has its own configuration of kind analog (`signoff/gm_cell.toml`,
`signoff/sum_mirror.toml`, `signoff/core.toml`), which runs DRC in the kit's KLayout deck
and in Magic, LVS against its schematic, and rows on the extracted cell. The core's rows
drive it through the schematics of the input mirror, the replica and the precharge, with
the pick-off source and the demodulator's diode, as the macro does. `signoff/caiman_phase.toml`
lists the drawn core, so every row simulates its flat extraction (capacitance only) inside
the whole circuit, and a listed parent hides its leaves' own layouts there. The leaves'
rows (the cell's linearity and loop margin, the copy ratio) stay on their own extractions.
The wire-load estimates have left the core, and only the wires from the core to the input
mirror, the replica and the precharge stay estimates in `spice/caiman_analog.spice`.

![gm_cell](doc/gm_cell_layout.png)

![core](doc/core_layout.png)

## Building and testing

The project needs `signoff`, the sign-off tool of this machine kind, together with ngspice
45, xschem, Magic, Netgen, KLayout, Yosys, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest (matplotlib for the
datasheet plots), and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, synthesises the sequencer and writes its SPICE netlist, draws the two cells and the core, then runs the typical-corner characterisation (crossing, I0, ripple, depth ratios) |
| `make test` | the test command: the project's own tests, then `signoff run` on every configuration in `signoff/`, then prints the pending list |
| `make layout` | draws `gm_cell`, `sum_mirror` and `core` into `build/layout/` (`make layout-png` writes their pictures) |
| `make i0-range` | sets the declared I0 range from simulated crossings, into `runs/i0_range.txt` (not part of CI) |
| `make spread300` | the fixed bench with 300 mismatch samples, into `runs/` |
| `make headroom` | the least V_DS − V_dsat and its device at each corner's own 100 kHz I0 and at both ends of the range, every corner and both temperatures, into `runs/headroom.txt` |
| `make budget` | the voltage budget of every branch of the cells, the replica and the sources into n1 and n2, at ss, 85 °C, 1.7 V with I0 at the top and ff, −40 °C, 1.9 V at the bottom, into `runs/voltage_budget.txt` |
| `make range-sweep` | the crossing and the ripple at 12 points across the declared range, every corner and both temperatures, into `runs/range_sweep.txt` |
| `make thd-budget` | the second harmonic that each path makes, referred to the output, at every corner, into `runs/thd_budget.txt` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, into `runs/crossings.txt` |
| `make record` | `signoff run` on every configuration, with each table kept in `runs/signoff_NAME.md` |
| `make logic` | the sequencer's testbench in Icarus on the RTL (its defaults, 4 and 22 cycles, and 1 and 2, 3 and 5) and the gate-level netlist |
| `make flow` | the stock OpenROAD flow of `wake_seq` into `build/flow`, with its slack and violations in `runs/wake_seq_flow.txt` |
| `make leakage` | the sequencer's power-down leakage from Liberty, into `runs/wake_seq_leakage.txt` |
| `make datasheet-plots` | the datasheet's plots from the last `signoff run` and the model (`RUN=` names the run on each plot) |

`.ci/run` installs what the tests import and calls `make test`.
