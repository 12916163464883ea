Design failures
===============

Each failure met while building the front end, with its cause and the fix. Figures are from
``signoff sim`` or ``signoff run`` on the schematic unless a note says otherwise. Runs marked dev
used scratch configurations outside the repository.

Aux pair cancels the input conductance
--------------------------------------

With the first-cut aux pair (M1 and M2 at 100 um, 1.5 mA) the whole front end read S11 of +1.9 dB
and a Rollett K of -18 at tt. Dev runs of the input impedance at 2.44 GHz showed the cause: with
the aux gates AC-grounded the input was 55 - j35 ohm, with M2 alone driven 25 - j62 ohm, and with
both driven -5.7 - j67 ohm. The pair's current into the secondary is reflected by the transformer
into the primary in phase with v(rfin), so the pair adds about -14.6 mS + j(0.7 pF) to the input
admittance. The aux gates themselves add only about 0.5 + j4.6 mS.

Fix (attempt 1 on the rows s11 and nf_vs_bare): a bounded search of 54 design points over Cser,
Ls, the aux current and width, Cin1, Cin2, a damping resistor at s1, a shunt capacitor at the
primary and Cex. The chosen set halves the aux current to 0.75 mA, splits M1 and M2 into 2-finger
instances, sets Cser to 2.5 pF and the degeneration coils to 1.5 nH. K is now above 6 at every
corner, but S11 is -5.7 dB at tt and -4.8 dB at ff_cold, and the noise-figure drop against the bare
transformer is 0.30 dB. No point of the search reached S11 of -7 dB together with a 1.0 dB drop:
at the full 1.5 mA the drop was 0.44 dB and S11 -1.6 dB. The passive conductance at rfin never rose
above about 13 mS with these knobs. Attempt 2 should change the architecture, for example by
raising the passive input conductance ahead of the pair or by reducing what the pair reflects.

Attempt 2: primary fed straight, input network resized
------------------------------------------------------

The series capacitor came out, the aux gates now take rfin through 7 pF, and the secondary's load
was resized for the reflected conductance. Dev sweeps on parametric copies of the cells (about 400
points at tt, then a three-corner search over Ls, Cex, Cc, the LNA's width and current, the pair's
current and widths, the load coils and a common-mode coil) showed one trade. The total gate
capacitance of M3/M4 (Cgs + Cex) sets both S11 and NF: at Ls 0.8 nH, Cex 1.0 pF gave NF 3.50 dB
and S11 -5.5 dB at tt, Cex 2.0 pF gave 4.25 dB and -10.9 dB. The pair's current moves the input
toward a capacitance, so the worst S11 is at ff_cold, where the pair's gm is highest.

The chosen set is M1 150 um and M2 20 um at 0.4 mA, Cc 25 pF, Cex 1.4 pF, Ls 0.8 nH, the LNA's inputs
at 600 um and the load coils at 8.5 nH. ``signoff sim`` on the transistors at the four corners
(2026-12-24) read S11 -8.84 dB at tt and -7.73 dB at ff_cold, NF 3.63 dB at tt and 4.97 dB at
ss_hot, imbalance at most 0.13 dB, K at least 7.2, and a drop against the bare reference of
0.24 dB at tt (``bare`` bench). S11 meets the limit but misses the -8 dB target at ff_cold by
0.27 dB. The drop stays short.

The aux and transformer paths do not align
------------------------------------------

The plan expected the two paths to add in phase once the primary is fed straight. The aux bench
reads 65 degrees between them at tt (``aux`` bench, 2026-12-24). A transformer with load Z_L on the
secondary and aux current g v(rfin) injected across it gives Z_in = Z_bare / (1 - X), with
X = g j w M Z_L / (Z_L + Z_22). The phase of X, and of the aux path against the transformer's, is
set by the secondary loop alone; the feed of the primary does not enter it. X is real only when the
secondary loop is series-resonant, and then the primary shows its whole reactance, which needs a
series capacitor and brings back the first circuit's trade. The aux_phase row stays listed.

Attempt 3: the pair's operating point
-------------------------------------

With every other part of the final design fixed, the current of the pair was varied through the
width of its mirror leg (Mpaux), which also moves its gm/Id. The drop is the ``bare`` bench on the
schematic at tt. S11 and the NF at ss_hot are the ``sp`` and ``noise`` benches on the extracted core,
with Mpaux changed in the schematic and in the regrouped netlist together. Dev runs, 2026-12-24:

.. list-table::
   :header-rows: 1

   * - Aux current (mA)
     - NF at tt, schematic (dB)
     - Bare reference (dB)
     - Drop (dB)
     - S11 at ff_cold, extracted (dB)
     - K at ff_cold, extracted
     - NF at ss_hot, extracted (dB)
   * - 0.1
     - 3.93
     - 3.95
     - 0.02
     -
     -
     -
   * - 0.2
     - 3.84
     - 3.95
     - 0.11
     - -8.37
     - 9.0
     - 5.42
   * - 0.3
     - 3.78
     - 3.95
     - 0.17
     - -7.62
     - 9.0
     - 5.32
   * - 0.4
     - 3.73
     - 3.95
     - 0.22
     - -6.99
     - 8.9
     - 5.24
   * - 0.6
     - 3.66
     - 3.95
     - 0.29
     - -5.92
     - 5.2
     - 5.13
   * - 0.8
     - 3.62
     - 3.95
     - 0.33
     - -5.02
     - -0.66
     - 5.06
   * - 1.0
     - 3.59
     - 3.95
     - 0.36
     -
     -
     -

Above 0.3 mA S11 misses its limit at ff_cold on the extracted core, and at 0.8 mA the front end is no
longer unconditionally stable. The most that any current gives is 0.36 dB, short of 1.0 dB, and the
idealised study of the topology gives about 0.3 dB at this NF. The pair stays at 0.3 mA and
nf_vs_bare stays listed with its best figure.

Common-mode coil raises the imbalance
-------------------------------------

Joining the degeneration coils at a node returned to gnd through a third coil was tried for common-mode
rejection. In the dev sweeps a 1 nH return raised the imbalance at tt from 0.02 to 0.34 dB with M2 at
20 um, and the search drove the coil to its least value. The sources return to gnd through their own
coils, and balance comes from the gm ratio of M1 (gm/Id near 20) and M2 (near 11). On the extracted core
the ``ac`` bench reads at most 0.11 dB over the corners and 0.21 dB over 20 mismatch samples
(``signoff run``, 2026-12-24).

Larger aux current breaks stability
-----------------------------------

At 0.8 mA the pair's negative conductance took K to -0.66 at ff_cold on the extracted core (table
above). The pair runs at 0.3 mA.

One gate resistance per instance
--------------------------------

The kit's RF model (rfmode=1) adds about 40 ohm of gate resistance per instance whatever its finger
count. With M3/M4 as one 240 um instance each, gate-resistance noise was the largest contributor and
NF was 6.5 dB on the LNA bench. M3/M4 are now 12 instances of 40 um each, and M1/M2 are split into
2-finger instances.

Bias mirror left behind by a resized LNA
----------------------------------------

After M3/M4 grew from 120 to 480 um, the vlna replica still set 100 uA a finger, and the whole front
end drew 17.9 mA (21.4 mW) at tt. The vlna leg now sets 25 uA a finger, which gives 2.44 mA a side
at tt (bias bench).

Wake-up slewed by the LNA gates
-------------------------------

With a 50 uA vlna leg, the wakeup row read 1009 ns at ss_cold against 1000 ns. The leg must charge
both LNA gates (about 16 pF each) after pd falls, and the slewing alone took about 0.4 us. The leg
now carries 200 uA into an 8-finger replica, and wakeup reads 831 ns at ss_cold.

Operating point at ss_cold
--------------------------

