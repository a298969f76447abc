caiman_phase datasheet
======================

caiman_phase is a tunable second-order all-pass phase shifter for a resonant-sensor
interface on SKY130. It takes the pick-off current of the resonator on a 10 µA bias and
returns it with its phase turned, so that it lines up with the synchronous demodulator.
The transfer is

    H(s) = (s²τ² − sτ/Q + 1) / (s²τ² + sτ/Q + 1),  Q = 0.7

so the magnitude is flat and the phase falls through −180° at f0 = 1/(2πτ). The tuning
current I0 places f0, which follows sqrt(I0). I0 must be set for a 100 kHz crossing at
the operating temperature and supply, by a reference that tracks them or by a trim loop,
because a held I0 moves the crossing (see "Operating conditions"). PD powers the macro
down, and a small sequencer on CLK brings it back up and raises READY once the output can
be used.

Every figure below names the run that made it. Figures marked *transistors* come from the
whole circuit in ngspice with the core (the three cells, sum_mirror, C1 and C2 with their
lead resistors) from its extracted layout (capacitance only) and the other blocks from
their schematics. Figures marked *model* come
from the Python model in ``model/``, whose parameters are fitted to block simulations at
the same corner.

Pins
----

==========  =========  ================================================================
Pin         Direction  Function
==========  =========  ================================================================
IIN         in         signal current on a 10 µA bias, from a 1 MΩ ∥ 2 pF source
I0          in         tuning current, 0.889 µA to 12.8 µA (4.77 µA gives 100 kHz at typical)
IOUT        out        output current into the demodulator's diode-connected nfet_01v8
PD          in         power-down, active high, asynchronous
CLK         in         1 MHz sequencer clock
READY       out        high once the output has settled after PD falls
VDDA        supply     analog supply
VDDD        supply     sequencer supply
VSS         supply     common ground
==========  =========  ================================================================

Operating conditions
--------------------

================================  =====================================================
Supply (VDDA, VDDD)               1.7 V to 1.9 V
Temperature                       −40 °C to 85 °C
Input                             10 µA bias, tone up to 4 µA peak, 1 MΩ ∥ 2 pF source
Load                              diode-connected nfet_01v8, W = 2 µm, L = 1 µm
I0                                declared range 0.889 µA to 12.8 µA (14.4 : 1), set for
                                  a 100 kHz crossing at the operating temperature and
                                  supply. Trimmed for 100 kHz, it runs from 2.32 µA
                                  (fast_hot, −40 °C) to 8.87 µA (slow_cold, 85 °C), and
                                  is 4.77 µA at typical (trim bench, ``make record`` on
                                  commit b2790a6). Held at 4.85 µA, the crossing reads
                                  125.8 kHz at −40 °C and 86.4 kHz at 85 °C at typical
                                  (``make range-sweep`` on the same commit).
PD after power-up                 high while the supplies ramp and for 50 µs after the
                                  input bias appears
================================  =====================================================

The sign-off corners are typical (tt, 1.8 V, 27 °C), slow_cold (ss, 1.7 V, −40 °C, high
resistors and capacitors) and fast_hot (ff, 1.9 V, 85 °C, low resistors and capacitors).
Rows with a temperature range are also run at −40 °C and 85 °C at every corner.

Performance
-----------

