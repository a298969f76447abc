Design notes
============

Each failure met while the circuit was brought up and taken through the corners, with its
cause and its fix. Figures are from ``signoff sim signoff/caiman_phase.toml BENCH --corner typical`` unless
a note names another run. Cell-level figures come from scratch decks run while designing,
which are not part of the project.

The geometric-mean cell
-----------------------

Ratios that did not track
   A W=12/nf=8 device carried 15.2 µA where two W=6/nf=4 devices carried 12.2 µA.
   The kit's models pick their bin from the total width, so a wider device is a different
   device. Every ratio is now made of repeated identical single-finger units (xschem
   vectored instances, never ``m=``).

Follower at the edge of triode
   The first cell reached only −32 dB of HD2 at ±0.1 V. Its q-node FVF left the follower
   M2 about VT of drain-source voltage, and M2 needs V_ov = 0.44 V. An lvt source follower
   (``MLS``) now shifts the sink's gate down by about 0.5 V, and the common node r of M1,
   M4 and the expander is lifted by its own FVF.

Four-times-beta pair
   Running M2 and M3 at four times the beta keeps an exact identity with
   9/4 Iz − Ix − I0/4 at the output and frees r to sit at ground, but the pair then works
   at half the overdrive. It left square law (HD2 −34 dB) and broke the inversion rule at
   the lowest I0, so the loop went back to equal units.

Copy into node A out of saturation
   At ss, 85 °C and 1.7 V the pfet copy of Ix into the compressor lost saturation at the
   top of the swing (HD2 −24 dB). Wider pfet units (W=10 L=6) and a lower r fixed it.

Cell too slow
   With 120 µm² loop devices the cell lagged 7.3° at 100 kHz (0.2 µs, mostly node B with
   five large gates on a 23 µS diode). The filter then peaked by 6 dB near 250 kHz. The
   loop unit is now W=3 L=10 (30 µm², 2.6° at 100 kHz), at a cost in mismatch that the
   fixed bench measures.

Local loops oscillating
   AC analysis showed a clean response, yet a small step made the cell ring at 1.2 MHz
   rail to rail. Both FVF loops had their unity gain far above the pole at their
   low-impedance node. MOS capacitors on d2 (3 pF) and yr (6 pF) set dominant poles.

Little phase margin in the q loop
   The loop bench then read 8° on the q loop of the cell and 10° on the replica's. A
   20 kΩ nulling resistor in series with the d2 capacitor (27 kΩ in the replica) puts a
   zero near the loop's unity gain and lifts the margin to 65° and 59° without slowing
   the loop.

Replica R loop relaxing
   The replica cell carries a quarter of the current with the same compensation, and at
   one unit of follower bias its R loop relaxed at about 12 kHz (±1.5 µA on the output).
   Its follower now takes four units.

No operating point at slow_cold
   With both output cascodes of the cell on the shared vcn and vcp lines, the operating
   point at slow_cold did not converge from any start, and the transient fallback stopped
   in a second state (r at 0.55 V, b at the rail). KN is now an lvt self-cascode on b and
   KP takes its gate from a local line kb, so the cells no longer couple through those
   lines.

q loop positive at DC
   With MQ's gate opened, the drain conductance of M2 closed a positive loop through q,
   b, M4 and the long forcing mirror, so the loop bench read −180° at 1 µHz. A step into
   the closed loop still settled. The forcing mirror P4, P4C is now W=20 L=3.

Devices out at the top of the range
   MQ (W=8 L=2) and the I0 units PB and PIO (W=10 L=6) left saturation at 10 to 20 µA.
   MQ is now W=40 L=1 and the I0 units W=40 L=4.

Shifter bias in triode
   MLB on b and r left saturation once r rose, and a fixed bias from vbn slowed the cell
   (ripple 0.9 to 2.4 dB). The shifter bias is now a quarter of Iz mirrored to vss.

Mixed-flavour loop pair
   An lvt pair on q lifts q by 0.12 V, but the two flavours' β differ and the identity
   leaves a term in Ix (the cell alone −41.0 against −45.4 dB). Reverted.

Node r raised to 0.3 V
   The states then rose to 1.24 to 1.33 V, the filter read −31.7 dB THD and the top
   crossing about 97 kHz. Node r went back near 0.15 V.

Width of the kb diode
   W=2 left PXO at its edge on the peaks (−31.7 dB), and W=0.6 and W=1.5 also lost THD
   (−40.0 and −37.4 dB). W=1 was used until every Ix unit had a cascode of its own (see
   "The kb line").

Compensation that slowed the cell
   Three CD units bought q-loop margin but raised the ripple from 1.6 to 2.7 dB. The short
   small-gate MQ gives the margin instead, with one CD unit.

Replica R loop
   The replica's R loop had 24° with no pole on yrr, and its follower sat 50 mV under the
   cells' r, so qr collapsed first at the top of the range. CYR now sets the pole and
   MRFR is W=32 L=4.

The filter
----------

Railed operating point
   With the precharge open, the two-integrator loop has a second, railed DC solution
   (n2 at 1.73 V). The AC benches set the states near V_pre with ``.nodeset``.

Filtered node pulled by leakage
   The replica device carried 19 µA instead of 4.7 µA, because the simulator's junction
   conductance to the n-well at vdda set the DC level of the pseudo-resistor's node. The
   pseudo-resistor's well is now tied to vg, and the element next to vgf is an lvt pfet in
   that well, so no junction is biased at the filtered node.

Lossy node 1
   At 1 kHz the band-pass branch carried −3% in phase with the input, which cost 0.7 dB
   of gain. The output conductance of GM_a and of it1 made the node-1 integrator lossy.
   Every source into n1 and n2 is now cascoded (vcn, vcp from the replica).

Excess phase of the cells
   Even with faster cells, the three cell delays peaked the response. A series resistor in
   each capacitor branch (res_high_po) cancels the delay below a few hundred kHz, but used
   alone it flattened the integrators and left a +2.3 dB plateau up to 1 MHz. Three MIM
   units on n1 and one on n2 go straight to ground, so the lead stops a decade up. Ripple
   at typical is 0.9 dB.

Second harmonic on the resonance
   The cells' own HD2 of −49 to −54 dB falls at 100 kHz for a 50 kHz tone, where the loop
   gain peaks, and the filter read −36.5 dB. The input weight into node 2 went from 1/2
   to 1/4 and the sum weight from 4 to 8, which halves every cell's modulation.