The operating point at ss_cold failed ("timestep too small", trouble at M1's gate) in the ac, noise,
sp and bare benches once pd was driven through its 100 ohm source. A 1 Tohm shunt at every node
(rshunt=1e12 in the configuration's options) lets it converge. Dev runs of the ac and noise
benches at tt and ff_cold, with and without it, printed the same figures to every digit.

Secondary left floating in power-down
-------------------------------------

With pd high, M1 and M2 are both off and the secondary (s1, s2) was held only by their leakage, at
about 0.07 V at tt, and the operating point of the tran and wakeup benches needed gmin stepping. An
NMOS switch (1 um) from s2 to gnd, gated by off, now holds the secondary at gnd in power-down.

Transient gain damped by the integration method
-----------------------------------------------

The tran bench first read 19.5 dB at tt where the ac bench gave 21 dB. Gear integration damps the
2.44 GHz output tank at 25 ps steps. Dev runs read 21.24 dB with gear at 10 ps and 21.19 dB with the
trapezoidal rule at 25 ps, so the tran bench uses the trapezoidal rule.

Transformer Q with the other winding open
-----------------------------------------

The primary first read Q 8.19 at 2.4 GHz with the secondary open, because the open winding still
closes a loop through its own capacitance and reflects into the driven one. The series resistance is
now solved with that loop included (4.82 ohm), and both windings read 8.00.

Cascode bias has no room for a replica at 1.08 V
------------------------------------------------

M3 needs its drain at Vdsat + 0.1 V, about 0.27 to 0.31 V, which puts vcas near 0.95 to 1.0 V at
1.08 V. No saturated PMOS source can deliver that, so vcas comes from a diode-connected M5 finger
over a 20.7 kohm rppd at 25 uA. M3 keeps at least 0.125 V beyond Vdsat at every corner (bias bench).

Aux loop stuck low after wake-up
--------------------------------

Without a start-up path the vaux loop stayed at vaux near 0 V after pd fell, because both amplifier
inputs sit near vdd when the mirror comes up with vaux low. A small follower (0.5 um / 2 um) from
drep to vaux lifts it and is off in normal operation.

Swapped secondary catches only at ss_hot
----------------------------------------

The planted fault that swaps the secondary's ends was planned to cost about 11 dB. With the aux pair
at 0.75 mA it cost 5.4 dB, so ``spec:gain`` caught it only at ss_hot with 0.4 dB to spare. Now that
the imbalance row is met, the fault aims at it: dev runs of the ``ac`` bench on the patched copy read
2.39 dB at tt, 2.34 dB at ss_hot and 2.47 dB at ff_cold against 1.0 dB, while the gain falls only to
14.3 dB at ss_hot.

Wake-up held back by the start-up follower
------------------------------------------

After the redesign the wakeup row read 1670 ns at ss_cold against 1000 ns. The saved waveforms showed
vaux climbing at about 0.4 V/us for 900 ns: while drep and srep sit near vdd the loop amplifier is off,
and only the start-up follower (0.5 um / 2 um) lifts vaux. Four times the amplifier's tail current
gained only 60 ns. The follower is now 2 um / 0.5 um (vaux settles in 380 ns), Rb is 3 kohm so that M2's
gate follows vaux through Cin2 in 21 ns, and the LNA's gate resistors are 1.55 kohm, because the supply
current settles only once the gates are within about a millivolt. Dev runs of the ``wakeup`` bench at
ss_cold read 1169 ns with the follower alone, 823 ns with Rb as well and 620 ns with all three. The two
resistors cost 0.08 dB of NF at tt (3.63 to 3.71 dB) and at ss_hot (4.97 to 5.05 dB).

Extraction loses the RF gate resistance
---------------------------------------

Magic extracts one transistor a finger, and the kit's RF model adds its fixed gate resistance per
instance, so the per-finger netlist put about 1 ohm in series with each LNA gate where the schematic
has about 3.8 ohm, and read the noise figure optimistically. It also ran about seven times slower,
because every finger carries the model's non-quasi-static nodes. ``layout/regroup.py`` now regroups
the fingers into the schematic's instances, summing their junction areas and perimeters, and the
configurations simulate that netlist. The sign-off checks that it matches the schematic and holds
Magic's wiring capacitance.

S11 lost on the extracted core
------------------------------

The first extraction of the redesigned core read S11 of -7.72 dB at tt and -6.74 dB at ff_cold, against
-9.15 and -7.73 dB on the schematic, and NF rose by 0.14 dB at tt and 0.29 dB at ss_hot. Dev runs of the
input admittance at 2.44 GHz traced most of the S11 loss to the extracted devices' pre_layout=0 models,
whose fringe capacitance is left to the extraction (conductance 11.8 to 9.1 mS without the wiring
capacitance). Moving the 184 fF under each coupling capacitor from the LNA gate to s1 and s2 gained only
0.16 dB. Of the levers left, a larger Cex cost the most noise (0.15 pF more gave -7.96 dB but 5.42 dB at
ss_hot), so the pair dropped from 0.4 to 0.3 mA (-7.62 dB at ff_cold, 5.32 dB at ss_hot) and the
degeneration coils grew from 0.8 to 1.0 nH (0.25 dB of S11 at no cost in NF).

Transient stalled at ss_cold on the extracted core
--------------------------------------------------

The wakeup bench at ss_cold did not finish in 10 minutes on the extracted core, and 0.3 us took more
than 5 minutes in a dev run. The truncation-error check on the RF model's non-quasi-static charges cut
the time step to about 0.1 ps. With chgtol=1e-12 in the configuration's options the same 0.3 us ran in
3 s, and the whole wakeup bench reads 603 ns. The start-up bench met the same stall and gave the same
figures at tt and ff_cold with and without the option.

Noise-figure targets missed on the schematic
--------------------------------------------

Before the core was drawn the targets were 3.6 dB at tt and 5.0 dB at ss_hot on the schematic, to keep
0.5 dB for extraction. The first redesign met them (3.63 and 4.97 dB). The lower gate-bias resistors for
the wake-up and the lower pair current for S11 on the extraction then cost about 0.15 dB, and the final
schematic reads 3.78 and 5.16 dB (dev runs of the ``noise`` bench on the schematic core with its former
wire-load estimates, 2026-12-24). Extraction added 0.10 dB at tt and 0.16 dB at ss_hot, so the extracted
core read 3.88 and 5.32 dB against the 5.5 dB limit (3.86 and 5.27 dB after the later changes to the
LNA replica). S11 on the same schematic runs is -8.85 dB at
ff_cold, inside the -8 dB target, and -7.62 dB on the extracted core.

LNA bench biased below the core's current
-----------------------------------------

The ``lna`` bench biased the LNA from its own ideal reference and a diode of one M3 finger, kept from
the first cut, and so ran M3/M4 at 2.24 mA a side where the core's bias cell sets 2.8 mA. It read
lna_gain 18.78 dB at tt and 17.57 dB at ss_hot. The bench now places the bias cell itself, as the
model bench does, and reads 19.66 dB at tt and 18.19 dB at ss_hot (``signoff sim``, 2026-12-24). The
row stays short at ss_hot (attempts below).

Attempts on lna_gain
--------------------

- Attempt 1, the first circuit (commit 5fd6cd9): M3/M4 at 480 um behind 14 pF, with Cex 1.5 pF and
  1.5 nH degeneration. Its bench read 20.88 dB at tt and 19.77 dB at ss_hot, met, while the whole
  front end read S11 of -5.7 dB at tt.
- Attempt 2, the resized front end (commit ee82ebb): M3/M4 at 600 um behind 25 pF, with Cex 1.4 pF and
  0.8 nH, set for S11 and NF of the whole front end. The bench read 18.11 dB at ss_hot.
- Attempt 3, before the LNA replica's change below (dev runs of the ``lna`` bench on the schematic,
  2026-12-24, with M5rep at 16 um and a 200 uA vlna leg). The load
  coils from 7.0 to 8.5 nH give at most 18.24 dB at ss_hot (8.0 nH, where tt falls to 19.02 dB). More
  current through a smaller M3rep does reach the row, but not with S11 held:

  .. list-table::
     :header-rows: 1

     * - M3rep
       - LNA current at tt, both sides (mA)
       - lna_gain at ss_hot (dB)
       - lna_gain at tt (dB)
       - S11 at ff_cold, schematic (dB)
       - NF at ss_hot, schematic (dB)
     * - 40 um (as built)
       - 5.55
       - 18.19
       - 19.66
       - -8.85
       - 5.16
     * - 35 um
       - 6.20
       - 18.62
       - 20.08
       -
       -
     * - 30 um
       - 7.04
       - 19.09
       - 20.55
       - -7.85
       - 4.86

  The extraction costs about 1.2 dB of S11 at ff_cold, so the 30 um replica would read about -6.6 dB
  there against the s11 limit of -7 dB, and the front end's power would rise to about 9.4 mW at tt.
  The current stays at 2.8 mA a side at tt. After the LNA replica's change for the crossings
  (section below), which holds the current higher at ss_hot, lna_gain reads 18.31 dB at ss_hot and
  19.71 dB at tt (``signoff run``, 2026-12-24), and stays listed.

Attempts on the aux rows
------------------------

aux_boost, aux_noise and aux_phase are read on the ``aux`` bench, the balun alone into a stand-in of
the LNA's input. The three designs give, worst over tt, ss_cold and ss_hot (``signoff sim`` of the
``aux`` bench at each commit, and dev runs with the bench's reference current scaled for the final
design, 2026-12-24; ff_cold was not run in these sweeps, and the sign-off run finds no row's worst
figure there):