Run: ``make record`` on commit b2790a6 (``signoff run`` of
``signoff/caiman_phase.toml``), kept in ``runs/signoff_caiman_phase.md``; the clean-clone
CI run of 1bcf113 gave the same table. The plots come
from the same run, and the tuning plot from ``make range-sweep`` on the same circuit.
Worst is the worst corner against the limit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Worst (corner)
     - Source
     - Status
   * - −180° crossing after the I0 search
     - 99.5 to 100.5 kHz
     - 99.99 kHz
     - 99.988 kHz (typical, 85 °C)
     - transistors
     - met
   * - Tone phase at 100 kHz
     - −183° to −177°
     - −180.15°
     - −180.17° (fast_hot)
     - transistors
     - met
   * - Tone gain at 100 kHz
     - ±0.5 dB
     - −0.07 dB
     -
     - transistors
     - met
   * - Group delay at the crossing, I0 = 4.157 µA (ideal 4Q/ω0 = 4.46 µs)
     - none
     - 4.58 µs
     - 4.09 µs to 4.74 µs (crossings of 104.9 and 92.1 kHz)
     - model
     -
   * - Crossing at the lowest I0
     - ≤ 70 kHz
     - 55.1 kHz (−40 °C)
     - 62.1 kHz (fast_hot, −40 °C)
     - transistors
     - met
   * - Crossing at the highest I0
     - ≥ 140 kHz
     - 198.1 kHz (−40 °C), 131.5 kHz (85 °C)
     - 116.1 kHz (slow_cold, 85 °C)
     - transistors
     - **not met**
   * - Declared I0 span
     - ≤ 16
     - 14.4
     -
     - transistors
     - met
   * - Magnitude ripple, 1 kHz to 1 MHz
     - ≤ 1.5 dB
     - 0.59 dB
     - 0.96 dB (slow_cold)
     - transistors
     - met
   * - THD, 4 µA peak at 50 kHz, every corner at 1.7 V and 1.9 V, −40 °C and 85 °C
     - ≤ −40 dB
     - −47.0 dB
     - −41.0 dB (slow_cold, 85 °C, 1.7 V)
     - transistors
     - met
   * - THD, 4 µA peak at 100 kHz, in the wake-up run
     - none (goal −40 dB)
     - −37.5 dB
     - −35.4 dB (fast_hot)
     - transistors
     - recorded
   * - Crossing spread, σ/mean of 30 samples
     - ≤ 0.01333
     - 0.0095
     -
     - transistors
     - met
   * - Output offset σ (stretch)
     - ≤ 50 nA
     - 1.20 µA
     -
     - transistors
     - not met
   * - Output DC against the 10 µA input bias
     - none
     - −0.13 %
     - −2.34 % to +1.03 % (every corner, −40 °C to 85 °C)
     - transistors
     -
   * - Output noise, 1 kHz to 1 MHz
     - none
     - 63.3 nA rms
     - 65.6 nA rms (fast_hot)
     - transistors (.noise)
     - estimate
   * - Dynamic range (stretch)
     - ≥ 50 dB
     - 39.02 dB
     - 38.71 dB (fast_hot)
     - model and .noise
     - estimate, not met
   * - Model against transistors, crossing
     - ≤ 3 %
     - 0.92 %
     - 0.92 % (fast_hot)
     - model
     - met
   * - Output settled to 1 % from PD falling, on the whole waveform
     - ≤ 30 µs
     - 12.47 µs
     - 14.63 µs (fast_hot)
     - transistors
     - met
   * - READY from PD falling
     - ≤ 30 µs
     - 23.25 µs
     - 23.25 µs
     - transistors
     - met
   * - READY minus the settle time
     - ≥ 0 µs
     - 10.78 µs
     - 8.62 µs (fast_hot)
     - transistors
     - met
   * - Output peak from PD falling
     - none
     - 71.3 µA
     - 71.3 µA (typical)
     - transistors
     -
   * - Settled after a power-up from zero
     - ≤ 30 µs
     - 12.85 µs
     - 19.97 µs (slow_cold)
     - transistors
     - met
   * - Tone phase after that power-up
     - −183° to −177°
     - −180.14°
     - −180.18° (slow_cold)
     - transistors
     - met
   * - Least loop phase margin
     - ≥ 45°
     - 55.5°
     - 55.5° (slow_cold)
     - transistors
     - met
   * - Active power, both supplies
     - ≤ 400 µW
     - 337.9 µW
     -
     - transistors
     - met
   * - Analog power-down current, fast_hot
     - ≤ 200 nA
     -
     - 177.0 nA
     - transistors
     - met
   * - Sequencer leakage in power-down
     - none
     - 0.15 nA (tt, 25 °C)
     - 364 nA (ff, 100 °C, 1.95 V)
     - Liberty
     -
   * - Sequencer bench failures
     - 0
     - 0
     -
     - RTL and gate level
     - met
   * - Sequencer slack, slow and fast library
     - ≥ 0 ns
     - 0.68 ns (slow), 0.20 ns (fast)
     -
     - routed, 5 % derate
     - met
   * - Sequencer routing and DRC violations
     - 0
     - 0
     -
     - routed
     - met

