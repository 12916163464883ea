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
at 0.75 mA it costs 5.4 dB (12.7 dB at tt, 10.6 dB at ss_hot), so ``spec:gain`` catches it at ss_hot
with 0.4 dB to spare. The fault's imbalance of 2.8 dB and more would be a firmer catch once the
imbalance row is met.