.. list-table::
   :header-rows: 1

   * - Design
     - Pair current (mA)
     - aux_boost, least (dB)
     - aux_noise, worst (dB)
     - aux_phase, worst (deg)
   * - attempt 1, first circuit (5fd6cd9)
     - 0.78
     - 0.60 (ss_cold)
     - 2.18 (ss_hot)
     - 42.0 (tt)
   * - attempt 2, primary fed straight (ee82ebb)
     - 0.43
     - 0.90 (ss_cold)
     - 2.02 (ss_hot)
     - 71.8 (ss_cold)
   * - attempt 3, final design
     - 0.1
     - 0.24 (ss_cold)
     - 2.00 (ss_hot)
     - 77.4 (ss_cold)
   * -
     - 0.3 (final)
     - 0.70 (ss_cold)
     - 2.03 (ss_hot)
     - 72.5 (ss_cold)
   * -
     - 0.6
     - 1.18 (ss_cold)
     - 2.13 (ss_hot)
     - 71.2 (ss_cold)
   * -
     - 1.0
     - 1.66 (ss_hot)
     - 2.26 (ss_hot)
     - 70.9 (ss_cold)

No current gives the 2.5 dB boost, and the boost and the noise move against each other: the noise
row holds at tt only up to 0.3 mA (1.49 dB) and never at ss_hot, where the metal's tc1 raises the
transformer's own loss. The phase is set by the secondary loop (section above) and barely moves with
the current. The three rows stay listed with their figures at 0.3 mA.

Model bench on schematic blocks
-------------------------------

The first model bench took its blocks from the schematic cells, with the core's pin capacitance read
from the extraction. Against the whole circuit on the extracted core it read gain_error_db of 0.43 dB
at tt, 0.48 at ss_hot, 0.65 at ss_cold and 0.28 at ff_cold, so ss_cold missed the 0.5 dB limit. Nearly
all of it was in the balun: its output into the LNA stand-in sat 0.38 to 0.56 dB below the whole
circuit's s1 - s2, while the same bench on the schematic core agreed within 0.003 dB. The capacitance
of the core's inner nets (M1's and M2's gates, the LNA's gates and the cascode nodes) was missing
from the blocks. The bench now splits the extracted core into its aux pair, LNA and bias by the
nets that each owns, with rfin's wiring in the aux pair and the LNA's pins in the LNA, and runs the
blocks from that split. It reads at most 0.015 dB (section "Model" of ``doc/datasheet.rst``).

Power-down leakage at ff, 105 C
-------------------------------

The crossing run at ff, 105 C, 1.08 V read a power-down current of 2.0 uA against 1.0 uA. A dev run of
the ``bias`` bench split it into 0.59 uA in the bias cell, 0.72 uA in the aux pair and 0.69 uA in the
LNA. Three clamps put the whole supply across an off device. The switch that held s2 at gnd (section
"Secondary left floating in power-down") left M1 with vdd across it, and the clamps on srep and
xsink did the same to M1rep and Msinkc, whose gate sits some 50 mV above gnd while iref's current is
steered away. Dev runs at ff_hot, 2026-12-24:

- the s2 switch removed: 1.33 uA;
- the srep and xsink clamps removed as well: 0.94 uA;
- a four times wider steering switch on top: 0.91 uA, not kept.

The three clamps are gone, and the floating nodes sit in a stack of two off devices. The secondary
floats at about 0.1 V in power-down (0.11 V at tt, 0.12 V at ff_hot), and the operating points
converge with the configuration's 1 Tohm shunt, which the first circuit did not have. The LNA's
0.69 uA is the floor at that corner.

LNA current spread at the crossings
-----------------------------------

With M5rep at half of M5's current density, the ``bias`` bench read the LNA current at 2.58 mA at
ss_hot with the metal 30% high and 2.95 mA at ff, -40 C, 1.32 V with wcs passives, so the spread
(0.37 mA) was wider than the bias_lna_current row's window of 2.6 to 2.95 mA. The degeneration coil's
resistance, which the replica does not carry, lowers the current most at the hot, high-metal end.
Dev runs of the ``bias`` bench at those two crossings and at ss_hot and ff_cold, 2026-12-24:

.. list-table::
   :header-rows: 1

   * - Replica
     - ss_hot_metal (mA)
     - ss_hot (mA)
     - ff_cold (mA)
     - ff_cold_wcs (mA)
   * - M5rep 16 um (before)
     - 2.577
     - 2.651
     - 2.868
     - 2.951
   * - a resistor under M3rep (rppd, 10 um by 1.08 um)
     - 2.863
     - 2.951
     - 3.208
     - 3.350
   * - M5rep 32 um
     - 2.462
     - 2.531
     - 2.768
     - 2.887
   * - M5rep 8 um
     - 2.740
     - 2.822
     - 3.011
     - 3.061
   * - M5rep 5 um
     - 2.880
     - 2.969
     - 3.128
     - 3.160
   * - M5rep 5 um, the vlna leg at 72.8 um (182 uA)
     - 2.655
     - 2.733
     - 2.881
     - 2.917

A resistor widens the spread, because its resistance does not follow the metal. A denser M5rep puts
M3rep at a lower drain voltage and narrows the spread to 0.26 mA, and the narrower vlna leg centres
it. All eight corners of CI and the crossings now read 2.65 to 2.92 mA, and the wake-up row reads
627 ns at ss_cold.

Noise figure with the metal 30% high
------------------------------------