Cascode bias coupling the cells
   THD was −39 dB with the real bias lines and −45.7 dB with ideal ones. The pfet cascode
   line vcp (about 200 kΩ) coupled the cells. It now carries four times the current
   through a shorter diode, with a MOS decoupling capacitor, and the filter reads
   −45.3 dB.

Tone sampled into the biases
   The first preset of the replica filter (about 0.2 µs) sampled the input tone when PD
   fell, which moved I_R and I_S by up to 40%, and the tone bench read −189° and −1.6 dB
   after wake-up. The preset is now a chain of about 10 µs, which averages one period of
   the tone, and the benches hold PD for 50 µs as the pin requires.

Wake-up step on the filtered node
   With the 10 us preset in place, the tone bench still read -0.78 dB after wake-up,
   against -0.19 dB on the analog level alone. When PD fell, vgf jumped by 30 mV: the
   drains of the replica devices MR and MRP sit at ground in power-down and step to their
   operating voltages at wake-up, and their gate charge landed on the 4.4 pF node. The
   filter now has ten MIM units (about 22 pF), the step is 8.5 mV, and the tone reads
   -0.33 dB. A fixed 5 mV error on vgf moves the gain by only 0.12 dB, which pointed away
   from the preset's tone residual.

A model bin that does not load
   Every analysis at slow_cold failed to find an operating point. The kit's nfet_01v8 bin
   for W=0.42 L=20 has a negative Pclm at ss, and ngspice aborts the device check, so the
   preset chain now uses W=0.5 L=20. Every size used in the netlists was then loaded at tt,
   ss and ff, at -40, 27 and 85 C, with no fatal model error.

Tuning range at high I0
   At 85 °C the crossing follows I0 to the power 0.42, against 0.496 at −40 °C. The
   gm/sqrt(Id) of the loop units falls 8.5% over the Iz range at 85 °C (1.4% at
   −40 °C), and the cell's output 2Iz − Ix/2 amplifies that mismatch with the expander
   into +14% at the bottom and −11% at the top. From 75.0 kHz at the nominal I0, even an
   exact square law would give 138.7 kHz at 16 times the bottom of the range, so
   tune_high stays open at 120.3 kHz (slow_cold, 85 °C). The attempts are recorded in
   ``runs/tune_high.txt``.

Saturated vcp cascodes
   With vcp raised to 0.94 V, KT1 and KB left triode, but n1 moved to 1.20 V at the
   nominal I0 and the states fell away at the top of the range. The cascodes in triode
   were part of what held the operating point, so vcp stays at about 0.55 V.

Sum copies out of step
   The NS copies and the input's sum copy saw the sum diode's 1.1 V while their node-2
   partners sat at 0.73 V, so the GM_c copy ratio read +1.4% to +2.2%. The cascode KS
   (gate vcn) now holds the sum port at the level of ck.