The power-down current row holds the analog supply alone. The sequencer's own leakage
comes from the Liberty data of the cells that the flow placed, summed with each cell's
default leakage (``runs/wake_seq_leakage.txt``). The kit has no 85 °C view, so the
100 °C figure overstates the fast corner.

Phase and magnitude
-------------------

.. image:: datasheet_phase.png

The transistor curves are the analog level's own AC response at I0 = 4.157 µA, taken by
the model bench at each corner. The dotted lines are the model at the same corner and I0.
The bench holds I0 there without a search, so the crossing sits at 94.0 kHz at typical,
104.3 kHz at slow_cold and 91.2 kHz at fast_hot. The magnitude rises by about 0.9 dB above
200 kHz at fast_hot and dips by about 0.7 dB near 200 kHz at slow_cold. Both come from the
cells' excess phase, which the lead resistors in series with C1 and C2 only partly cancel.

Tuning law
----------

.. image:: datasheet_tuning.png

The crossing follows sqrt(I0) at −40 °C and falls behind it at 85 °C, where it goes
with I0 to the power 0.42. The dotted lines are the model at each corner's own
temperature. The points are the transistors at 12 values of I0 across the declared range,
at every corner and both temperature ends, each reached by continuation in I0 from a
converged operating point (``make range-sweep``, ``runs/range_sweep.txt``, drawn core
extracted, on commit b2790a6). The filter crosses −180° at every point. At 85 °C the top
of the range gives 116.1 kHz at slow_cold and 131.5 kHz at typical, so the 140 kHz limit is
not met there. The cell's voltage budget shows why: on the schematics at ss, 85 °C and
1.7 V, the q sink MQ of a cell falls 10 mV short of its V_dsat at the operating point and
45 mV short in the tone before the top of the range, and the operating point of the chain
fails at 12.09 µA (``make budget`` on commit b2790a6, ``runs/voltage_budget.txt``, ``runs/tune_high.txt``).
The ripple passes 1.5 dB at the top of the range, 12.8 µA, at every corner and both
temperature ends (up to 4.00 dB at fast_hot, 85 °C), and at its bottom, 0.889 µA, at 85 °C
(up to 1.78 dB at slow_cold, where the crossing sits at 38 kHz). It stays within 1.43 dB at
every other point, and the ripple row reads at most 0.96 dB at the corners' 100 kHz I0.

Wake-up
-------

.. image:: datasheet_wake.png