At ss_hot with the windings' and coils' resistance 30% high (Q 4.3 to 4.7 at 105 C) the ``noise``
bench on the extracted core reads 5.83 dB against the 5.5 dB limit. Three levers were tried there,
each with the schematic and the regrouped extraction changed together (dev runs with
``crossings/crossings.toml``, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Attempt
     - NF at ss_hot_metal (dB)
     - S11 at ss_cold_bcs (dB)
   * - as built
     - 5.83
     - -7.37
   * - load coils 8.0 nH, to centre the output tank at ss_hot
     - 5.85
     -
   * - LNA current 25% higher (M3rep 30 um)
     - 5.51
     - -6.70
   * - aux pair at 0.6 mA
     - 5.57
     - -5.71 (K 4.8)

None reaches 5.5 dB, and the two that come near it break S11 at the crossing, as the same levers do
at ff_cold on the CI corners. The specification defines the windings and coils at Q 8, so the case
stays listed.

Supply surge after pd falls
---------------------------

The ``wakeup`` bench on the extracted core, with the new ``wakeup_peak`` row, read a supply peak of
2.22 (tt) to 3.75 (ff_cold) times the settled current, 16.5 mA against 6.1 mA at ss_cold (dev runs,
2026-12-24). The vlna replica's cascode M5rep takes its gate from vcas, which rises slowly. Until
vcas is up the replica sinks nothing, so the 182 uA leg charges vlna and both LNA gates to about
1.0 V, and M3/M4 conduct hard once the cascodes turn on, until the gates discharge.

Fix: an inverter on vcas (Mholdp, Mholdn) drives Mofflna, which now holds vlna at gnd in power-down
and until vcas has risen. This left 1.62 at ff_cold, where the slow rise of s1 and s2 after the
gates are biased coupled through Cc into the LNA gates (+42 mV). With Cc cut to 18 pF the peak is
1.09 (ss_cold) to 1.38 (ff_cold), the wake-up 555 ns and the bias settling 539 ns at worst.

Cc held by S11 at ff_cold
-------------------------

Cc was 25 pF a side, about a fifth of the core, for 2.6 ohm of reactance. Its series reactance still
detunes the input match, so S11 at ff_cold on the extracted core sets the floor (``sp`` bench, dev
runs of 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Cc (pF)
     - 25
     - 20
     - 18
     - 16.8
     - 15
     - 10
     - 5
   * - S11 at ff_cold (dB)
     - -7.62
     - -7.27
     - -7.09
     - -6.94
     - -6.73
     - -5.87
     - -3.93

At tt 10 pF already fails (-6.99 dB). Cc is 18 pF, with 0.09 dB of margin on S11 at ff_cold. The core
went from 162,255 um2 to 168,729 um2 with the two new bias legs and the wake-up hold at 25 pF, and to
150,610 um2 with Cc at 18 pF (``core.area_um2`` of ``signoff/core.toml``). The phase error, a stretch
row, moved from 5.50 to 5.58 degrees at ff_cold.

Power-down leakage read as a missing prefix
-------------------------------------------

At ss_cold the power-down current is 0.16 pA, which ``signoff`` took for a figure lacking its unit's
prefix, so the row read as not measured. The committed bias cell gives the same 0.13 pA. The ``bias``
bench now lists ``i_pd_ua`` in ``as_printed``.

LO path: CMOS stages after the CML divider
------------------------------------------

The LO path's first cut followed the CML latches with a self-biased inverter. At ss_cold and 1.08 V
it idled at 0.546 V with 1.8 uA, both devices below threshold, its gain at 2.44 GHz was about 1 and
the phases stuck (dev bench, ss_cold). Inverters DC-coupled to the latches gave narrow pulses at tt,
because the duty cycle followed where the inverter's threshold met the slow edge. A tailless NMOS pair
into a PMOS mirror fixed the gain, but its duty cycle moved from 47% at tt (1:1 mirror) to 54 to 60%
(1:2), which made 33 to 36% pulses and 80 overlaps at tt. Weak cross-coupled inverters at three
levels after the mirror now switch the true and complement outputs together and hold the phases at
52 to 55% at every corner.

LO path: runt pulses at ss_cold
-------------------------------

A 100 ps pulse formed by the NAND of adjacent phases and passed through three inverters reached only
0.44 to 0.51 V at ss_cold, below the switches' conduction threshold vcm + Vth of 0.78 V. The first
``lo`` bench judged pulses at mid-swing and passed them, so it now takes every edge at vcm + Vth, read
from the mixer's switch at each corner. The pulse is now formed just before the last driver, by a NAND
with an 8u/8u NMOS stack. A 6u stack still peaked at 0.76 V.

LO path: current in power-down
------------------------------

With pd high the converter pairs' inputs rest at vdd, so their mirror diodes fed the rest pull-downs
and the LO path drew 343 uA at tt. A 24u PMOS head on the mirrors cuts it to 0.20 uA. An 8u head
starved the mirrors and stopped the division at both ss corners.

LO path: settling and the start state
-------------------------------------

A 3 ns settle was too short at ss_hot, where the period of the pulses spread by up to 2.4%, so the
``lo`` bench settles for 10 ns before its 20 judged LO periods. With the whole front end placed in
that bench the ss_cold operating point failed (timestep too small at the LNA's coupling capacitor),
so the bench places the bias cell alone, and the level shifters' latches get an .ic that matches the
divider's start.

LO path power
-------------

The ``lo`` bench reads 4.74 mW at tt against the 4 mW row (2026-12-24, schematic). Three attempts:

- a half-size CML-to-CMOS converter with a weaker NAND gave 4.25 mW, and neither ss corner divided;
- a 6u/4u NAND with a 12u driver gave 4.42 mW, and the ss_cold pulse peaked at 0.51 V;
- the final cell gives 4.74 mW, with every pulse above vcm + Vth at every corner.

On the second cell at tt the level shifters drew 1.45 mA, the NANDs 0.56 mA, the vdrv drivers about
0.85 mA, the latches 0.44 mA and the input buffer 0.31 mA. About 0.5 mA of the level shifters' share
is the pairs' static current. The rest is set by the switch gates and the fan-out of 2. The row stays
listed with 4.74 mW.

LO path at 5.5 GHz and under mismatch
-------------------------------------

At 5.5 GHz the divider still divides at ss_cold and ss_hot (latch period 364 ps at ss_cold), but the
level shifters' phases reach 61% duty cycle, and the four outputs sit at 0.86 to 1.12 V together, so
``lo_divides`` reads 0 there. The CI band, 4.80 to 4.967 GHz, divides in order at every corner. Under
mismatch at tt the pulse centres stray by 1.30 to 7.04 degrees (20 samples, 7 over the 3 degree row).
A first cell reached 11.6 degrees. The 1u converter pairs and 0.3u keepers at slow input edges are the
likely cause; larger devices there were not yet tried. Both rows stay listed.

Mixer input resistance follows the LO pulses
--------------------------------------------

The ``rx`` bench reads the real mixer's parallel input resistance from the current through Cm. With
a stand-in LO at tt it gave 529 ohm with 5 ps edges and 739 ohm with 25 ps edges. With the LO cells
of the session it read 568 ohm at tt (an early cell whose pulses overlapped at ff_cold), then 1009
and 1061 ohm as the pulses were narrowed to clear the overlap, and 2226 ohm at ss_cold, against the
row's 363 to 675 ohm (dev runs on the schematic, 2026-12-24). The switches conduct only while the
pulse is above vcm + Vth, which is 23% of the period at tt and 10 to 13% at ss_cold, so each RF side
sees the baseband for less of the period than mixer_load assumes. Attempts on the mixer side:

- baseband capacitors cut from 1.5 to 0.5 pF: 1056 ohm at ff_cold, no clear change;
- a narrower replica switch (0.75 um for 0.9 um), which lowers vcm by about 27 mV: 1009 to 891 ohm
  at tt and 2226 to 1934 ohm at ss_cold, not adopted because it moves Rsw toward its 130 ohm bound.

The sign-off run of the final cells (CI, 2026-12-24) reads 1059 ohm at tt, 789 at ff_cold, 2402 at
ss_hot and 4292 at ss_cold. The remedy lies in the LO path, with pulses that nearly abut at vcm + Vth
at every corner, and it trades against lo_power. The row stays listed. rx_gain is 21.5 dB at tt and
at least 21.0 dB at every corner, because the lighter load raises the LNA's gain.

Receiver power
--------------

rx_power reads 12.57 mW at tt against 12 mW. The front end with the mixer and the switch drive takes
about 7.8 mW (the switch drive 0.12 mW with its bias leg), and the LO path 4.74 mW. The row follows
lo_power and stays listed with it.

Mixer switches in the RF model
------------------------------

With rfmode=1 on the switches the ``rx`` run at tt had not finished after 13 CPU minutes; with the
quasi-static model it took 271 s. The RF model's gate resistance, about 40 ohm an instance, adds
about 1 ps to a 25 ps edge into a switch gate, so the switches use the quasi-static model.

Receiver operating point at ss_cold
-----------------------------------

With an .ic on one latch only, the ``rx`` bench's operating point failed at ss_cold (gmin, source
stepping and the transient operating point). Both latches, both level shifters and the pulse gates'
inputs now start in one stated state, as in the ``lo`` bench.

The lo_order fault reran the receiver transient at every corner
---------------------------------------------------------------

The planted fault lo_order was aimed at iq_phase, which the rx bench reads from a 300 ns transient
with 5 ps steps (377 to 462 s of CPU a corner). A fault reruns its row at every corner, so the fault
alone cost about as much CPU as the rx bench itself and set CI's critical path.

Fix: a bench of its own, ``rotation`` (``tb/rotation.spice``, post ``snapbalun.rotation``), runs
the whole receiver with the rx bench's divider start for 60 ns, with a 2.48 GHz tone above the
2.44 GHz LO. One 40 MHz baseband period from 35 to 60 ns holds 61 LO periods, after the LO path and
the 16 MHz baseband pole have settled. Its row iq_rotation reads 1 when Q lags I by 45 to 135
degrees, -1 when it leads, and 0 when the record cannot tell, and lo_order now fails that row.
The rx bench stays in CI with its rows.

``signoff sim`` of 2026-12-24 (extracted core with Cex 1.5 pF, schematic receiver):

========  ===========  ==============  ==================
Corner    iq_rotation  Q against I     CPU (ngspice)
========  ===========  ==============  ==================
tt        1            -90.00 deg      112 s
ss_hot    1            -90.00 deg      76 s
ss_cold   1            -90.10 deg      105 s
ff_cold   1            -90.00 deg      104 s
========  ===========  ==============  ==================

With tests/faults/lo_order.patch applied to a copy, the bench at tt read iq_rotation -1 (Q 90.00
degrees ahead of I), so the row is missed as intended.

S11 margin at ff_cold
---------------------

With Cc at 18 pF, chosen for the wake-up peak, S11 on the extraction was -7.09 dB at ff_cold,
0.09 dB inside the -7 dB limit, where 0.5 dB of margin is asked for. The vlna hold did not free a
larger Cc, because the peak at ff_cold comes from the rise of s1 and s2 after pd falls, coupled into
the LNA gates through Cc, and the hold only keeps vlna low until vcas is up.

``signoff sim`` of the sp, noise and wakeup benches on the extraction (2026-12-24), S11 at ff_cold,
NF at ss_hot (its worst corner), the wake-up peak at ff_cold:

=========  =========  =======  =========  =========  ===========
Cc (pF)    Cex (pF)   Ls (nH)  S11 (dB)   NF (dB)    wakeup_peak
=========  =========  =======  =========  =========  ===========
18         1.4        1.0      -7.09      5.26       1.38
22         1.4        1.0      -7.42      5.27       1.51
25         1.4        1.0      -7.62      5.27       1.62
30         1.4        1.0      -7.88      5.28
18         1.4        0.9      -7.01      5.27
18         1.4        1.1      -7.04      5.27
18         1.4        1.2      -6.90      5.28
20         1.45       1.0      -7.57      5.32       1.44
25         1.45       1.0      -7.94      5.33
18         1.5        1.0      -7.69      5.38       1.38
20         1.5        1.0      -7.89      5.38       1.44
22         1.5        1.0      -8.06      5.38
=========  =========  =======  =========  =========  ===========

Fix: Cex 1.5 pF (from 1.4 pF) with Cc kept at 18 pF and the coils at 1.0 nH. S11 is -7.69 dB at
ff_cold and the wake-up peak stays at 1.38, at a cost of 0.12 dB of NF at ss_hot (5.38 dB against
5.5). The core grows from 150,610 to 151,011 um2 and passes ``signoff run signoff/core.toml``.

The distribution's python3 refuses pip installs
-----------------------------------------------

With /usr/bin/python3 (3.13) first on PATH, ``pip install`` stops with "externally-managed-environment"
(PEP 668), so CI stopped before any bench ran.

Fix: ``make python-deps`` creates build/venv and installs numpy, scikit-rf, pytest and matplotlib
into it. The Makefile exports PATH with build/venv/bin first, so its recipes and the sign-off's
posts (which call ``python3 -m snapbalun...``) run the environment's interpreter, and ``.ci/run``
installs python3-venv, calls ``make python-deps`` and puts the same directory first on PATH.
In a fresh clone with PATH=/usr/bin:/bin:/usr/local/bin and an empty HOME (2026-12-24), ``make
python-deps`` took 30 s, the noise bench at tt ran its post through make (NF 3.94 dB), the sp bench
ran its post with build/venv/bin exported as ``.ci/run`` does (S11 -8.95 dB), and ``make
check-python`` passed 104 tests.

LO bench threshold from the transient operating point
-----------------------------------------------------

Cause: the ``lo`` bench read vcm + Vth from a standalone ``op``, which ignores the divider's .ic
start. At ss_cold gmin and source stepping failed and the point came from ngspice's transient
fallback (2026-12-24, lo bench, schematic), so the threshold rested on a metastable divider.

Fix: the standalone op is gone. The bench takes v(bbip) plus the lo0 switch's vth over the 20
judged periods of the transient, whose own operating point converges from the stated start at every
corner and in every mismatch sample (no transient fallback in the 36 runs of 2026-12-24, lo bench, LO
cell on the schematic, mixer and switch drive extracted). It reads 0.765, 0.630, 0.669 and 0.883 V at tt, ss_hot, ss_cold and ff_cold with the
13 um switch, and 0.729 to 0.799 V over the 20 samples, since the lo0 switch carries its own Vth
mismatch.

LO pulses overlap at the lower switch threshold
-----------------------------------------------

Cause: the 13 um switch with 0.4 V of replica overdrive lowers vcm + Vth from 0.90, 0.77 and 0.78 V
to 0.765, 0.630 and 0.669 V (tt, ss_hot, ss_cold). The first LO cell's pulses, which cleared each
other at the old threshold, are 26.7%, 26.0 to 26.5% and 26.3% of the period wide at the new one,
and lo_overlap reads 80 at tt, ss_hot and ff_cold (2026-12-24, lo bench, LO cell on the
schematic, mixer and switch drive extracted, with
lo_duty 0.211, 0.142, 0.079 and 0.228 at tt, ss_hot, ss_cold and ff_cold, 4.58 mW at tt).

Fix: none in the LO cell that holds the other rows (see the next note). The switch returns to a
threshold at which the first cell's pulses clear each other.

Pulse width at the ss corners sits on a cliff
---------------------------------------------

Cause: the 25% pulse is formed at rail level and passes a NAND and a driver, which shrink it by the
threshold voltage against the edge slope: about 3 ps at tt and 17 ps at ss_cold. Near a runt, the
width at vcm + Vth at ss moves about ten times as far as at tt for one change of the phases' duty:
a converter mirror of 1:2.0, 1:2.4 gave 22.9% and 30.3% at ss_cold against 25.7% and 26.3% at tt.
Every sizing that narrowed tt narrowed ss_hot and ss_cold more, and ss_hot stayed about 2% wider
than ss_cold.

Fix: not found. The best cell (phase buffers, 36u/14u drivers, 2026-12-24, lo bench, LO cell on
the schematic, mixer and switch drive extracted)
held lo_overlap at 0 at the four corners at 4.88 GHz with lo_duty 0.211, 0.182, 0.152 and 0.227,
but read 8.86 mW at tt, overlapped at ss_hot at 4.967 GHz (27.8 to 29.7% wide, against 20.8% at
4.80 GHz) and in one of 20 mismatch samples at tt (mixer on its schematic), where lo_quadrature ranged from 0.39 to 7.41
degrees. It was not adopted. The attempts are doc/attempts/lo_duty_1.rst to _3.rst.

Quadrature under mismatch
-------------------------

Cause: the converter pairs (1 um) and keepers (0.3 um) set the phases' edges, and their Vth
spread against the slow latch edges moves a pulse centre by several ps. The first cell reads 1.24
to 7.23 degrees over 20 samples at tt (7 over 3 degrees), and the buffered cell above 0.39 to
7.41 degrees, because it left those devices as they were.

Fix: not tried in this session. Larger converter pairs and keepers, with more latch current for
steeper input edges, remain the lever, at a cost in lo_power.

LO phases at 5.5 GHz at the ss corners
--------------------------------------

Cause: the converter mirror (1:2) pulls its output up faster than the pair pulls it down, and the
two inverters behind it add to the difference. At 4.88 GHz this holds the phases a few per cent
above 50%, which the 25% pulses need to reach vcm + Vth at ss_cold. At 5.5 GHz the same difference
is a larger share of the 364 ps period: the mirror outputs are high 56.6% (ss_cold) and 59.6%
(ss_hot) of it, the phases 65 to 66% and 76%, and the switch gates stay high (lo_duty 0.95 and
1.00, lo_divides 0). Runs: ``lo`` bench deck, 2026-12-24, ss_cold and ss_hot, flo2 = 5.5 GHz, LO
cell, mixer and switch drive on the committed schematics.

Fix: not found. Three variants, all 2026-12-24 on the same deck:

- 1.5x latch current with 2x converter pairs and mirrors: the larger gates slow the 4 kohm latch
  loads, the latch swing falls (0.28 V at ss_hot), the phases reach 67% at ss_cold and stick at
  ss_hot; 5.06 mW at tt (lo_duty 0.184, no overlap);
- 1.5x latch current with a 1:1.6 mirror: the ss_hot phases come to 47.3% at 5.5 GHz, in
  quadrature, but no switch gate reaches vcm + Vth, and at 4.88 GHz the ss_cold pulses vanish too
  (lo_divides 0 in the CI band); 4.70 mW at tt, lo_duty 0.156;
- 1.5x latch current with doubled converter keepers: one converter latches for good at ss_hot.

No mirror ratio serves 4.88 and 5.5 GHz at both ss corners while the pulse is the overlap of two
rail-level phases. Records: doc/attempts/lo_divides_1.rst to _3.rst.

Quadrature under mismatch with larger converter devices
-------------------------------------------------------

Cause: every stage from the converter pairs to the drivers turns its Vth spread into a timing
error against its own input slope, and the converter pairs and keepers were only the largest.

Fix: not found. Converter pairs, mirrors and keepers at four times the area (same W/L, L 0.26 um),
with 1.5x latch current at the same swing, gave 1.07 to 6.44 degrees over 20 samples at tt (11
over 3 degrees, worst sample 9; the landed cell 1.30 to 7.04, 7 over, worst sample 5 at 7.04,
now 5.61). The longer devices slow the converter outputs, so samples 9, 10 and 18 rose from about
2.2 to 2.6 degrees to 6.1 to 6.4. lo_duty over the samples fell to 0.081 to 0.130 (pulses 19.3%
at tt) and lo_power rose to 5.33 mW at tt. Runs: ``lo`` bench deck, 2026-12-24, tt mismatch,
seeds 1 to 20, 4.88 GHz, LO cell, mixer and switch drive on the committed schematics. Record:
doc/attempts/lo_quadrature_mismatch_3.rst.

Switch sink starved at the low vcm
----------------------------------

Cause: with the replica narrowed for 0.4 V of overdrive, vcm falls to 0.14 V at ss_cold, and the
sink (10 um by 2 um) needs about 0.26 V of Vdsat at 50 uA. At 20 um by 0.5 um it still carried only
40 uA at ss_cold (isw at 0.42 V on the diode against 0.19 V on the sink's drain).

Fix: the mirror is 20 um by 1 um, four fingers. The sink then carries 42.7 uA at ss_cold and 55.6 uA
at ff_cold (swdrive bench, schematic, 2026-12-24). A 50 uA source into isw on the switch drive alone
gives 0.83 to 1.06 times 50 uA over the corners; longer (2 um, 4 um) or wider (80 um) mirrors moved
this by under 0.05, because the diode and the sink sit at different drain voltages. The spread
moves vcm by about 10 mV and is inside the rsw rows, which hold 73 to 123 ohm.

Benches' probes lost on the extraction
--------------------------------------

Cause: Magic names every finger and plate on its own (X0, X1, ...), so the rx bench's probe of the
current through Cm (@r.xrx.xmixer.xcmp.r1[i]) and the Vth probes of the swdrive and lo benches
would not find their devices once the mixer is simulated from its layout.

Fix: layout/mixer.py --name regroups the switches' fingers into the schematic's instances (with
layout/regroup.py's functions) and gives the MIM and rhigh devices the schematic's names; the
Makefile writes build/extracted/mixer_named.spice and swdrive_named.spice this way.

LO lines with unequal neighbours
--------------------------------

Cause: the four LO lines under the switch row swap to the reverse order at the centre, which
equalises their length and crossings, but a reversed order keeps the same neighbours. The two inner
lines (lo90, lo180) carried 8.3 fF of wiring and the outer ones 6.7 to 6.8 fF, and the rx bench on
that extraction read iq_phase 0.33 deg and iq_gain 0.07 dB at tt (0.13 dB at ss_cold), against
about 0.001 on the schematic (rx bench, 2026-12-24, landed LO path).

Fix: grounded shields between and beside the lines; the extraction then gives 9.65 to 10.07 fF a
line.

Baseband capacitors credited with a driver-load effect
------------------------------------------------------

Cause: a scratch rx run with 3 pF baseband capacitors read mixer_zin 1866 ohm at ss_cold against
2027 ohm, but its schematic mixer carried no LO wiring, while the reference ran the extraction.

Fix: the 3 pF mixer was drawn and extracted, and then read 2002 ohm (rx bench, ss_cold,
2026-12-24). The capacitors went back to 1.5 pF, and comparisons are made on the same netlist kind.

Switch threshold between the LO pulses and the rsw window
---------------------------------------------------------

Cause: holding Rsw within 70 to 130 ohm with the switch's source 50 mV either side of vcm needs
about 0.4 V of replica overdrive, since 50 mV is a sixth of the first design's 0.3 V. A 13 um switch
on a 0.4 um replica held 73 to 123 ohm there, and with the drawn mixer it moved mixer_zin to 733 ohm
at tt and 2027 ohm at ss_cold (from 1059 and 4292). Its threshold vcm + Vth is 0.13 V lower, and the
LO path's pulses, which cleared each other at the old threshold, overlapped at tt, ss_hot and
ff_cold (lo_overlap 80, ``lo`` bench, 2026-12-24). No LO cell tried held both (records
doc/attempts/lo_duty_1.rst to _3.rst).

Fix: lo_overlap was met and stays met, so the switch went back to 20 um and the replica to 0.9 um,
in the drawn mixer too. With the extracted mixer and switch drive (``signoff sim`` of 2026-12-24,
``swdrive`` bench) Rsw reads 85 to 103 ohm at vcm, 115 to 137 ohm 50 mV above it and 67 to 82 ohm
50 mV below, and vcm runs from 0.26 V (ss_cold) to 0.55 V (ff_cold). rsw_above and rsw_below are
listed. The block rows that had been set for the 13 um design were set for the 20 um one: the LO
load per phase (38.9 to 45.9 fF, extracted) is held to 50 fF, and vcm to 0.25 to 0.56 V.

The Rsw window against vcm's lower bound
----------------------------------------

Cause: the replica holds the switch's overdrive constant, so Rsw at vcm still moves with mobility
from 85 ohm (ff_cold) to 103 ohm (ss_hot), and 50 mV at the source moves a 0.30 V overdrive by a
sixth. The window of 70 to 130 ohm allows a spread of 1.86, and the first design spreads 2.05. About
0.35 V of overdrive brings the spread to 1.83 (15.8 um switch, 0.6 um replica: rsw_above 111.5 to
129.7 ohm, rsw_below 70.7 to 85.1 ohm), but vcm then falls to 0.20 V at ss_cold, below the filter's
0.25 V (``swdrive`` bench on the schematics, ``signoff sim --schematic``, 2026-12-24).

Fix: none that holds both with a constant-overdrive replica. The first design keeps vcm in the
filter's range, and rsw_above and rsw_below stay listed (doc/attempts/rsw_window_1.rst to _3.rst).

Switch gates short of the threshold at the slow corners
-------------------------------------------------------

Cause: the first LO cell formed each pulse in a NAND of adjacent phases and passed it through an
8u/12u driver, whose rising edge had to climb to 0.30 V under vdd. At ss_cold the pulse lost 65 ps
there (14 ps at tt), stayed above vcm + Vth for 11 to 12% of the period, and mixer_gain read -4.57 dB
(CI run of 2026-12-24, extracted mixer).

Fix: two-inverter phase buffers, a NAND that starts the pulse in a 24 um driver PMOS, and an
inverter on the end phase that drives a separate 12 um end NMOS, so that the end does not wait for
the driver's gate. The pulses now stay above vcm + Vth for 21.5 to 23.9% of the period at every
corner, lo_duty reads 0.165 at ss_cold, and mixer_gain -1.03 to -1.16 dB (``lo`` and ``rx``
benches, ``signoff sim``, 2026-12-24, runs build/dev/lead/lo_pe8 and rx_pe8). The LO path draws
7.22 mW at tt instead of 4.72 mW.

CML pulse gates on the divider's outputs
----------------------------------------

Cause: the tail-less latches swing 0.53 to 0.99 V at ss_cold and 0.42 to 1.10 V at tt, and every
device hung on their outputs cuts this. AND gates of adjacent phases (two steered pairs into shared
loads) at 50 to 100 uA a tail did not steer fully from that swing, so the pulse rose 0.02 to 0.17 V
above zero at tt and at most 0.09 V at ss_cold (never, in one sizing), against 0.4 to 0.6 V below. With six devices a
latch node the swing fell to 0.60 to 0.96 V at ss_cold, and with 2 um pairs at about 160 uA the
divider's edges came 116 to 220 ps apart at tt instead of 102.5 ps.

Fix: not found with the divider as it is. A CML buffer between the latch and the gates (250 uA,
2 kohm) kept the divider, but its own low level then left the gates' off devices within a threshold
of their sources. Runs: scratch ``lo`` bench deck, 2026-12-24, tt and ss_cold, 4.88 GHz, LO cell,
mixer and switch drive on the schematic (cells c1 to c11).

Offset current off the tails' ratio
-----------------------------------

Cause: the offset that places an AND gate's threshold between the one-phase and two-phase states
came from an ilo mirror device with its drain at the loads (0.6 to 0.9 V), while the tails sat at
0.3 to 0.4 V. With l = 0.13 um it carried about 63 uA against the tails' 34 uA at tt, and the gate's
output never went positive.

Fix: the offset is a replica pair, both drains on the true side, on one of the gate's own inputs,
so that its source and tail sit where the steered pairs' do. Each latch node then carries one more
device, which is what pushed the swing down in the note above. Runs: as above, cells c1 to c3.

CMOS gates driven straight from the latch
-----------------------------------------

Cause: the latch's low level (0.42 V at tt, 0.53 V at ss_cold) is near an NMOS threshold, so an NMOS
gated by it is never off. The landed pulse gate with its start input on the latch output gave
pulses 48.6 to 48.8% wide (lo_overlap 81 at tt). A mirror fed by a stack of the start and end phases
conducted in the one-phase states and stayed high for 36.6% of the period.

Fix: none. Any CMOS gate on the latch outputs needs a level shift or a converter, as the landed
cell has. Runs: as above, cells s1 and c12 to c14.

NOR switch drivers widen the pulses at the slow corners
-------------------------------------------------------

Cause: with the pulse formed in the driver itself (two series PMOS, two parallel NMOS), the end
of a pulse is the falling edge through the end NMOS and the start of the next is the rising edge
through the series pair. At ss_cold and ss_hot the pair's rise and the NMOS fall both slow, but the
fall reaches vcm + Vth later against the period, so the pulses stayed 2.5 to 5% of the period
wider than at tt. Runs: ``lo`` bench deck, 2026-12-24, schematic, 13 um switch, 4.88 GHz, 32u+32u
pair with a 16u end NMOS: 21.7% at tt, 24.1% at ss_cold, 26.7 to 27.2% at ss_hot (overlap 80);
with a 10u end NMOS 24.8% at tt and 28.6% at ss_cold (overlap 80).

Fix: not used. The series pair also needs four times the gate area of a single PMOS for the same
rise, and the LO path drew 6.5 to 8.1 mW at tt.

A 100 ps pulse is lost in a NAND and inverter chain at ss_cold
--------------------------------------------------------------

Cause: a NAND (3u stack, 5u end PMOS) followed by 1.5u/3u and 4u/8u inverters narrowed the pulse
in each stage at ss_cold until the driver's gate stayed above 0.48 V and the lines never rose
(lo_divides 0), while tt read 24.8%. Run: ``lo`` bench deck, 2026-12-24, schematic, 13 um switch,
ss_cold and tt, 4.88 GHz.

Fix: the pulse is formed one stage before the driver, and the phases are buffered instead.

Converter outputs short of the rails at ss_cold
-----------------------------------------------

Cause: loaded with the NAND stacks of the pulse formers (12u NMOS and 8u PMOS a phase), the
converters' outputs swung from 0.08 to 1.05 V at ss_cold (vdd 1.08 V) with slow edges. The NAND
then switched 57 ps after its phase against 25 ps for a lightly loaded inverter on another phase,
and the pulses shrank to 17.1% at ss_cold while tt read 24.8%. Run: ``lo`` bench deck,
2026-12-24, schematic, 13 um switch, 4.88 GHz.

Fix: two-inverter phase buffers (2u/4u, 6u/12u) between the converters and the pulse formers.
With them the same cell read 26.1% at tt and 25.9 to 26.2% at ss_cold.

Pulses at ss_hot wider than at ss_cold
--------------------------------------

Cause: vcm + Vth sits at 0.58 of vdd at ss_hot against 0.62 at ss_cold, and the edges are slow
at both, so the width at the threshold is 2.0 to 2.3% of the period larger at ss_hot in every
sizing of the proposed cell. Clearing overlap at ss_hot leaves ss_cold at 22.1% (lo_duty 0.164).
Runs: ``lo`` bench deck, 2026-12-24, schematic, 13 um switch, 4.88 GHz, end inverter PMOS 8u to
14u.

Fix: not found. An 8u NMOS from the next line on each driver narrowed ss_hot by 0.6% only.

LO power with the present divider and converters
------------------------------------------------

Cause: the LO path without any pulse former draws 2.25 mW at tt (converter outputs unloaded),
which leaves 1.75 mW for four switch drivers. Each LO line alone (two 13 um gates, 25 fF of wire
and the driver's drains) is about 80 fF, 1.1 mW for the four at 2.44 GHz and 1.2 V, and a rise
fast enough for lo_duty 0.20 at ss_cold needs a driver PMOS of about 20 um with a sharp gate edge
(a 20 um PMOS driven by a 20 ps step lost 11 ps of weighted duty at ss_cold, a 12 um one 20 ps).
Every former tried drew 5.1 to 8.1 mW for the whole path. Runs: ``lo`` bench deck, 2026-12-24,
schematic, 13 um switch, tt; the driver figures from a single-driver deck at ss_cold.

Fix: none within the LO pulse former.

Self-biased inverter too slow at ss_cold
----------------------------------------

Cause: an inverter held at its own threshold by a feedback resistor sits at about 0.54 V at
1.08 V and -40 C, where both its devices are near threshold. Driven AC-coupled from a latch
output (0.31 to 0.40 V swing at 5.5 GHz), its gain at 2.75 GHz was about 1 (ap 0.37 to 0.70 V,
bp 0.48 to 0.63 V), and the phases stuck (``lo`` bench deck, 2026-12-24, ss_cold, flo2 = 5.5 GHz,
schematic).

Fix: the latch output first passes the tailless pair and 1:2 mirror, whose output swings 0.28 to
0.96 V there, and the self-biased inverter has no head switch and a light load (1u/2u). Its
output then swings 0.09 to 1.02 V and the phases sit at 48.4% (same deck).

Inverters after a limited swing widen the phases
------------------------------------------------

Cause: with the self-biased inverter's output at 48.7% but 0.26 to 0.86 V, the two inverters
behind it took the phases to 58% at ss_cold and 5.5 GHz, and their P:N ratio moved the phases from
72% (1.5) to 58% (2) to 35% (2.5) to stuck (3) (``lo`` bench deck, 2026-12-24, schematic).

Fix: a full swing before the inverters with fixed thresholds (see above), so that their threshold
spread meets a steep edge.

AC-coupled converter settles inside the judged window
-----------------------------------------------------

Cause: the self-biased inverter's operating point settles through its 20 kohm feedback and 50 fF
coupling capacitor, but in large-signal operation the loop gain is below 1, and c0 against c180
still moves by 0.7 degrees between 5 and 18 ns at tt (``lo`` bench deck, 2026-12-24, schematic).
Mismatch samples read part of that motion.

Fix: not found; 10 kohm feedback did not lower the spread (rms 3.42 against 3.28 degrees, 4
samples).

Divider free-runs when the 2xLO stops
-------------------------------------

Cause: with the 2xLO held at a constant level, the input buffer's and clock pairs' coupling
capacitors discharge within a few ns and both clock pairs sit at the same bias. Both latches are
then half transparent, and the two latches with their inversion form a ring oscillator near half
the LO (2.09 to 2.49 GHz), so the AC-coupled gates kept pulsing above vcm + Vth and lo_stopped read 0
at every corner (``lostop`` bench, 2026-12-24, schematic). A stronger hold side in both latches
lowered the free-running frequency but stopped division at ss_cold before it stopped the ring at
ff_cold (``doc/attempts/lo_stopped_2.rst``).

Fix: a clock-loss detector in the lo cell. Two small NMOS at the clock pairs' bias rectify the
2xLO drive against a PMOS current 1.5 times their idle current, and without a clock their drain
rises and holds both converters at rest, so every line sits low and every gate returns to vb. The
gates are under the threshold 7.6 to 18 ns after the stop, with 358 to 388 mV of margin at the
record's end (``lostop`` bench, schematic, every corner).

LO lines too long to the gate capacitors
----------------------------------------

Cause: with the gate coupling capacitors and resistors drawn at the far end of the mixer cell, the
gate tracks ran about 200 um and mixer_lo_load read 60.5 fF on the extraction against 50.

Fix: the capacitors moved to the centre of the capacitor row, each gate rises on Metal5 under its
own capacitor's lead, and the resistors stand in a column beside the gate lines (46.6 fF worst,
``signoff run signoff/mixer.toml``). A first riser crossed lo90's bottom-plate lead and shorted
every gate to lo90 in lvs, which is why each riser sits under its own lead.

Gate time constant across the rhigh corners
-------------------------------------------

Cause: rhigh spreads from 1020 to 1700 ohm/sq over its corners and falls 2300 ppm/K, so a coupling
time constant held to 5 to 9 ns could not be met with rhigh gate resistors.

Fix: the gate resistors are 14.5 kohm of rppd, 6.5 ns at tt and about 5.2 to 8 ns over the corners.

Switch drive bench at ss_cold
-----------------------------

Cause: with the whole front end in the deck, the operating points with the switch gates forced
stopped with 'timestep too small' at ss_cold. With the 9.3 kohm bias resistors the 50 mV offsets
also loaded vcm, and rsw_above read 123 ohm at tt; the threshold read with every gate off came out
12 to 15 mV low because xp floated.

Fix: the bench places the bias cell alone for isw, returns the mixer's vcm port and the filter's
stand-in to the offset node, and reads the threshold with the switches on.

vb against temperature
----------------------

Cause: a replica in weak inversion and an NMOS diode as the current offset spread vb's error from
the crossing over 60 mV with temperature, and the PMOS feed ran out of headroom at ss_cold.

Fix: the replica runs near threshold on 35 uA, a second NMOS diode near its zero-temperature point
sets the vdd share, a constant copy of isw through rppd sets the offset, and vcm was lowered to
about 0.32 V. The residual spread is 35 mV (``swdrive`` bench, schematic and extracted).

Stale start conditions in the benches
-------------------------------------

Cause: ngspice voids a run with '.ic syntax error' when an .ic line names a node that a cell no
longer has, and the band and rx decks broke when the LO cell's converter nodes were renamed.

Fix: every deck that starts the divider takes the same .ic lines as ``tb/lo.spice``.

Restoring inverter fed straight from the mirror
-----------------------------------------------

Cause: in the rebuilt converter the inverter held at its own threshold by rhigh was first fed
from the mirror output, and at 5.5 GHz at ss_cold it swung only 0.27 to 0.85 V, because its bias
point sits near the devices' threshold at 1.08 V and -40 C (``lo`` bench, schematic).

Fix: a DC inverter (1u/4u) drives the coupling capacitor ahead of the restoring inverter.

Converters driving the NANDs directly
-------------------------------------

Cause: with the four NANDs as their load, the converters' phases fell to 29 to 44% at 5.5 GHz at
ss_cold and no pulse formed (``lo`` bench, schematic).

Fix: two-stage phase buffers between each converter output and its NANDs.

Pulse width spread over the corners
-----------------------------------

Cause: every change of the NAND or the driver moved the pulse width 1.5 to 2.2 times more at the
ss corners than at tt, and with the wire estimates in place the pulses at 5.5 GHz at ss_hot fell to
6 to 9% of the period (``lo`` bench, schematic).

Fix: stronger converter output stages and a stronger phase buffer, with the NAND PMOS centring all
corners together near 23%.

Clock-loss detector against the operating point
-----------------------------------------------

Cause: with the detector in the lo cell, the rx, rotation and band benches at ss_cold stopped with
'Transient op failed, timestep too small'. At the operating point no clock runs, so the detector
holds the converters at rest against the .ic lines that start them.

Fix: the benches start the detector's sense node low, as with the clock present.

Overlap in one mismatch sample
------------------------------

Cause: after the detector was added, the mismatch draws of the lo bench changed, and in one of 20
samples at tt g270 and g0 were both above the threshold for 2 ps, 2.1 mV over it (``signoff sim``
of the lo bench, schematic).

Fix: Rdrop from 40 to 41.5 kohm, which lowers vb by about 10 mV. No sample overlaps in the CI run.

Drawn LO path stops dividing
----------------------------

Cause: the extraction of the drawn lo cell carries 14 to 18 fF on the latch outputs, 11 to 15 fF on
bufp and bufn, about 20 fF on ckp and ckn and 19 to 21 fF on the converters' inner nets, against
the 1 to 5 fF the schematic was sized with. The clock at the latches swings 0.29 V against 0.62 V,
the latch outputs 0.34 V against 0.81 V, and nothing past the divider switches at tt and the ss
corners (``doc/attempts/lo_divides_5.rst``).

Fix: not yet. Twice the input buffer's current, three times the latches', converter stages two to
four times wider and a 150 fF coupling capacitor made the extraction divide on the cell's own bench
at every corner, but it lost quadrature, duty and division at 5.5 GHz at the ss corners on the lo
bench (``doc/attempts/lo_divides_6.rst`` to ``_9.rst``), so the receiver's benches still place
the schematic. Along the way, doubled keepers latched the converters at ss_cold, and the cell's
own bench had to measure after a 20 ns settle, since the converters' coupled nodes settle in 13 to
16 ns there.

LO layout faults
----------------

Cause: with the input buffer at the left end the clock ran 170 um; drain and gate leads running
beside the source lead added several fF a device; Metal1 area on 0.3 um drains, NWell spacing
between neighbouring wells and TopMetal1 spacing between two MIM rows failed drc.

Fix: the buffer sits over the latches with the clock nets in the channel's top rows, the leads
move outward, the short drains are lengthened, same-net wells are joined and the MIM rows are
3.3 um apart.

Front end potentially unstable without its load
-----------------------------------------------

Cause: the sp bench placed the mixer stand-in across outp and outn inside the two-port, and its
resistors hid a negative differential output conductance. On the front end alone the extracted
core read K of -0.217 at ff_cold, 0.38 at ss_cold and 0.91 at tt (abs(Sdd22) up to 1.004). Each
cascode's drawn drain-to-source coupling (16.8 fF a side, outp to dp) with M5's gm and the
capacitance at dp gives a negative output conductance from 5 to 10 GHz. With only those two
capacitors removed the same run read 1.44 at ff_cold.

Fix: the sp bench now takes the front end alone and the loaded figure is a row of its own
(rollett_k_loaded). The cascodes' drains are joined on Metal1 above the fingers with no Metal2
over them, which takes the coupling to 13.5 fF, and a series RC of 1 kohm rppd and a 10 fF MIM
from each output to vdd loads the outputs above the band. The two damping nets were first drawn on
adjacent tracks over 108 um, which coupled them by 8.7 fF and cost 1.1 dB of gain at ss_hot, so
each cap now sits on its own side of its resistor. Cross-coupled neutralising capacitors (outp to
dn) gave K of 1.47 at ff_cold but took the common-mode output reflection to 0.993 at 9.7 GHz, so
they were not used. The CI run of commit 87e08a2 reads K of 1.93 (ff_cold) to 4.11 (ss_hot) and
abs(delta) of at most 0.81, at a cost of 0.9 dB of gain and 0.02 dB of NF at ss_hot.