Output DC low
   Holding the sum port low gave the replica's uncascoded I_T sum copy (MPT2) more
   V_SD, and the output's DC fell by 4% to 6%. A cascode on MPT2 like KT1 brought it to
   +1.1% at typical in a scratch run, but to +4.0% at fast_hot, where the PC to PCC copy
   has only 0.1 V of V_SD. When vcn came down for the sum cascode KS (see "Sum cascode at
   slow_cold"), the error grew to 8% to 13%. With the turn-round copies on vct, MPT2 now
   has a cascode of its own, KT2 (four KT1 units) on vct, and the output's DC reads
   −1.4% to +3.6% of the input bias over the corners and temperatures.

Gain step above f0
   The delay of the damping path (cell and turn-round) turned the band-pass tail into a
   +1.3 dB plateau. The turn-round gates were cut to about a quarter, the array units
   shortened, and the lead moved to node 2 (R2·C2 near 0.2 µs).

Gain low at f0
   With R1 at 6.15 µm the tone read −0.53 dB at typical. R1 is now 4.1 µm.

Ratio prints on a drawn block
   Devices of a drawn block are renumbered in its extraction, so the ``@m`` probes of
   the trim bench into sum_mirror failed. The GM_c copy ratio now comes from port
   currents of a second sum_mirror on its own fixture (``benches/sum_copy.inc``), and the
   headroom print moved from tune to a bench of its own that runs on the schematics.

Preset that never filled
   After a power-up the filter capacitor starts empty, and the narrow lvt link of the
   preset chain (gate at ground, about 0.1 V of overdrive) acted as a 40 nA current
   source, so vgf reached only 0.02 to 0.37 V in 60 µs. The preset is now a wide lvt
   switch (W=10 L=0.5) in the vg well and a 0.44 MΩ res_high_po chain next to vgf. R·C
   reads 6.8, 8.3 and 10.0 µs at fast_hot, typical and slow_cold, and vgf ends within
   4.3 mV of vg at every corner.

Search in the second state
   At slow_cold the AC operating point of the I0 search in the tone, wake and startup
   benches first landed in the cells' second state, which stopped I0 at 3.35 µA and left
   the tone at −177.2°. The cells' fix (see "No operating point at slow_cold") removed
   that state.

Band-pass centre off the crossing
   The core's own bench (``benches/core.py`` over ``benches/core.sp``) searches I0 for
   the 100 kHz crossing and then reads the band-pass state v(n2) against the input
   current. Node 2 takes its copy of the input through a sink, so the phase runs from −90°
   well below f0 towards −270° above it, and the centre is −180°. With the drawn core it
   lies at 107.2 kHz at typical, 106.1 kHz at slow_cold and 108.3 kHz at fast_hot, against
   the row's 98 to 102 kHz, while the plate of C2 behind R2 centres at 96.5 kHz on the
   schematics. The output crosses −180° where the band-pass current that the sum
   subtracts is real, and that current reaches the sum a delay τ after v(n2), so v(n2)
   must lead its centre by ω0·τ there. Near its centre the band-pass phase falls with a
   slope of 2Q/ω0 (2.2 µs at 100 kHz), so the crossing sits below the node's centre by
   about τ/(2Q/ω0). The delays of GM_c (97 ns) and of its sum copies (23 ns) give 5.4% of
   the 7.2% read at typical, and the sum node and the output copy carry the rest. R2
   shortened from 20.6 to 16 µm (see "R2 for the drawn core") moved the centre by 0.1 kHz
   only, since it barely changes that slope. Any delay after node 2 puts the node's centre
   above the crossing, so the row's premise does not hold for this circuit. The row stands
   in ``signoff/pending``, and the core's ripple row holds.

The cell's voltage budget
-------------------------

We wrote the budget of every branch before changing the cell, from ``make budget`` on the
landed circuit (commit 2befd4a, schematics). The bench reaches the two points by
continuation in I0 and prints each branch as a stack of V_GS and V_dsat against VDDA, at
the operating point and at the state's extremes for a 4 µA-peak tone at that point's f0.
The table gives the spare of each stack (the limit minus the sum, so a negative figure is
what the stack misses), first at ss, 85 °C, 1.7 V with I0 at the top (12.8 µA, f0 120.4
kHz) and then at ff, −40 °C, 1.9 V with I0 at the bottom (0.889 µA, f0 68.2 kHz).

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 12

   * - Stack (GM_a; GM_b and GM_c read the same within 15 mV)
     - top, op
     - top, tone
     - bottom, op
     - bottom, tone
   * - state on q under PA: q + V_GS(M2) + V_dsat(PA)
     - 337 mV
     - 241 mV
     - 668 mV
     - 455 mV
   * - M3 on q under PB: q + V_GS(M3) + V_dsat(PB)
     - 249 mV
     - 216 mV
     - 905 mV
     - 833 mV
   * - M4 on r under P41: r + V_dsat(M4) + V_SG(P41)
     - 432 mV
     - 394 mV
     - 1029 mV
     - 939 mV
   * - MQ under q: V_dsat(MQ) ≤ q
     - −68 mV
     - −222 mV
     - 155 mV
     - 93 mV
   * - n1 under I_T, V_dsat only: n1 + V_dsat(KT1) + V_dsat(MPT1)
     - 157 mV
     - 85 mV
     - 678 mV
     - 575 mV
   * - n1 under I_T as biased by vcp
     - −44 mV
     - −99 mV
     - 388 mV
     - 286 mV
   * - n2 under GM_b's copy, V_dsat only: n2 + V_dsat(KB) + V_dsat(PBC)
     - 81 mV
     - −14 mV
     - 641 mV
     - 492 mV
   * - n2 under GM_b's copy as biased by vcp
     - −41 mV
     - −108 mV
     - 390 mV
     - 246 mV
   * - n2 under I_S as biased by vcp
     - −55 mV
     - −116 mV
     - 391 mV
     - 247 mV

The state sits one V_GS(M2) above q: 1.089 V at the top, where q reads 43 mV and falls to
11 mV at the tone's trough. The diode stacks of M3 and M4 keep 216 mV and 394 mV even in
the tone, so they do not bind. Two things do. The q floor misses by 68 mV at the operating
point, and the cascodes into n1 and n2 miss by 41 to 55 mV because the single line vcp
gives their mirror units 0.24 to 0.41 V of V_SD where 0.13 to 0.30 V would do. With ideal
cascode lines the ceiling over n2 still leaves only 81 mV at the operating point, and
−14 mV at the tone's peak. At the top the state's window is therefore

    V_dsat(MQ) + V_GS(M2) + state swing + V_dsat(KB) + V_dsat(PBC) ≈ 0.11 + 1.09 + 0.17 + 0.19 + 0.21 V

against 1.7 V, which leaves nothing for margin. At the bottom every stack keeps at least
59 mV, except the r sink MRS (47 mV at the operating point, 26 mV in the tone).

The range relies on thin frequency margins at both ends. At the bottom the declared
0.889 µA crosses at 67.9 kHz at fast_hot, −40 °C (``runs/i0_range.txt``), 3.0% under the
70 kHz row. At the top an exact square law from the 75.0 kHz that slow_cold, 85 °C gives at
the nominal 4.157 µA would need 14.5 µA for 140 kHz, and the span of 16 allows 14.2 µA, so
even a perfect law ends 1.5% short. The transistors do worse, because at 85 °C the
crossing follows I0 to the power 0.42 (see "Tuning range at high I0").

On the circuit as it now stands (``make budget`` on commit f58a45e, schematics) the
chain at ss, 85 °C, 1.7 V reaches 12.32 µA, where f0 is 119.7 kHz, and its ``op`` fails
at the next step (12.56 µA). The tune bench's ramp in a transient does reach 12.8 µA
there. The q floor misses by 9 to 11 mV at the operating point and by up to 43 mV at the
tone's trough. The sources into n1 and n2, now on vct, keep 13 to 17 mV at the operating
point and miss by 31 to 44 mV at the tone's peak. At ff, −40 °C, 1.9 V with I0 at the
bottom every stack of the cells, the replica and the sources keeps its margin, and the
least device is sum_mirror's turn-round diode PB (−10.4 mV, and −66.5 mV for PC in the
tone), because vct sits high at −40 °C.

Unequal density in M2 and M4
   The first change aimed at the gap between the state and q. M2 became three units at
   half of Iz (P4C one unit), and MO one unit, so that Vov(M2)/Vov(M4) = 1/√6 and
   sqrt(Ix) + sqrt(I0) = (1 + 1/√6) sqrt(Iz/β), which makes MO's one unit exact to 0.9%.
   In the replica M2R, P4CR and MOR followed. At slow_cold, 85 °C q rose from 43 to
   236 mV at the top, but M4 then runs at about 0.85 V of overdrive, where mobility
   degradation bends its law, and the crossing fell from 120.3 to 83.4 kHz at 12.8 µA (36.2
   against 40.0 kHz at the bottom). THD at fast_hot read −36.9 dB against −40.0 dB. The
   change was taken out. A density ratio that keeps M4 near the loop's own overdrive
   would need a fractional count of MO units.

One cascode line for two kinds of current
   KT1, KB, KPB, KPC and KPCC carry currents that follow I_T, while KIS, KPS and KPO carry
   fixed currents, and all of them hung on vcp, an lvt diode on a fixed 2.5 µA. No level of
   vcp suited both: the turn-round cascodes left saturation at 85 °C (−84 mV at fast_hot),
   and KT1, KB and KIS at slow_cold, 85 °C. The I0-following cascodes now hang on a line
   of their own, vct, set by a quarter of I_T copied from the replica's output (MPTC, NTD,
   NTC), with its own decoupling and power-down pull-up; its first diode, a narrow lvt
   device, later gave way to a stack (see "One narrow diode for vct").
   The vcp diode MPCP went from W=0.42 to W=1.5, which gives the fixed-current mirror
   units about 0.1 V less V_SD. The output mirror's cascodes KPS and KPO had been in triode
   at 85 °C, and with them saturated THD at fast_hot went from −40.0 to −41.9 dB on the
   schematics. The crossing at the top of the range at slow_cold, 85 °C did not move
   (120.5 kHz), because the q floor still binds.

