snapbalun datasheet
===================

snapbalun is a 2.4 GHz receive front end for IHP SG13G2. A single-ended 50 ohm antenna port drives a
hybrid balun, and the balun drives a fully differential cascode LNA whose outputs feed the RF input of
a passive I/Q mixer. It runs on the 1.2 V sg13_lv devices from 1.08 to 1.32 V and from -40 to 105 C,
and a power-down pin turns every bias line off.

The balun follows the published 0.18 um design (S. Chang, J. Park, H. Shin, "A Novel Hybrid Balun
Circuit for 2.4 GHz Low-Power Fully-differential CMOS RF Direct Conversion Receiver", Journal of the
Institute of Electronics Engineers of Korea, SD, 2008). A transformer (3.5 nH windings, k = 0.83)
carries most of the signal. A common-drain device M1 over a common-source device M2, stacked on one
bias current, add in-phase and anti-phase currents at the two ends of the secondary. The LNA has
inductive source degeneration and added gate-source capacitance, and tuned loads.

.. image:: core.png
   :alt: the drawn core

The core (aux pair, LNA transistors, bias cell, their resistors and MIM capacitors) is drawn and
measures 155,180 um2 (``signoff run signoff/core.toml``, CI run of commit 87e08a2). The transformer and the four coils are lumped models with Q 8 at 2.4 GHz and sit
outside the core.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - rfin
     - input
     - 0 V DC through the primary
     - 50 ohm antenna port
   * - outp, outn
     - output
     - vdd DC through the load coils
     - to the mixer's RF input, which AC-couples
   * - iref
     - input
     - 50 uA sunk, 0.58 to 0.71 V
     - reference current, steered to gnd in power-down
   * - pd
     - input
     - CMOS level
     - 1 = power-down
   * - ilo, isw
     - output
     - 50 uA sourced from vdd each, 0 in power-down
     - bias for the receiver's LO path and switch drive; left open when the front end is used alone
   * - vdd
     - supply
     - 1.08 to 1.32 V
     -
   * - gnd
     - ground
     - substrate
     -

Results
-------

Every row below is from ``signoff run signoff/snapbalun.toml`` of 2026-12-25 (CI run of commit 87e08a2) at the four corners (tt; ss_hot at
1.08 V and 105 C; ss_cold at 1.08 V and -40 C; ff_cold at 1.32 V and -40 C), and the table is written
from that run's ``spec/values.csv`` by ``make datasheet``. Band rows are the worst over 2.400 to 2.4835
GHz. The whole-circuit benches (ac, noise, sp, tran, wakeup, startup) simulate the extracted core with
its transformer and coils. The model rows compare the SystemVerilog model, with its parameters from
blocks of the extracted core, with the whole circuit. Block rows and the drop against the bare
transformer are on the schematic cells. The receiver's rows (rx, rotation, band, lo, lostop, switch_wakeup and
swdrive benches) run the extracted mixer and switch drive and the LO path's schematic, which the
sign-off labels schematic, with the extracted core where the bench places the front end. The margin is the distance to the limit, negative where the
row is not met.

.. include:: results.rst

The core alone passes drc and lvs in ``signoff run signoff/core.toml`` and draws 6.37 mA at tt with its
transformer and coils.

Curves
------

The curves come from the same ``signoff run`` of 2026-12-25 and are drawn by ``make datasheet``.

.. image:: gain_nf.png
   :alt: gain and NF over the band at the four corners

Gain from the source EMF and NF over the band, solid from the ``ac`` and ``noise`` benches on the
extracted core, dashed from the model with each corner's parameters. The model's NF is one figure at
2.44 GHz and does not follow frequency.

.. image:: s11_k.png
   :alt: S11 and Rollett K from 0.1 to 10 GHz

S11 and Rollett K of the front end alone, from the input to the differential output with nothing at
the outputs but the ports, ``sp`` bench on the extracted core. K is at least 1.93 (ff_cold, near
6 GHz) and abs(delta) at most 0.81 (ss_cold) from 0.1 to 10 GHz, so the front end is unconditionally
stable there at every corner. A series RC on each output (1 kohm and 10 fF to vdd) holds K above 1
against the cascodes' drawn drain-to-source coupling. With the mixer stand-in inside the two-port
(``sp_loaded`` bench, row rollett_k_loaded) K is at least 10.9.