PD falls at 50 µs with the 100 kHz tone already on IIN and the clock running. The
sequencer synchronises PD in two clock cycles, ends the precharge of C1 and C2 four cycles
later (5.25 µs after PD on a clock that rises a quarter of a cycle after PD's edge), and
raises READY 22 cycles after the synchroniser (23.25 µs after PD). The settle time is the
time after which IOUT stays, at every instant, within 1 % of its mean around its own
periodic steady state, fitted over the last three periods of the same run as a mean and
five harmonics of the tone. IOUT settled 12.47 µs after PD at typical, 11.06 µs at
slow_cold and 14.63 µs at fast_hot, so READY rose 8.62 µs or more after the output had
settled. The 100 kHz tone then read −180.15° and −0.07 dB at typical, −180.14° and
−0.74 dB at slow_cold, and −180.17° and +0.54 dB at fast_hot, with THD of −37.5, −39.1
and −35.4 dB.

Before it settles, IOUT overshoots in the first 4 µs after PD: it peaked at 71.3 µA at
typical, 67.6 µA at slow_cold and 61.2 µA at fast_hot, 3.1 to 4.0 µs after PD, and its
least value was −0.30 µA. The demodulator's input device sees up to about 7.1 times its
10 µA bias before READY (typical, the worst of the three sign-off corners; the wake-up is
not run at the other ends of supply and temperature), so it must not use IOUT until READY
is high.

Noise and dynamic range
-----------------------

The output noise is taken from ``.noise`` of the whole circuit at I0 = 4.157 µA and
integrated from 1 kHz to 1 MHz. Both lead resistors show their own noise in that run. The
dynamic range sets that noise against the largest tone whose THD meets −40 dB on the
model. The model holds the cells' fitted curvature but not the mirrors', so it meets the
limit up to the 8 µA end of its search, while the transistors meet it at 4 µA with
1.0 dB to spare at slow_cold, 85 °C, 1.7 V. For the 4 µA tone the estimate is 33 dB. Both figures are
estimates and miss the 50 dB stretch row.

Model
-----

The model in ``model/section.py`` is the state-space form of the filter::

    C1·dV1/dt = I_T − i_a(V2) − G1·(V1 − V1,op) − lead current of node 1
    C2·dV2/dt = b·i_b(V1) − c·i_c(V2) − w·i_in + I_S − G2·(V2 − V2,op) − lead current of node 2
    i_out     = o·(a·i_in + c_s·i_c(V2) − I_T,sum)

with each cell current i = sqrt(I0·β)·(V − V_T) plus its fitted curvature, and a
first-order lag on each path for the cells' and mirrors' delay. The bench ``model``
(``benches/fit_model.py``) fits β and V_T of each cell, the gains w, a, b, c, c_s and o,
the node conductances and the capacitors with their lead resistors, all from block
simulations at the corner. It then compares the model's crossing with the analog level's
own at the same I0. At typical it reads β = 29.4 µA/V² and V_T = 0.687 V for all three
cells, w = 0.2473, a = 0.4948 and o = 1.990. The capacitors, the lead resistors and the
wiring of the state nets come from the extracted core.

.. image:: datasheet_model.png

The upper plot shows one section and a cascade of two, the fourth-order section with
quadrature outputs that is later work. The lower plot is a long spectrum of the THD tone
on the model, 256 periods of the 4 µA, 50 kHz tone, which would take hours on the
transistors. The model reads −48.3 dB there against −47.0 dB on the transistors. It holds
the cells' fitted static curvature but neither the mirrors' distortion nor the cells' own
dynamic second harmonic, so its spectra show the cells' static share of the THD only.

Area
----

==================================  ==============================================
``gm_cell``, drawn                  25,521 µm², three instances in the core
``sum_mirror``, drawn               8,150 µm², in the core
Core, drawn                         151,210 µm² (707.0 × 213.9 µm): the three cells,
                                    sum_mirror, C1 and C2 as 20 cap_mim_m3_1 units
                                    of 30 × 30 µm in a ring of 22 dummies, and the
                                    lead resistors
wake_seq, routed                    867 µm² core (54 cells and 80 fill)
Whole macro                         not yet drawn; the core and the sequencer add
                                    to about 152,100 µm² before the bias, input
                                    mirror, precharge and wiring
==================================  ==============================================

.. image:: core_layout.png

The core stacks the three cells in one column, with sum_mirror at their lower left and
the capacitor array at their right. C2's six units sit about the centre of the array, so
the ratio C2/C1 that sets Q tracks a gradient across it.

Mismatch
--------

Over 30 fixed-seed samples at typical the crossing at a fixed I0 spreads by σ/mean of
0.0095, so the 3σ spread is 2.9 % against 4 %. The output DC offset σ is 1.20 µA, which
misses the 50 nA stretch row because the loop devices are 30 µm² to keep the cells' delay
down.