r sink at its edge
   MRS (W=40 L=2) held node r at 0.166 V with 35 to 45 mV of V_DS − V_dsat at every
   corner's nominal I0. At L=1 it keeps 59 to 67 mV, and the loop bench still reads at least
   88° on the r loop at slow_cold.

q sink at its edge
   At slow_cold, 85 °C and the nominal I0 (8.0 µA), q sits at about 0.12 V and MQ (W=40
   L=1) kept 27 mV. MQ is now W=160 L=0.5 (drawn as eight W=20 parts) and MQR W=40 L=0.5.
   At W=200 the q loop's margin fell to 36° at fast_hot, 85 °C, because the follower MLS
   drives the larger gate on Iz/8. Its bias P4D went from a quarter to half a P4 unit, so
   Iz/4 (P4DR likewise), and the least margin is back at 55.9°.

KP squeezed at 85 °C
   The cell's output cascode KP sits between oh (kb plus its V_SG) and the turn-round diode
   at its drain, and at fast_hot, 85 °C it read −3 mV. A wider kb diode (W=1.5) gave it
   room but took it from PXO, whose drain then moves with the signal, and THD at fast_hot
   fell to −36.9 dB. A wider KP lowers oh and made it worse (−18 mV). The turn-round units
   of sum_mirror went from L=2 to L=3, which puts b_out and c_out about 70 mV lower, and KP
   keeps 67 mV. Ripple moved by less than 0.07 dB.

Sum cascode at slow_cold
   KS (gate vcn) kept −4 mV at slow_cold, −40 °C with sd at the PS diode's level. The
   upper diode of the vcn stack, MNCN2, went from W=1 to W=3, which lowers vcn and the sum
   port, and KS keeps 55 mV.

The r node carrying the signal
   With the output mirror saturated, THD at fast_hot still read −40.5 dB on the extracted
   cells once KT2 was in. The budget by path (``make thd-budget``) put most of the second
   harmonic in the cells, and the cell's own HD2 was dynamic: −67.8, −49.2 and −43.5 dBc
   at 5, 50 and 100 kHz for 0.1 V peak at fast_hot. Node r, the common source of ME, M1,
   M4 and MO, is held by the r loop, whose dominant pole CY1 and CY2 (two W=18 L=20 MOS
   capacitors on yr) kept it near 1.3 MHz, so r carried 2.5 mV of the 50 kHz signal.
   Holding r ideal in a scratch deck took the cell from −50.3 to −57.0 dBc. CY1 and CY2
   are now W=9. At W=4.5 the cells got faster still and the ripple at slow_cold rose to
   1.74 dB on the schematics; at W=12 fast_hot read −41.7 dB on the extracted cells. With
   W=9 the extracted filter reads −44.0, −43.1 and −42.3 dB at typical, slow_cold and
   fast_hot, and the ripple 0.29, 1.09 and 0.49 dB (clean-clone CI run of bea5f65). At
   100 kHz, where the band-pass state is largest, the same budget still reads −35.3 dB
   at fast_hot, with GM_c's sum copies and the input mirror's node-2 copy as the largest
   shares (``runs/thd_budget.txt``).

Wider I0 units
   As the third change aimed at the top, PI, PB and PIO went from L=4 to L=2, on top of the
   split lines and the wider q sink. M3's stack never bound (216 mV in the tone), and the
   operating point at slow_cold, 85 °C then failed from 12 µA on, so the change was taken
   out.

THD at the ends of supply and temperature
-----------------------------------------

The thd row runs at typical, slow_cold and fast_hot, and none of them pairs 1.7 V with
85 °C or fast transistors with −40 °C. At those crossings the drawn core read −36.2 dB at
ss, 85 °C, 1.7 V (``signoff sim`` of thd at that crossing, on commit d9853b5), and the
schematics −36.5 to −37.9 dB at tt and ff, 85 °C, 1.7 V and at ff, −40 °C. The project
row ``thd_supply_temperature`` now runs the thd bench at both supply ends and both
temperature ends of every corner. We found the causes with a copy of the thd deck that
saves V_DS and V_dsat of every transistor over the tone, and with one cell in a fixture
at the filter's own rest (I_x near 4.8 µA) where one copy at a time was replaced by an
ideal one. Both were scratch decks on the schematics, outside the project.

Turn-round mirrors under narrow cascodes
   PB, PBC, PC and PCC of sum_mirror and the output mirror PS, PO sat in triode on the
   tone's peaks, with −35 to −67 mV of V_DS − V_dsat at tt and ff, 85 °C, 1.7 V and at ff,
   −40 °C. Their W=10 cascodes ran in strong inversion (V_dsat 0.16 V at ss, 85 °C). At
   W=40 they sit near moderate inversion and leave the turn-round units about 70 mV more.
   This alone took ss, 85 °C, 1.7 V from −37.1 to −38.9 dB on the schematics, while ff,
   −40 °C, 1.9 V went from −36.5 to −36.1 dB, so something else dominated there.

One narrow diode for vct
   PCT (W=0.42) set V_SD(PB) = V_SG(PCT) − V_SG(KPB), which read 1.37 V_dsat(PB) at ss,
   85 °C and 1.17 V_dsat(PB) at ff, −40 °C: too much where the ceiling over node 2 was
   short, too little where the turn-round ran cold. vct now comes from four PB units in
   series, in triode with their gates on vct, under a diode at KPB's density. The stack
   drops about 1.2 V_dsat of PB at every corner and carries KPB's body effect, and PB,
   PBC, PC and PCC keep at least 33 mV at every crossing on the schematics.

Ix copies at different V_SD
   In the cell fixture at ff, −40 °C, 1.9 V the cell's static HD2 read −44.1 dBc for
   0.1 V peak, and −76 dBc with PXO replaced by an ideal copy of ME's current. At ss,
   85 °C, 1.7 V an ideal PA took it from −42.6 to −55.3 dBc. PA (into M1, drain on the
   state) sat at 0.87 V of V_SD at ff, −40 °C, PXO (into the output, under KP) at 0.36 V,
   and the diode PX at its own V_SG. A gain error common to both copies only scales g, but
   a difference between them leaves part of Ix in the output, and near saturation that
   difference moves with Ix. Each Ix unit now has its own cascode on kb at one density: KX
   over the diode PX, KA over PA and KXO over PXO, with KP left to the I0/2 copy. The
   three units then share one V_SD and copy Ix exactly at any supply. The units went from
   W=10 L=6 to W=18 L=6 for less V_dsat. W=15 L=5 served THD as well, but the drawn core's
   crossing spread read 0.0141 against 0.01333, because at a given L the threshold share
   of a copy's error does not fall with W. W=20 L=6 slowed node ex, and the ripple at
   fast_hot rose from 0.50 to 0.99 dB on the schematics.