.. image:: twotone.png
   :alt: two-tone sweep of the model

Two tones through the model at each corner, with the parameters that the ``model`` bench found there,
output referred to the input. The dotted lines are
fitted over the lowest 10 dB with slopes 1 and 3.

Linearity
---------

The model takes IIP3 from the LNA's input device. The model bench sweeps the device's gate voltage
around its operating point, fits Id(Vgs), and takes the gate-source amplitude at the intercept as
sqrt(4/3 gm1/gm3). The voltage gain from the source EMF to that gate-source voltage, from the block
runs, refers it to the antenna port as available power. This gives an input IIP3 of 5.5 dBm at
ff_cold to 8.6 dBm at ss_hot, and 6.0 dBm at tt (model bench, CI run of commit 87e08a2). The estimate leaves out the aux pair's
own distortion and the cascode. The published balun alone measured +23 dBm; here the LNA's input
device sets the figure.

``make twotone`` runs a two-tone transient of the transistors at tt (extracted core, lumped
transformer and coils, into the mixer load). Tones at 2.44 and 2.45 GHz from -30 to -20 dBm each give
third-order products at 2.43 and 2.46 GHz with a slope of 3.02 and an input IIP3 of 4.0 dBm, with
18.8 dB of gain (``make twotone`` of 2026-12-25 on commit 098f4e0). The gm3 estimate, 6.0 dBm at tt,
is 2.0 dB above the transistors, and the aux pair and the cascode, which it leaves out, are the likely
cause; no run has split the two. The model keeps the estimate, because CI can make it at every
corner, so the chip's simulations should allow 2.0 dB less IIP3 than the model's parameter.

Model
-----

``model/snapbalun.sv`` is one real-number module for the chip's simulations. Its gain is

  G = A_XF sqrt((a sin phi)^2 + (1 + a cos phi)^2) G_LNA S(f) / S(2.44 GHz),

with the band shape S(f) = 1 / sqrt(1 + Q^2 (f/f_peak - f_peak/f)^2). Its noise figure is the cascade
NF_HB + (NF_LNA - 1)/G_HB, and a cubic term set by IIP3 compresses the output, clipped where the
cubic's slope reaches zero. pd = 1 mutes the output. The parameters are module parameters with their
units in their names. ``make model-test`` runs its testbench in Icarus and Verilator (known answer,
band sweep, two-tone slopes and IIP3 read-back, power-down).

The ``model`` bench finds the parameters at each corner from block runs of the extracted core. It
splits the core's netlist into the aux pair, the LNA and the bias by the nets that each block owns.

- The LNA runs first, into its coils and the mixer load, for its differential input impedance.
- The balun (transformer and aux pair, biased) runs from the 50 ohm EMF into a stand-in of that
  impedance, half on each side to ground. A split drive through the aux pair's tap pin gives the
  transformer path (A_XF) and the aux path, whose ratio gives a and phi. Their sum is held to the
  balun's own output within 0.05 dB (row model_split). The same run gives NF_HB, the output
  impedance and the available gain G_HB.
- The LNA runs again from a source equal to that output impedance, for G_LNA (s1 - s2 to the output)
  and NF_LNA.
- The band shape is fitted to the product of the two blocks' gains over the band.

The bench runs the model in Icarus with these parameters and prints gain_error_db, the model's gain
at 2.44 GHz against the whole circuit's on the extracted core.

.. include:: model_parameters.rst

The error is at most 0.038 dB at every corner (``signoff run``, 2026-12-25). What the model leaves out is the coupling between the
blocks that a two-port cascade can't hold. The largest part is the common mode on the secondary, since
s1 is driven from M1's low source impedance and s2 from M2's drain. The whole circuit carries 2.3% of
the difference signal there (-32.6 to -33.0 dB), and the LNA's symmetry keeps it from the output. The
split also drops 10.2 fF of extracted coupling between inner nets of the aux pair and of the LNA. A
first model bench built from the schematic cells read up to 0.65 dB, all of it the extraction's
inner-net capacitance (``doc/failures.rst``).

