Design notes
============

Each failure met while the first circuit was brought up, with its cause and its fix.
Figures are from ``signoff sim signoff/caiman_phase.toml BENCH --corner typical`` unless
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
   The crossing rises with I0 only up to about 10 µA at typical and 7.6 µA at 85 °C
   (149 kHz and 106 kHz). Beyond that, node q falls towards ground as Iz grows, and the
   q-node FVF loses its sink. Lifting r to 0.26 V instead closed the headroom of the pfet
   cascodes into n1 and n2. The window between the two ends is the open item of the
   tuning rows, and slow_cold at 85 °C has no operating point yet.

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

High-po resistor missing from the extraction
   After Magic's full DRC style had run in the same session, the extraction dropped the
   res_high_po device and netgen found the cell one device short. Extraction for scratch
   LVS runs now goes in its own Magic session.

Tools
-----

Sequencer in transient
   With ngspice's default steps the sequencer's flops saw false hold violations. The
   bench clock is a PWL source with corner points along and after every edge
   (``scripts/write_clock.py``), which forces steps of a few 10 ps only while the flops
   switch.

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

Power against the budget
------------------------

The power bench reads each block's supply at typical, with I0 set for 100 kHz
(``signoff sim signoff/caiman_phase.toml power --corner typical``, 313.5 µW in all). The
plan's budget is per branch; the table groups its branches by the block that carries them.

.. list-table::
   :header-rows: 1

   * - Block
     - Plan's branches
     - Budget (µA)
     - Measured (µA)
   * - gm_a, gm_b, gm_c
     - three cells with their FVF bias
     - 120
     - 32.4, 33.0, 32.4
   * - sum_mirror
     - IOUT 10, sum diode (half scale) 5, GM_b and GM_c turn-rounds
     - about 30
     - 32.6
   * - replica_bias
     - it4 22, it1 5.5, I_S 5, I_R with its turn-round 10, replica cell 10, cascode biases 4
     - 56.5
     - 43.7
   * - wake_seq
     - sequencer
     - 2
     - 0.1

The input copies draw their 7 µA from node 2 and the sum, so they are counted in the
blocks that feed those nodes. The analog total of 174 µA is 313 µW at 1.8 V, under the
plan's 360 µW and the limit of 400 µW. Node 2 takes a quarter of the input instead of a
half, so it4 carries 4 I_T (17.6 µA) at half scale, as in the plan.