ME and M4 away from their copies
   With the copies matched, a 1.7 V supply still cost the cell about 3 dB at 85 °C. SE,
   the power-down switch in ME's drain, acts as a follower at 1.7 V and held ME's V_DS
   0.34 V under M1's; at W=4 it gives 0.5 dB back. M4's drain sat on the P4 diode and
   MO's under the lvt cascode KN, up to 0.9 V apart (ff, −40 °C, 1.9 V). K4, an lvt
   cascode on b at KN's density, now holds M4's drain as KN holds MO's (0.7 dB).

The kb line
   Once every Ix unit has a cascode, kb only splits the room over n1 between the units
   and their cascodes. MKB went from W=1 to W=2. At ss, 85 °C, 1.7 V KA and KXO then keep
   about 120 mV over the state's peak, where they had kept 1 mV, and PX, PA and PXO keep
   about 80 mV. A pull-down of kb in power-down raised the analog power-down current to
   253 nA against 200 nA (a scratch run of the power-down bench at fast_hot) and was
   taken out.

I_T into node 1 on vcp
   KT1, the cascode of I_T into n1, kept −17 mV at ss, 85 °C, 1.7 V. On vcp instead of
   vct it had room, and THD read −42.1 dB there on the schematics, but its mirror MPT1
   then saw another V_SD than the I_T sum copy MPT2, and the output's DC moved by −35% of
   the input bias through the sum weight of 8. KT1 stays on vct with KT2.

R2 for the slower cells
   With the wider Ix units the ripple of the drawn core read 1.31 dB at fast_hot with R2
   at 16 µm, 1.13 dB at 18 µm and 1.08 dB at 20 µm. R2 is now 19 µm.

The result
   With the drawn core extracted (``make record`` on commit b2790a6) the new row reads
   −41.0 dB at its worst, slow_cold, 85 °C, 1.7 V, and −42.4 dB or better at every
   other crossing; the THD row reads −47.0, −47.7 and −44.9 dB at typical, slow_cold and
   fast_hot. The crossing spread reads 0.0095, the ripple 0.96 dB at most and the
   output's DC −2.3% to +1.0% of the input bias, and every other row that was met still
   is. The costs: the output now peaks at 71.3, 67.6 and 61.2 µA at wake-up, where it
   read 21.9, 36.0 and 29.9 µA; on the schematics KX alone took the peak at typical from
   14.0 to 50.9 µA, and the wider cascodes of ``sum_mirror`` with K4 took it at slow_cold
   from 35.7 to 60.7 µA, through currents in the sum node that were not traced. The
   range sweep reads a ripple of up to 1.78 dB at the bottom of the range at 85 °C, where
   it read 0.96 dB at most, and up to 4.00 dB at the top. ``gm_cell`` grew from
   18,898 µm² to 25,521 µm² and the core from 126,619 µm² to 151,210 µm².

The wake-up
-----------

READY before the output could be used
   READY rose when the precharge ended, 13.25 µs after PD, and at that instant the output
   was off its steady waveform by up to 62% of its mean. The precharge level is already
   a replica of the state (XMNP in replica_bias); what no DC level can hold is the
   tone's own state, about 78 mV peak on node 2, so the release starts the band-pass's
   transient (2Q/ω0 = 2.2 µs at 100 kHz, 3.2 µs at 70 kHz). Scratch decks of the analog
   level with pre driven by the bench, over 500 µs records judged on the whole waveform,
   settled 20.9 µs after PD at typical with the release at 13.25 µs, and 15.75, 16.92 and
   15.56 µs at typical, slow_cold and fast_hot with the release at 5.25 µs; at 70 kHz the
   same early release settled at 22.35, 21.61 and 22.25 µs. The sequencer now ends the
   precharge on a count of its own, PRECHARGE_CYCLES = 4 after the synchroniser's two
   edges (5.25 µs after PD on the bench clock), and raises READY on a second count,
   READY_CYCLES = 22 (23.25 µs after PD), which covers 70 kHz at every corner with about
   one microsecond to spare.

Settling read on a trailing mean
   The wake bench's settle figure was the mean over a trailing 10 µs window. It lags the
   waveform by up to one window and cannot see an error of amplitude or phase. The settle
   time is now the last exit from a band of 1% of the mean around the periodic steady
   state, fitted over the last three periods of the same run as a mean and five
   harmonics of the tone (``measure.periodic_settle_time``); the fit's own residual is
   printed and must stay under a quarter of the band. The trailing mean is still printed
   as ``settle_mean_us``. In the wake run at typical of the clean-clone CI run of f8c17d9
   the new figure reads 15.73 µs and the trailing mean 19.73 µs, with a fit residual of
   0.010%; at slow_cold 16.38 against 20.78 µs, at fast_hot 15.51 against 19.28 µs.

Overshoot at wake-up
   The output peaks 4.5 to 4.9 µs after PD falls, during the precharge: 48.6 µA at
   typical, 81.8 µA at slow_cold and 45.0 µA at fast_hot in the clean-clone CI run of
   f8c17d9, about as high as with the release at 13.25 µs. In power-down the
   precharge level vpre sits near the supply (1.79 V) and falls to about 1.08 V in the
   first 5 µs; while the capacitors follow it, GM_c's output rises before the I_T copy
   that it meets in the sum. A pull-down on vpre in power-down (nfet W=1 L=0.15, gate on
   pd) was tried in a scratch run: the peak still reached 59.6 µA, and the analog
   power-down current read 261.7 nA at fast_hot against the 200 nA limit, so it was taken
   out. The output is not held between 0 and twice its bias; the item stays open in
   ``signoff/pending``.

Layout
------

Pads off their strips
   The first draw of gm_cell put every via pad 0.125 µm right of its source or drain
   strip. Magic places a generated device by its own bounding box, which leaves out the
   implants that KLayout counts, so offsets read from the GDS were wrong. The script now
   reads the placed box back from Magic after each device and takes the centre from it.