The planted fault ``coupling_typo`` types the transformer's coupling as 0.38. At tt A_XF falls from
0.60 to 0.41 and the model's NF rises from 3.90 to 6.23 dB, and at ss_hot to 8.02 dB, which fails
the row model_nf (the fault's run in CI of commit 87e08a2). The model still follows the circuit,
within 0.08 dB at every corner.

Changes against the published 0.18 um design
--------------------------------------------

- Transformer. The kit has no inductor model, so the transformer is a lumped model with the
  published windings (3.5 nH, k = 0.83, self-resonance 4.5 GHz) and the specification's Q of 8 at
  2.4 GHz. Its resistors follow TopMetal2's tc1, so the windings lose about 30% more at 105 C.
- Aux pair operating point. The pair runs at 0.3 mA, where the published pair took 0.67 mA. The
  pair's current, reflected by the transformer, lowers the input conductance, and above 0.3 mA S11
  misses at ff_cold on the extracted core; at 0.8 mA K went negative even with the mixer stand-in
  inside the two-port. M1 is 150 um near gm/Id 20 and
  M2 is 20 um near 11, so that the follower's lower gain into s1 balances the common-source path.
- Input network. The primary is fed straight from rfin and the aux gates take rfin through 7 pF. A
  series capacitor ahead of the primary was tried first and cost S11.
- Alignment. The published analysis assumed 15 degrees between the paths. Here the angle is 57 to
  73 degrees, because the secondary loop sets it, X = g jwM Z_L / (Z_L + Z_22), whatever feeds the
  primary. With a = 0.10 to 0.11 the aux path adds 0.35 to 0.5 dB to the transformer path (model
  bench).
- LNA. M3/M4 are 600 um in 15 instances at 2.8 mA a side behind 18 pF, with Cex 1.5 pF and 1.0 nH
  degeneration. The kit's RF model adds about 40 ohm of gate resistance per instance, so wide devices
  are split. The total gate capacitance sets both S11 and NF, and Cex is the smallest that keeps
  0.5 dB of S11 margin at ff_cold on the extracted core.
- Supply and temperature. The published design ran at 1.2 V at room temperature. Here the supply
  spans 1.08 to 1.32 V and the temperature -40 to 105 C, so the aux current comes from a replica loop
  that holds M2's reference leg at the s2 voltage, and the LNA from a replica of M3 at its drain
  voltage. The bias rows hold the aux current within 2.1% of 0.3 mA over the corners.

Headroom of the stacked pair
----------------------------

M1 and M2 share one current between vdd and gnd. Slow and cold at 1.08 V (ss_cold), M2 keeps 0.36 V
over its saturation voltage and M1 0.47 V. The least margin of M1 is 0.34 V at ss_hot (``headroom``
bench with the bias cell, schematic, rows aux_headroom and follower_headroom).

Requirement on the mixer
------------------------

The benches load each output with the RF input of a 4-phase, 25% duty-cycle voltage-mode passive
mixer whose baseband sees 10 kohm (A. Andrews and A. Molnar, IEEE Trans. Circuits and Systems I,
2010). Per side its input is Rsw in series with gamma Zbb in parallel with the harmonic shunt
Zsh = 1 / sum of 1 / (n^2 (Z(n fLO) + Rsw)) over odd n from 3, where Z is the LNA's tank at the
harmonic. The tank is nearly a short there, so Zsh is close to 4.3 Rsw. With Rsw = 100 ohm the load
is 494 - j108 ohm per side plus 150 fF of switch capacitance. With 20 ohm switches it would fall to
about 140 ohm and cost about 10 dB of gain.

- The mixer's switches must have an on-resistance of 100 ohm or more, and at most 150 fF per side.
- ``tb/mixer_load.spice`` holds the derivation and ``python/snapbalun/mixer.py`` the formulas.

The receiver's own mixer (``spice/mixer.spice``, drawn) couples each LO line to its two switch
gates through a 0.42 pF MIM and returns the gates to vb through 14.5 kohm, so the gates swing
about 0.5 V above the switch's threshold vcm + Vth, with that threshold near the level where
adjacent gates cross. The 11.6 um switches read 78 to 126 ohm at the gate's settled top over the
corners, and vcm is fixed at 0.30 to 0.33 V (``swdrive`` bench, extracted). The conductance-weighted
duty of the gates, the integral of max(0, Vg - vcm - Vth) over (Vg,top - vcm - Vth) T, is 0.16 to
0.19 against the 0.20 that a 25% mixer needs (``lo`` bench, LO path on the schematic), and the
mixer's parallel input resistance follows it, 629 ohm at ff_cold to 1144 ohm at ss_hot (``rx``
bench), above the stand-in's 519 ohm. The mixer converts at -1.0 to -1.3 dB from the RF
differential voltage to I. The front end's rows keep the stand-in, which stays the conservative
load. The README's receiver section gives every receiver row, its run and the trades made.

