Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, from the
requirements and the plan alone. Their findings R1 to R9 are kept below with the fix that
the circuit carries and the bench or run that covers each one. A second reading of the
plan added S1 and S2. The first cut was then run at every corner and read again, which
gave C1 to C9, and the revision of the plan that followed was reviewed once more (T1 to
T5). The plan's second revision was read once (V1 to V5). The corner-closed circuit was
also run and read again, which gave the findings U1 to U5 and U9 on the cell's voltage
budget, and U8 on the core's wiring, kept here with the fix that the circuit carries. Where a finding is not yet
covered in full, the table says what is missing, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Ratio errors of ±3% in w, each GM_c copy and the input copy give 1.65 dB of
       ripple and move the gain at f0 by up to 1 dB.
     - high
     - The depth is budgeted, not single ratios. GM_c's reference ``NC`` sits with its
       node-2 copy and its four sum copies in one array of ``sum_mirror``, and
       ``gm_cell`` exports its raw output. The sum port is held by a cascode, so each
       ratio reads within ±0.4% at every corner (C8).
     - ``trim`` at every corner (ripple) and ``wake`` at typical (gain); ``trim``
       prints ``ratio_w_pct``, ``ratio_c_pct``, ``ratio_a_pct`` and ``depth_pct`` at
       the operating point of every corner.
   * - R2
     - With V_ov 0.25 V the expanders reach an inversion coefficient of 4 at the
       trough, about −35 dB THD.
     - high
     - The I_x compressor ``M1`` is an exact copy of the expander ``ME`` (same W, L,
       fingers and source node). The expanders rest at V_ov 0.44 V.
     - ``thd`` at every corner; ``cell_linearity`` holds the extracted cell alone,
       vx 0.1 V peak about its resting state at 50 kHz, to −40 dB at every corner.
   * - R3
     - Counting branches gives 392 to 433 µW against 400 µW.
     - medium
     - Budget by branch, half-scale sum, one supply port per block on the analog level
       so each block's current can be read.
     - ``power`` at typical prints the current of ``gm_a``, ``gm_b``, ``gm_c``,
       ``sum_mirror``, ``replica_bias`` and ``wake_seq`` with the total power.
   * - R4
     - A shorted replica filter in power-down keeps the replica and the expanders on,
       5 to 24 µA against 200 nA.
     - high
     - Series switches on every copy of IIN and I0, on the replica and on the expander
       drains; pull-ups and pull-downs on every mirror gate; the filter is preset
       through a switch and a res_high_po chain of 7 to 10 µs.
     - ``pd`` at fast_hot, entered from the active state with IIN and I0 driven, from a
       transient. The planted fault ``tests/cases/faults/pd_short.patch`` restores the
       short and must fail ``pd_current``.
   * - R5
     - pfet_01v8 diodes over cascoded nfet copies leave no headroom at slow_cold.
     - medium
     - Every pfet diode and turn-round is pfet_01v8_lvt.
     - ``make headroom`` prints the least V_DS − V_dsat and its device at every corner
       and both temperatures (``runs/headroom.txt``); the 50 mV budget is missed at
       85 °C and is listed in ``signoff/pending``.
   * - R6
     - A range scaled from a nominal I0 misses 70 kHz by 0.3 kHz at ff, −40 °C, cap low.
     - medium
     - The range is set by ``make i0-range`` from simulated crossings at fast_hot,
       −40 °C and slow_cold, 85 °C, with 3% margin, in one include file
       (``runs/i0_range.txt``).
     - ``tune`` at every corner and both temperatures. The bottom holds with margin,
       and the top at 85 °C stays open (T3, T4 and ``runs/tune_high.txt``).
   * - R7
     - At 100 µm² per device the crossing σ is about 1%; a 30-sample draw of a true
       1.2% exceeds 1.333% with 18% probability.
     - medium
     - The loop devices were cut to 30 µm² to bring the cell's delay down (see the
       design notes). The spread stays inside the limit, but the output offset grows
       with the smaller devices.
     - ``fixed`` with 30 samples in CI; ``make spread300`` with 300 samples read
       σ/mean 0.0080 on the first cut (``runs/fixed_300.txt``), and was not run again
       on the corner-closed circuit.
   * - R8
     - An operating point of the whole top leaves the sequencer's flip-flops undefined.
     - medium
     - AC and operating-point benches use ``caiman_analog`` with pre driven by the
       bench.
     - Every AC bench, and the I0 searches of ``wake`` and ``startup``, whose
       transients then use ``caiman_phase``.
   * - R9
     - A shorted filter during precharge samples the tone into I_S, 27 to 28 µs to
       settle.
     - low
     - A preset of 7 to 10 µs in power-down. The first preset (about 0.2 µs)
       showed exactly this fault: −189° and −1.6 dB on the tone after wake-up.
     - ``wake`` with the 4 µA tone present and PD held 50 µs.
   * - C1
     - At slow_cold GM_a and GM_c rested in a second state (r near 0.55 V, q near
       0.87 V, b at the rail, states near 1.3 V), and two transients that differed
       only in a source held at zero ended at −177° and −164°.
     - high
     - The output cascodes of the cell share no bias line any more: KN is an lvt
       self-cascode on b and KP takes a local line kb. With both on vcn and vcp the
       operating point at slow_cold had no convergent solution and fell into the
       railed state.
     - ``states`` starts the analog level from every node at 0.3 V and at VDDA − 0.3 V
       and prints the largest difference of n1 and n2 (0 mV at every corner);
       ``startup``, ``startup_phase`` and ``function_tone_corners`` at every corner.
       The power-up from zero lands within 15 to 40 mV of that state, and no bench
       sets a ``.nodeset`` any more.
   * - C2
     - After a supply ramp with PD held 50 µs, vgf sat at 0.16 V and the output carried
       the input alone (−3.8°, the first run of the ``startup`` bench).
     - high
     - A preset that is linear from zero (T1).
     - ``startup`` and ``startup_phase`` at every corner, from every node at zero.
   * - T1
     - The preset chain was a 40 nA current source at slow_cold while vgf sat far below
       vg, so 22 pF gained about 0.08 V in 50 µs.
     - high
     - A wide lvt switch (W=10 L=0.5) in the vg well and a 0.44 MΩ res_high_po chain:
       R·C of 6.8, 8.3 and 10.0 µs at fast_hot, typical and slow_cold. The spread of
       the resistor and MIM corners is wider than the 8 to 10 µs window, so fast_hot
       sits at 6.8 µs, which still averages the 100 kHz tone.
     - ``startup`` with ``uic`` at every corner; the preset's time constant was read
       from scratch decks while designing.
   * - T2
     - A dead filter settles too, so the ``startup`` figure alone passes it.
     - high
     - ``startup_phase`` reads the tone's phase from the same run as ``startup``.
     - ``startup`` prints both; its post script has tests with a known phase, a swapped
       sign and garbled records.
   * - C3
     - The top of the range sat where the cells compress, 94.1 kHz at slow_cold, 85 °C.
     - high
     - Wide I0 units (W=40 L=4), a short q sink (W=40 L=1) and a quarter of Iz as the
       shifter's bias. The range is set by ``make i0-range`` from simulated crossings,
       with 3% of f0 at each end (``runs/i0_range.txt``).
     - ``tune`` at every corner and both temperatures; see ``signoff/pending`` for the
       top at 85 °C.
   * - T3
     - In strong inversion the range needs 14.3:1, and 16:1 is reached at an ss/ff β
       ratio of 1.12.
     - medium
     - The span that the simulated crossings give is printed by ``tune``. At ss, 85 °C
       the crossing rises only as I0 to the power 0.43 near the top, which would need
       about 21:1 for 144.2 kHz.
     - ``tune_span``; the extrapolation is in ``signoff/pending``.
   * - T4
     - The I0 device's overdrive spans 5.35:1, so node q runs out at the top of the
       range while r is held near 0.15 V.
     - high
     - Raising r to 0.3 V was tried and lifted the states to 1.24 to 1.33 V, which cost
       THD and the top crossing, so r stays near 0.15 V. The sources into n1 and n2
       (KT1 and KB on vcp) limit the top at ss, 85 °C.
     - ``tune`` prints the least V_DS − V_dsat with its device at every corner and
       temperature, at both ends of the range.
   * - C4
     - At typical the loop bench read the cell's q loop as positive at DC at the lowest
       I0, so ``loop_stability`` had no value.
     - high
     - The cell was in its working state. The drain conductance of M2 closed a positive
       loop through q, b, M4 and the long forcing mirror, which is now W=20 L=3, and the
       q-loop zero resistors were set again.
     - ``loop`` judges all three I0 points at every corner (least margin 55.8°).
   * - C5
     - On a clean clone ``make`` ran only the sequencer's synthesis.
     - medium
     - ``.DEFAULT_GOAL`` is ``all``, which builds the netlists, the sequencer and the
       drawn cells, then runs the typical characterisation.
     - A bare ``make`` on the clean clone of the last CI run.
   * - C6
     - The least V_DS − V_dsat could not be printed through xschem's bracketed names.
     - medium
     - Every device that a print needs is a plain instance.
     - ``tune`` prints the least margin and its device at every corner.
   * - C7
     - THD read −37.2 dB at fast_hot and −37.7 dB at slow_cold against −40 dB.
     - medium
     - The cell's new output cascodes and the narrower kb diode bring the cell alone to
       about −51 dB, and the filter meets the row at every corner.
     - ``thd`` at every corner; ``cell_linearity`` on the extracted cell in its own
       configuration.
   * - T5
     - About 1 dB of the ripple at fast_hot came from the cells' delay against the fixed
       lead network.
     - medium
     - Faster turn-round units in sum_mirror, shorter array units and the lead moved to
       node 2. What is left near 1.4 MHz is a resonance of the damping loop, which a
       first-order lead cannot cancel, so the 0.4 dB peaking budget is not met, while the
       ripple row holds on the extracted cells.
     - ``trim`` at every corner with ``gm_cell`` and ``sum_mirror`` extracted.
   * - C8
     - The output's DC read 10.83 µA at fast_hot and 8.9 µA at slow_cold for the 10 µA
       bias, and the GM_c sum copies read +1.4% against their node-2 copy.
     - medium
     - The sum port is held by the cascode KS and the turn-rounds are cascoded, so the
       four depth ratios hold within ±0.4% at every corner. The output's DC is still
       2% to 6% low, from the uncascoded I_T sum copy in the replica.
     - ``trim`` prints the four ratios and ``out_dc_pct``; ``sum_copy_ratio`` holds the
       GM_c copies on the extracted sum_mirror.
   * - C9
     - The bench clock was 8,300 committed lines of PWL.
     - low
     - The PWL clock and its generator are gone: the bench clock is a PULSE source in
       ``benches/clock.inc`` (V3).
     - Every bench that clocks the sequencer includes ``benches/clock.inc``.
   * - V3
     - READY rose when the precharge ended, with the output still up to 62% off its
       steady waveform; the precharge level already comes from a replica of the state,
       and what it cannot hold is the tone's own state on node 2. The settle figure was
       a trailing 10 µs mean, which lags and cannot see amplitude or phase.
     - high
     - The sequencer releases the precharge after 4 counts (5.25 µs after PD) and raises
       READY after 22 (23.25 µs), which covers 70 kHz. Settling is judged against the
       periodic steady state fitted over the last periods (mean and five harmonics). The
       bench clock is a PULSE source, and the flops count right on ngspice's own steps
       with trtol=1 and chgtol=1e-16. The wake-up's overshoot (48.6 µA at typical) is not
       held under twice the bias and stands in ``signoff/pending``.
     - ``wake`` at every corner with the ``wake_order`` row; ``logic`` on the RTL and the
       gate-level netlist, with the early-ready fault.
   * - V1
     - The state sits one V_GS(M2) above q, and at ss, 85 °C and the top of the range
       V_GS(M2) is near 1.1 V while q needs 0.13 V, so the state's peak would reach about
       1.3 V against a ceiling near 1.13 V for the sources into n1 and n2.
     - high
     - The budget was written first (design notes, "The cell's voltage budget", from
       ``make budget``). It shows the diode stacks with 216 to 394 mV to spare and two
       binding items: the q floor (−68 mV) and the cascodes into n1 and n2 as biased by
       one line (−41 to −55 mV). The cascodes whose current follows I0 now hang on a
       line of their own (vct), MQ is wider, and unequal density in M2 and M4 was tried
       and taken out (it bent the law, 83.4 kHz at the top). The state bias was not
       raised.
     - ``make budget`` (``runs/voltage_budget.txt``); ``make headroom``; ``tune`` at
       slow_cold, 85 °C; ``runs/tune_high.txt``.
   * - V2
     - The range fits only with about 1.5% of frequency at each end, and with 3% margins
       even an exact law needs 17.0:1; the M3 and M4 diode stacks may be as tight as the
       state's.
     - high
     - The margins relied on are stated in the design notes: 4.5% at the bottom (66.85 kHz
       at fast_hot, −40 °C, in the clean-clone CI run of bea5f65, and 62.6 kHz with the core
       drawn in that of 31142c2), and none at the top,
       where even an exact square law from the nominal I0 ends 1.5% short. The diode stacks are in the budget and do not
       bind. ``tune_high`` stands in ``signoff/pending`` as out of reach on that budget,
       with three attempts aimed at it.
     - ``tune`` at every corner and both temperatures; ``make range-sweep``
       (``runs/range_sweep.txt``).
   * - V4
     - Level shifts in the loop with their bodies on vss leave η(V_ov,x − V_ov,0)/2
       uncancelled: about +34% of g at the bottom and −36 dB of HD2.
     - high
     - No level shift or isolated well was added. The budget showed neither the q floor
       nor the ceilings to be a body-effect problem, and the density variant, which
       lowers V_GS(M2) more than a well would, already broke the law.
     - ``thd`` and ``tune`` on the built circuit; the density variant in
       ``runs/tune_high.txt``.
   * - V5
     - Continuation in I0 cannot show that the range ends start up, and an ``op`` that
       fails between two working points often marks a fold.
     - medium
     - The states bench compares, at both range ends and both temperature ends and at
       10 µA at −40 °C, the state that a power-up with the PD preset reaches against the
       state reached by continuation from the nominal I0.
     - ``states`` with the ``state_range`` row (at most 3 mV) at every corner and both
       temperatures.
   * - S1
     - The ripple limit binds the extracted core, but only a configuration of kind
       models exists, so a layout that lowers GM_c's mirror pole can pass
       ``trim.ripple_db`` on the schematic.
     - high
     - The drawn core gets its own configuration of kind analog, whose row holds the
       trim bench's ripple to 1.5 dB at every corner on the extracted core.
     - ``gm_cell`` and ``sum_mirror`` are drawn, each with its own configuration of kind
       analog, and ``signoff/caiman_phase.toml`` simulates their extraction in every
       row, ripple included.
   * - S2
     - The loop margin printed at one I0 hides a drop at the ends of the declared range.
     - medium
     - The loop bench breaks every FVF loop of the cell and of the replica at the
       lowest, nominal and highest I0 of the declared range, at every corner, and
       prints the least margin of all.
     - ``loop`` (Middlebrook's double injection at the gate of each FVF sink).
   * - U1
     - The tune bench's "no crossing" at the top of the range at 85 °C came from
       ngspice's transient fallback after a failed ``op``: a dead filter with q at 2 mV.
     - high
     - The range benches reach each point by a ramp of I0 in a transient and settle it
       with a Newton-only ``op`` with the fallback switched off; a failed operating point
       prints a reason and no figure. The shared runner fails on the fallback.
     - ``tune``, ``headroom``, ``states`` and ``range_sweep`` (``benches/continuation.py``
       with its tests); ``make range-sweep``.
   * - U2
     - Node q falls linearly with I0 to 44 mV at the top of the range at 85 °C, so the q
       sink MQ sits deep in triode.
     - high
     - MQ is W=160 L=0.5 with its follower's bias doubled for the loop's margin. It
       keeps 50 mV at every corner's nominal I0, but the q floor at the top of the range
       cannot be closed within the budget, so the range ends stay in
       ``signoff/pending``.
     - ``make headroom`` (``runs/headroom.txt``); ``loop`` at every corner.
   * - U3
     - THD is second harmonic with under 1 dB of margin, and most of it is made outside
       the cells' fitted curvature.
     - high
     - The budget by path showed the cells' own HD2 to be dynamic, from node r carrying
       the signal through a slow r loop, with the output mirror's cascodes in triode at
       85 °C as the second source. The r loop is twice as fast (CY W=9) and the output
       cascodes sit on a line that saturates them. THD now reads −44.0, −43.1 and
       −42.3 dB at typical, slow_cold and fast_hot (clean-clone CI run of bea5f65).
     - ``thd`` at every corner; ``make thd-budget`` (``runs/thd_budget.txt``).
   * - U4
     - Ripple sits at its limit: 1.49 dB at fast_hot and 1.495 dB in one crossing run.
     - medium
     - With the turn-round cascodes saturated the ripple came down, and the faster r
       loop raised it at slow_cold, so CY was sized for both (W=9 rather than 4.5). The
       ripple reads 0.29, 1.09 and 0.49 dB at typical, slow_cold and fast_hot (clean-clone
       CI run of bea5f65), and 1.23 dB at most at the crossings of the specification's ranges
       (ff with high passives, −40 °C), against the goal of 1.2 dB. With the core drawn,
       R2 was shortened to 16 µm for the wiring on n2, and the ripple reads 0.16, 0.70 and
       0.74 dB (clean-clone CI run of 31142c2), with 0.83 dB at most at the crossings.
     - ``trim`` at every corner; ``make crossings`` (``runs/crossings.txt``).
   * - U5
     - The declared range holds points that do not work: at 10 µA at −40 °C the
       fallback gave "no crossing" between working points.
     - medium
     - Every point is reached by continuation. The range sweep records the crossing and
       the ripple at 12 points at every corner and both temperatures; the ripple passes
       1.5 dB near the ends of the range, which the sweep records.
     - ``make range-sweep`` (``runs/range_sweep.txt``); ``states`` at 10 µA, −40 °C.
   * - U8
     - The core's wiring was only estimated: 20 fF on b_out and c_out and nothing on n1,
       n2, io_a to io_c or the bias lines. C1, C2 and their lead resistors sat outside the
       core, so no drawing held them and nothing matched the ratio that sets Q.
     - medium
     - The core is drawn as one block (``layout/core.tcl``): the three cells in one column
       on one bus, sum_mirror, and C1 and C2 interleaved about the centre of one MIM array
       with a ring of dummies, with the lead resistors beside it. C1, C2 and the lead
       resistors moved into the core's schematic, and the core's estimates are gone. Every
       row of the filter simulates the core's extraction. The extracted capacitance of the
       state nets, about 6% of C1 and C2, moved the I0 of the 100 kHz crossing by 16%, and
       the model's node fit now reads it from the extracted core.
     - ``signoff/core.toml`` (DRC in both decks, LVS, the core's ripple row, and the fault
       of one MIM unit moved from C1 to C2); every row of ``signoff/caiman_phase.toml``.
   * - U11
     - The datasheet gave the schematics' 4.157 µA as nominal I0 and never said that a held I0 moves the crossing.
     - medium
     - Typical trim in the pin table; trimmed range and held-I0 crossings under Operating conditions.
     - trim bench; ``make range-sweep``.
   * - U10
     - THD missed −40 dB at 1.7 V, 85 °C (−36.2 dB at ss) and at ff, −40 °C, which no corner ran.
     - high
     - Wide turn-round cascodes, a vct stack, cascoded Ix units: −41.0 dB at worst.
     - ``thd_supply_temperature`` at every corner.
   * - U9
     - ``xschem/replica_bias.sch`` was typed out by a script, so an edit in xschem
       would be lost at the next build.
     - low
     - The schematic is the source and the script is gone. The power-down short fault
       patches the schematic.
     - ``pd_current`` with the ``pd_short`` fault.