Floating pfet row
   The pfet terminals came out unconnected in the extraction. Magic does not stack
   via1, via2 and via3 on one spot, and a via3 drawn 0.30 µm square holds no cut. Each
   via now steps 0.6 µm towards the channel and via3 is drawn 0.32 µm square.

Small gate contacts
   The unused gate contact of a minimum pfet is a metal1 island of 0.067 µm², under the
   0.083 µm² minimum. Both gate contacts of every device now carry a 0.4 µm pad.

Latch-up spacing
   The 40 µm follower sink and the MOS capacitors put diffusion more than 15 µm from the
   ring (LU.2). Every gap of the nfet row now carries a tap column, and the sink is drawn
   as four parallel quarters, which LVS merges back.

Misplaced drain that still matched
   A sum copy's drain typed onto the node-2 copy's net merged into that copy, and netgen
   still reported a unique match, with property errors. signoff's LVS fails on those,
   which is what the planted layout fault relies on.

Generator vias at the ring corners
   The generator's ring sides and bar vias collide at the corners (mcon.2), and the bars
   of abutted units stop 50 nm apart (met1.2). sum_mirror uses bar vias only, with the
   bars joined along each group.

High-po resistor missing from the extraction
   After Magic's full DRC style had run in the same session, the extraction dropped the
   res_high_po device and netgen found the cell one device short. Extraction for scratch
   LVS runs now goes in its own Magic session.

The core drawn as one block
   We first meant to put the three cells side by side in a row, which makes a strip about
   880 µm long and, with the array and the mirror beside it, about 177,000 µm². Stacked
   in a column with their long sides together, in one orientation, they come to
   126,619 µm² with everything in place. Every track of a cell runs its full width, so the
   shared bus and each cell's own nets are picked up at the track ends, and no wire has to
   cross a cell.

Metal5 enclosure of via4
   The kit's KLayout deck wants 0.31 µm of metal5 round a via4 cut (m5.3), which Magic's
   rules do not flag. The metal5 rows of the array stopped 0.3 µm past their collector
   vias and now run 0.9 µm past the collector's centre.

No via4 on a MIM contact
   Magic's rules do not allow a via4 stacked on the MIM's contact. Each top plate now
   reaches its metal5 row through a small metal4 tab beside the unit, and that tab sets the
   array's column pitch at 33.6 µm.

Collectors over the dummy column
   In a scratch draw the metal4 collectors sat over the top plates of the dummy column,
   which merged c1 and c2 with vss. The collectors now keep 2 µm outside the array's
   metal3.

What the core's drawing still leaves
   The array's vss sheet is fed only through the cells' 0.4 µm metal3 vss tracks, which
   is enough for LVS and for currents of microamperes, and a wider strap of its own would
   be more robust. The metal5 rows that join the top plates cross units of the other
   nets, and that coupling is in the extraction but was not read apart.

MIM units extract with their plate overlap
   With the core drawn, the I0 for a 100 kHz crossing rose from 4.18 to 4.83 µA at
   typical, and the model's crossing stood 6.0% to 7.7% above the transistors' against the
   3% row, because its capacitors came from the schematic. Magic gives each 30 × 30 µm
   unit from the kit's generator 79.0 fF from top plate to bottom plate besides the
   device itself, from the metal4 strap over the metal3 plate (a unit drawn alone and
   extracted reads the same 79.0 fF), and the wires of the array and the collectors add
   to it. c1 carries 1.18 pF of extracted capacitance, c2 0.62 pF, n1 0.57 pF and n2
   0.34 pF, about 6% of C1 and C2, so the crossing falls by about 7% at a given I0. The
   capm plate sits between that strap and metal3, so the overlap may be counted twice, but
   the rows carry it as extracted. The model's node fit now takes the MIM units, the lead
   resistors and the wiring of the four state nets from the core that signoff supplies,
   and its crossing lands within 1.03% at typical. The ripple moved from 1.09 to 1.27 dB
   at slow_cold, inside its margin, and the crossing at the top of the range at slow_cold,
   85 °C fell from 120.0 to 114.1 kHz.

R2 for the drawn core
   With the core extracted the ripple at slow_cold rose from 1.09 to 1.27 dB, against the
   goal of 1.2 dB. n2 now carries 0.34 pF of wiring ahead of R2, where the estimate had put
   50 fF, and that capacitance takes part of the lead that R2·C2 gives. A longer R2 made
   it worse (1.69 dB at 24 µm), and a shorter one better: 0.82 dB at 17 µm, 0.84 dB at
   15 µm, where fast_hot takes over. R2 went to 16 µm, and the ripple read 0.16, 0.70 and
   0.74 dB at typical, slow_cold and fast_hot, with THD at −44.2, −43.3 and −42.5 dB
   (clean-clone CI run of 31142c2), and 0.83 dB at most at the crossings of the
   specification's ranges (a scratch run of the crossings' trim bench on the drawn core).

Tools
-----

The sequencer miscounts under default steps
   With a plain PULSE clock (5 ns edges, 1 kΩ source) and ngspice's default trtol=7 and
   chgtol=1e-14, the sequencer alone raised READY at the wrong count, and the whole
   circuit raised it 8.25 µs after PD with the extracted cells and 34.25 µs with the
   schematic cells, against 13.25 µs (on bbd1415, with its RTL). The cause is the step
   control: the truncation-error estimate does not see the standard cells' internal
   nodes, which hold 1 to 2 fC, so steps of about 1 ns cross the gated clock edge, and a
   flop's master, its slave and the next flop's D resolve in one step. The flops then race:
   the two synchroniser flops took pd in one edge, and the counter went from 0 to 3.
   The earlier bench clock hid this with 26 forced PWL corners on every edge (8,300 in
   all, printed to 6 digits, so they collided and logged 2,040 warnings of non-increasing
   time points). Tried on the sequencer alone with the PULSE clock: tmax=1n still
   miscounted; gear integration alone did too; defad and defas changed nothing, because
   the kit's cells give ad=0 explicitly; the extracted cells miscounted as well; edges of
   1 to 5 ns made little difference. trtol=1 with chgtol=1e-16 counted right (8,226
   points), and so did 1e-17 and 1e-18 (12,577 and 19,231); trtol=2, 3 and 7 with 1e-16
   failed, as did trtol=1 with 1e-15 under trap, and gear with trtol=1 and 1e-15 was
   marginal. ``benches/clock.inc`` is the PULSE clock with ``.option trtol=1
   chgtol=1e-16``, for every bench that clocks the sequencer, and the standalone
   transient test of the generated netlist uses the same file. The flops count right
   on ngspice's own steps, with no breakpoint but the PULSE corners.