Noise
-----

A grouped ``.noise`` breakdown at 2.44 GHz on the extracted core (dev run of the noise bench with
every contribution printed, on an earlier design, before the LNA replica's change and the outputs'
damping RC) gives these parts of F - 1. Its NF at 2.44 GHz is 0.08 dB under this design's at both
corners (3.90 and 5.34 dB, whole circuit in the model bench, CI run of commit 87e08a2):

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
   * - M3/M4
     - 0.587
     - 1.015
   * - transformer
     - 0.425
     - 0.723
   * - mixer load
     - 0.244
     - 0.393
   * - M5/M6
     - 0.186
     - 0.334
   * - aux pair
     - 0.153
     - 0.187
   * - degeneration coils
     - 0.142
     - 0.241
   * - core resistors and capacitors
     - 0.096
     - 0.118
   * - load coils
     - 0.070
     - 0.158
   * - all (NF)
     - 1.416 (3.83 dB)
     - 2.354 (5.26 dB)

Temperature alone (378 K against 300 K) would take F - 1 to 1.78, or 4.43 dB, so 0.83 dB of the
1.43 dB spread comes from elsewhere. Most of it is the input pair's gm, which falls at a fixed current
at ss and 105 C, and the metal's tc1, which raises the transformer's and coils' resistance.

Crossing corners
----------------

Outside CI, the shortest bench of each block and the whole circuit's ac, noise and sp benches ran at
four crossings (``make crossings``, ``doc/crossings.rst``): ff at 105 C and 1.08 V, ss at -40 C with
bcs passives, ff at -40 C and 1.32 V with wcs passives, and ss_hot with the windings' and coils'
resistance 30% high. Gain, imbalance, S11, K and delta hold at all four, and so do the bias
currents and the power-down current (0.94 uA at ff, 105 C, 1.08 V). S11 reads -7.46 dB at ss with
bcs passives, and K of the front end alone 2.22 at ff, -40 C, 1.32 V with wcs passives.

With the coil resistance 30% high (Q 4.3 to 4.7 at 105 C), NF reads 5.97 dB at ss_hot against the
5.5 dB limit. The specification defines the coils at Q 8. More LNA current or a stronger aux pair
brought it to 5.51 dB at best on an earlier cut and broke S11, so the case stays listed.

Rows not met
------------

Each is listed in ``signoff/pending`` with its best figure, and its attempts are recorded in
``doc/failures.rst``.

- NF below the bare transformer's, 0.172 dB at tt against 1.0 dB (schematic), out of reach by
  analysis and three recorded attempts (``doc/attempts``). The pair's reflected
  current limits its current to 0.3 mA, and over 0.1 to 1.0 mA the drop reaches at most 0.36 dB,
  where S11 and K fail. The idealised study of the topology gives about 0.3 dB at this NF.
- aux_boost (0.70 dB against 2.5), aux_noise (2.03 dB at ss_hot against 1.5) and aux_phase (72.5
  degrees against 15) on the balun alone. No pair current meets them together, and the phase is set
  by the secondary loop.
- lna_gain, 17.87 dB at ss_hot against 19 from the balun's output impedance. The current that would
  reach it costs about 1 dB of S11 at ff_cold, past the s11 limit on the extracted core.
- Phase error, a stretch row, 5.65 degrees at ss_cold against 5.
- The receiver's mixer_zin (1144 ohm at ss_hot against 363 to 675), rsw 50 mV above and below vcm
  (149 and 69 ohm against 70 to 130), rx_power (20.5 mW at tt against 12), and the LO path's
  lo_duty (0.160 at ss_hot against 0.20, and 0.153 over 20 samples at tt), lo_power (12.7 mW
  against 4) and lo_quadrature_mismatch (4.91 against 3 degrees). These run the extracted mixer and
  switch drive with the LO path on the schematic. Each has three or more recorded attempts in
  ``doc/attempts``.
- The drawn LO path's own row, lo_block_division, which reads no value at tt and the ss corners on
  its extraction, and with it the receiver's benches on that extraction.
- NF at ss_hot with the metal 30% high, a crossing outside CI, 5.97 dB against 5.5.