Search copy in the transient
   The wake, tone and start-up decks searched I0 with ``alter`` on a second copy of the
   analog level, which stayed in the circuit through the transient: 5,992 equations in
   the wake deck of bbd1415 against 4,317 in the wake run that replaced it. The wake and start-up benches are now command benches
   (``benches/wake.py``, ``benches/startup.py``, on ``benches/whole_circuit.py``); the I0
   search runs in a deck of its own on the analog level, and the transient holds the
   macro alone. The tone bench was the wake deck run again for 150 µs; the wake run now
   gives its figures. Run alone at typical, the wake transient of bbd1415 took 30,317
   timepoints and 576 s; the new wake run takes 17,310 timepoints (4,391 of them rejected)
   and 182 s, with no warning (``runs/wake_rusage.txt``).

Two definitions of a drawn cell
   With the core listed as a cell, signoff's netlist holds the core's schematic with
   schematic copies of gm_cell and sum_mirror. A command bench that lists gm_cell and
   sum_mirror too gets their extractions ahead of those copies, and ngspice keeps the
   first definition of a subcircuit and ignores the others with a warning. The command
   benches therefore simulate the drawn cells inside the core, and each keeps the cell
   netlist ahead of the text it adds. A deck gets only the cells it names. trim names
   sum_mirror for its copy fixture but not gm_cell, so its core holds the schematic
   gm_cell, and the ripple at typical read 0.61 dB against 0.29 dB with both cells
   extracted (bea5f65). Once the drawn core is listed, signoff gives its flat extraction
   alone, and both kinds of bench simulate the same drawn cells.

Neighbours of the core as cells
   The core's bench first ran as a deck with input_mirror, replica_bias and precharge
   listed as cells of the core's configuration. A configuration of kind analog fails every
   row whose bench uses a cell with no layout, so both rows failed with "no layout yet"
   although they met their limits. Those three blocks are the bench's fixture, as the
   source and the load are, so ``benches/core.py`` now takes them from their xschem
   netlists and the cell netlist holds the core alone.

Loop margin on the schematic cell
   With the core listed, the filter's loop row simulates the schematic gm_cell, because a
   listed parent hides its leaves' layouts. ``signoff/gm_cell.toml`` now holds the same
   margin on the extracted cell (55.66° at slow_cold against 45°), and the filter's row
   reads 55.58°.

Block currents
   ngspice ignores ``.probe`` on nested instances, so the analog level keeps one supply
   port per block and the top ties them to VDDA.

Pole-zero analysis
   ngspice's ``pz`` gave spurious right-half-plane poles on the cell, so the loop bench
   breaks each loop and measures it by Middlebrook's double injection.

Parameters in the control language
   ``.param`` values are not visible in ``.control``, and each analysis opens a new plot
   that hides the previous vectors. The declared range is passed with ``.csparam`` and the
   I0 search keeps its running value in shell variables.

Truncated summary lines
   ``signoff sim`` shortens its one-line summary, so the range generator read a cut
   figure. ``scripts/i0_range.py`` now reads each bench's ``run.log`` and runs one case
   at a time.

A power-up by optran at slow_cold
   A 10 µs ``optran`` ramp stopped ngspice at slow_cold in power-down, so the states
   bench powers up by a transient from zero.

Continuation by ``alter``
   Stepping I0 with ``alter`` and ``op`` is no continuation in ngspice 45. Each ``op``
   starts from the default junction voltages, and gmin and source stepping restart from
   zero, so a 1% chain at slow_cold, 85 °C needed source stepping at every step and
   failed at 12.06 µA. A ``dc`` sweep would continue, but signoff's ``.spiceinit`` sets
   ``ngbehavior=hsa``, in which every sweep point is solved from scratch. The range
   benches (``benches/continuation.py``) therefore move I0 in a short transient, in 2%
   steps of 2 µs with a 40 µs hold at each target, and settle each point with a Newton-only
   ``op`` (``optran 1 0 0 0 1u 0``) started from a ``.nodeset`` of the hold state. It must
   land within 1 mV of that state. The first ``op`` at the nominal I0 runs with
   ``optran 1 1 1 0 1u 0``, whose zero step switches the transient fallback off, so a
   failed operating point is an error and the bench prints a reason instead of a figure.

The transient fallback at the top of the range
   The tune bench read "no crossing" at the top of the range at 85 °C, typical and
   slow_cold, with the cells extracted. The plain ``op`` there had failed, and ngspice's
   own transient fallback, which ramps the supplies with the replica filter empty,
   returned a dead filter with q at 2 mV. With the continuation above the same point
   reads 119.1 kHz at slow_cold, 85 °C, from a converged operating point.

CI time on a slower machine
   The clean-clone CI run of bea5f65 took 14 min 53 s on 8 cores, against 10 min 58 s
   for 2befd4a. The wake run at typical, run alone on the same machine, took 267 s of
   ngspice time for 17,357 time points, against 184.6 s for 17,310 in
   ``runs/wake_rusage.txt``, so the machine was about 1.45 times slower per step, and the
   circuit's step count did not change. The spec stage is also longer than its CPU time
   over 8 slots (702 s against 553 s), because signoff starts the benches in the order of
   the rows and the start-up run, about 340 s a corner, only starts after 325 s. With the
   core drawn, the clean-clone CI runs of 31142c2 and aefa1b8 took 12 min 35 s and
   10 min 41 s.

Power against the budget
------------------------

The power bench reads each block's supply at typical, with I0 set for 100 kHz (``make
record`` on commit 7ecb036, 317.5 µW in all, ``runs/signoff_caiman_phase.md``). The plan's
budget is per branch; the table groups its branches by the block that carries them.

.. list-table::
   :header-rows: 1

   * - Block
     - Plan's branches
     - Budget (µA)
     - Measured (µA)
   * - gm_a, gm_b, gm_c
     - three cells with their FVF bias
     - 120
     - 34.0, 34.1, 34.0
   * - sum_mirror
     - IOUT 10, sum diode (half scale) 5, GM_b and GM_c turn-rounds
     - about 30
     - 30.9
   * - replica_bias
     - it4 22, it1 5.5, I_S 5, I_R with its turn-round 10, replica cell 10, cascode biases 4
     - 56.5
     - 43.3
   * - wake_seq
     - sequencer
     - 2
     - 0.1

The input copies draw their current from node 2 and the sum, so they are counted in the
blocks that feed those nodes. The analog total of 176 µA is 317.5 µW at 1.8 V, under the
plan's 360 µW and the limit of 400 µW.

The sequencer's bench
---------------------

The logic bench (``benches/logic.py``, ``make logic``) runs wake_seq in Icarus against a
reference model written apart from the RTL (``benches/wake_seq_model.sv``). The model
counts clock rising edges from the fall of pd and predicts the precharge's release
(pre low, pre_b high) on the (2 + PRECHARGE_CYCLES)th of them and ready on the
(2 + READY_CYCLES)th. A rising edge within 1 ns of the pd fall may or may not be taken by
the sequencer, so the model keeps two counts, and both outputs must follow the same one.
The testbench compares the outputs with the model 5 ns after every clock edge and every
pd edge, fails any output change with no clock or pd edge in the 5 ns before it, any X or
Z on an output once pd has been asserted, and any gated clock edge while pd is high.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
   * - reset_clock_running, reset_clock_unknown
     - every input and state unknown at time zero, pd asserted with the clock running or still unknown
   * - release_then_ready
     - pd falls in each clock phase; the release and ready are counted in clock edges
   * - pd_asynchronous
     - pd rises in each phase and with the clock stopped, no gated clock edge for six cycles
   * - pd_during_count
     - pd rises after every edge of the count, and one edge short of the release and of ready, then the count restarts
   * - pd_near_clock_edge
     - pd falls and rises at ±20 ns, ±2 ns, ±5 ps, ±1 ps and 0 from both clock edges
   * - clock_stopped
     - the clock held low and high for 20 µs during the count and after ready, pd released with no clock
   * - short_pd_pulse
     - pulses of 20, 100, 400 and 900 ns during the count and across a rising edge after ready
   * - random_sequence
     - 400 steps of a fixed-seed xorshift sequence of pd edges, edge offsets and clock stops

Each testbench runs twice, once for each reset case, on the RTL at its defaults
(PRECHARGE_CYCLES = 4, READY_CYCLES = 22, read from ``rtl/wake_seq.sv``) and at (1, 2) and
(3, 5), and on the synthesised netlist (``build/wake_seq/wake_seq.v``, defaults) with the
kit's functional cell models (``primitives.v`` and ``sky130_fd_sc_hd.v`` with
``FUNCTIONAL`` and ``UNIT_DELAY=#1``). The gate-level run is the meaningful reset test,
because the kit's flops and clock-gate latch carry X pessimistically. The script prints
the total of failed checks as ``failures`` and exits non-zero when a tool, a compilation,
a run or a summary line is missing. On the tree of this commit no check failed in any of
the eight runs (``make logic``): 39,244 and 39,252 checks in the two reset cases of the RTL
at its defaults, 11,681 and 11,689 at (1, 2), 15,566 and 15,574 at (3, 5), and 39,712 and
39,720 at gate level. The planted fault
``wake_seq_early_ready.patch`` decodes ready's count one lower, so ready rises one cycle
early while the release keeps its own edge; it gave 1,618 failed checks over the eight
runs, 213 in each gate-level run (``benches/logic.py`` on a patched copy of the tree of
this commit, rebuilt with ``make wake_seq``).

The error and noise model
-------------------------

The model (``model/section.py``) is the filter's state-space form with one first-order lag
for each path, and ``benches/fit_model.py`` fits it at each corner from block fixtures:
the three cells with their inputs swept about the state's level, the input mirror from the
pick-off source, ``sum_mirror`` driven at its ports with the cells' currents, the drains on
each state node at 100 kHz, and the kit's capacitors and lead resistors on their own. The
model's crossing then lands within 0.10 % to 0.35 % of the analog level's own (clean-clone
CI run of 624ecdf).

The crossing that the model is judged against, and the output noise of the range
estimate, come from the analog level on the core as signoff supplies it. A drawn core is
extracted flat, with no subcircuit boundary to put meters on b_out and c_out, so the
fixtures start from the operating point of a copy of ``spice/core.spice`` with meters
(``core_metered``), on the same cells. The lead resistors' noise is read on that copy too,
and the state nodes and lead branches of the node fit come from ``spice/core.spice``. The
bench prints ``state_shift_mv``, the largest difference of n1 and n2 between the two
levels, which reads 0 while the core is its schematic.

Forced state nodes that found no operating point
   Our first node fit forced n1 and n2 with sources while every cell read its own held
   input. ngspice found no operating point (gmin and source stepping both failed) and
   gave a negative conductance on node 1. We now take each node's conductance from the
   drains that sit on it, on their own fixtures, and its capacitance from the kit's parts
   plus the cells' input capacitance.

Bench script shadowing the model package
   The bench was first called ``benches/model.py``, and a test that puts ``benches/`` on
   the import path then imported it in place of the ``model`` package. The script is now
   ``benches/fit_model.py``.

The sequencer's flow
--------------------

``wake_seq`` goes through the kit's stock OpenROAD flow (``make flow``) with CORNERS =
slow fast and the ss_n40C_1v60 and ff_n40C_1v95 views, which bracket the 1.7 V to 1.9 V
supply. At 1.60 V the cells are slower cold than hot. The SDC sets a 5 % derate, and pd is
asynchronous, with a 10 ns max delay and no hold check. After routing, each corner is timed
alone from the odb and the SPEF. The violation count adds detailed-route violations,
antenna nets and the KLayout DRC of the final GDS. The routed core is 867 µm² with 54
cells (``make flow`` on the tree of this commit, ``runs/wake_seq_flow.txt``).

Unconstrained clock-gate enable
   With no input delay on pd, check_setup flagged the clock gate's GATE pin as
   unconstrained. pd now has ``set_input_delay 0`` beside its max-delay and false-hold
   exceptions.

Fill and tap cells with no Liberty entry
   The leakage sum must still account for them. Their SPICE subcircuits hold no device,
   which the leakage script checks before it counts them as zero.

Planted fault on a long bench
   The first planted fault of the input's sum copy removed MS2 and was aimed at the tone
   gain. The trim bench probes MS2 by name, so only the 15-minute tone transient could
   judge it, and the CI run of 695a11a passed 30 minutes in its fault runs. The fault now
   labels MS2's gate vss, so the device stays and the ripple row on the short trim bench
   fails (9.95 dB at typical, ``runs/model_fault.txt``).
