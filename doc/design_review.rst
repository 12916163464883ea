Design review
=============

The plan was reviewed before design work by readers who had only the requirements
and the plan, and who worked concrete cases through it by hand. A second reading
raised three more cases (S1 to S3). Each fault below was shown with a failing case,
and the plan was changed before the first circuit was written. The last column
names the bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - ngspice evaluates a resistor's thermal noise at the circuit temperature
       whatever its instance temperature, so a source held at 290 K by its
       instance temperature reads a true 6.36 dB as 5.5 dB at ss_hot.
     - serious
     - The source resistor is noiseless (noisy=0) and the reduction adds
       4 k 290 50 per hertz, referred to the EMF.
     - ``nfka`` known answer at every corner; ``noise`` and ``bare`` benches
   * - R2
     - The specified transformer (3.5 nH, k 0.83, Q 8) loses only about 1.8 dB,
       so the plan's hybrid improved the noise figure by 0.3 dB, short of 1.0 dB.
     - serious
     - The bare reference uses the lumped model. The plan gave the aux pair 1.5 mA
       for at least 2.5 dB over the bare transformer. That current cancelled the input
       conductance, so the pair now runs at 0.3 mA and the drop is 0.17 dB (open).
     - ``bare`` bench (``nf_vs_bare``); ``aux`` block bench (``nf_hb_db``, ``boost_db``)
   * - R3
     - From tt to ss_hot the least gain over the band falls about 5.5 dB, and the
       load's noise 2 (T/T0) R_L / (50 A^2) alone then pushes NF above 5.5 dB.
     - serious
     - Gain target 25 dB at tt and 19 dB at ss_hot, tank centred near 2.48 GHz
       with a loaded Q of 5 or less, load coils as large as the tank allows.
     - ``gain`` and ``nf`` rows at every corner, least over the band
   * - R4
     - A series resistor ahead of an aux gate adds f^2 R / 12.5 to F. A 177 ohm
       phase resistor and a 100 ohm stopper add 0.81 against an allowance of 0.41.
     - serious
     - No resistor above about 30 ohm in series ahead of an aux gate. The phase
       is set by capacitor ratios and the transconductance ratio.
     - ``aux`` block bench, noise share of each resistor
   * - R5
     - Model parameters taken with the aux bias off or k cut see other loads, and
       the model came out 1.7 to 3.9 dB above the transistors.
     - serious
     - Split the drive, not the circuit. A + B is held to the whole circuit
       within 0.05 dB.
     - ``aux`` block bench (``split_error_db``) and ``model`` bench (row model_split,
       0 dB to four decimals at every corner)
   * - R6
     - The LNA gate node settles with Rbias (Cc + Cgs + Cex), and 7 tau at
       ss_cold with wcs resistors took 1.03 to 1.4 us.
     - serious
     - The plan set Cc and Cgs + Cex about 5 pF each with 5 kohm. The LNA now uses
       Cc 14 pF, Cex 1.5 pF and 3.1 kohm (about 50 ns at tt), and a 200 uA vlna leg so
       the gates do not slew. pd also pulls M1's gate low.
     - ``wakeup`` row at every corner
   * - R7
     - omega L / Q without the winding capacitance gives Q 5.7 at 2.4 GHz, and the
       transformer's loss rises from 1.30 to 1.83 dB.
     - serious
     - Series resistance solved so that Im Z / Re Z is 8 at 2.4 GHz and 27 C with
       the capacitance in place.
     - ``xfmr_ka`` and ``coil_ka`` known-answer benches
   * - R8
     - The follower's gain flattens while the common-source gain follows gm, and
       DIBL in a plain M2 mirror adds about 18% to the aux current at ff_cold.
       The imbalance reached about 1.5 dB there.
     - serious
     - gm1 Z at or below 1, and M2's reference leg matched to its drain voltage.
     - ``imbalance`` rows at every corner and under mismatch; ``bias`` block bench
   * - R9
     - A tenfold phase resistor moves the gain inside the margins, so that fault
       could not fail. A patch inside a drawn cell does not reach the extraction.
     - serious
     - Circuit faults go in cells outside the core. The secondary's ends swapped
       at the top level must fail ``spec:gain``.
     - ``faults`` check of ``signoff run``
   * - R10
     - Without the aux pair the secondary touches only the winding and coupling
       capacitors, so the bare bench has no operating point.
     - minor
     - A 1 Mohm DC return on each secondary end, in the bare bench only.
     - ``bare`` bench operating point
   * - R11
     - The kit's corners carry no metal spread, and TopMetal2 sheet resistance
       spans about 30%.
     - minor
     - CI keeps the specification's Q of 8. The spread is run once at ss_hot
       with 30% more coil resistance.
     - ``make crossings``, ss_hot_metal: NF 5.88 dB, listed in ``signoff/pending``
       (``doc/crossings.rst``)
   * - S1
     - The mixer load of 2 kohm and 150 fF is only the baseband term. The
       harmonic shunt of a 4-phase passive mixer, 1 / sum 1/(n^2 (Z(n fLO) + Rsw)),
       is low because the LNA's tank is low at harmonics, so gain and noise
       passed falsely.
     - serious
     - The case held: with 20 ohm switches and a 4 nH, 1 pF tank the formula gives
       120 - j64 ohm a side. The load is now derived from the full input impedance with
       Rsw stated as 100 ohm, which gives 494 - j108 ohm a side for our tank (README,
       mixer load).
     - ``ac``, ``noise`` and ``sp`` benches through ``tb/mixer_load.spice``
   * - S2
     - With v(rfin) fixed, the transformer drives the secondary through its
       leakage inductance about 60 degrees behind the aux currents, which
       capacitor ratios cannot correct.
     - serious
     - The case held. With ideal in-phase aux currents the transformer drove the
       secondary with 43.9 mS at -59.4 degrees. A 4 pF series capacitor at the primary
       brought phi to 5 degrees at tt on the LNA-input stand-in. The capacitor was later
       retuned to 2.5 pF for match and stability. With the primary now fed straight,
       phi is 65 degrees at tt, because the secondary loop sets it (``failures.rst``).
     - ``aux`` block bench, row ``aux_phase`` (listed in ``signoff/pending``)
   * - S3
     - The known answer 10 log(1 + T/290) above the pad's loss is wrong away
       from 290 K. For a pad of loss L ended in a noisy matched load the answer
       is F = 1 + (2L - 1) T / 290 (10.05 dB for 6 dB at 105 C, not 9.65 dB).
     - serious
     - The known-answer bench uses F = 1 + (2L - 1) T / 290. It read 10.055 dB
       at ss_hot with an error under 0.001 dB.
     - ``nfka`` bench, row ``noise_known_answer``

Review of the second revision
-----------------------------

The revised plan (primary fed straight, the pair resized, the LNA's gm raised) went through the same
kind of review. The outcome of each finding on the transistors is in the fourth column, with the run
that gave it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The first circuit put ss_hot 1.35 dB above tt, so 0.5 dB kept for
       extraction leaves 3.65 dB at tt on the schematic, and a fixed current in
       weak inversion loses gm with temperature.
     - serious
     - Targets 3.6 dB at tt and 5.0 dB at ss_hot. The first redesign read 3.63 and
       4.97 dB on the schematic. The faster wake-up and the match on the extracted core
       cost NF, and the extracted core reads 3.86 and 5.27 dB (``noise`` bench,
       ``signoff run`` of 2026-12-24), within the 5.5 dB limit but short of both targets.
       The noise breakdown and the share of the spread that temperature does not explain
       are in the datasheet.
     - ``noise`` bench at every corner on the extracted core
   * - V2
     - At the NF that the nf row allows, the drop against the bare transformer
       cannot reach 1.0 dB with one shared aux current.
     - serious
     - Confirmed on the transistors: 0.17 dB at 0.3 mA, at most 0.36 dB at 1.0 mA
       (table in ``failures.rst``, attempt 3). The row stays listed with its best figure.
     - ``bare`` bench, row ``nf_vs_bare``
   * - V3
     - A wide weak-inversion pair puts over 1 pF on rfin, which breaks S11 or
       turns the two paths apart.
     - serious
     - M1 is 150 um and M2 20 um. A dev split of the input admittance at 2.44 GHz
       and tt, with the pair at 0.4 mA on the schematic, gives 15.0 + j2.1 mS
       without the pair. The gates add 0.2 + j2.8 mS (about 0.18 pF), and the pair's
       reflected current adds -3.4 + j0.3 mS. S11 on the extracted core is at most
       -7.61 dB (ff_cold) with the pair at 0.3 mA. The two paths still sit 58 to 73
       degrees apart, for the reason given in ``failures.rst``.
     - ``sp`` and ``aux`` benches
   * - V4
     - A model whose parameters come from a split drive of the whole circuit
       equals the circuit by superposition.
     - serious
     - Fixed. The ``model`` bench takes the parameters from separate runs of the balun
       into the LNA's input impedance and of the LNA from the balun's output impedance,
       each a block split from the extracted core, with every gain referred to the EMF.
       The gain error is at most 0.015 dB. The coupling fault moves A_XF from 0.61 to
       0.42 at tt and fails model_nf. No split drive of the whole circuit is run,
       because the extracted core has no tap pin.
     - ``model`` bench, rows model_agreement, model_split and model_nf
   * - V5
     - Raising the LNA's gm by 25 to 50% at fixed density costs 8.5 to 9.9 mW with
       a 1 mA pair.
     - minor
     - The LNA's inputs grew from 480 to 600 um at the same density and the pair
       fell to 0.3 mA. Power is 7.64 mW at tt (``tran`` bench on the extracted core,
       ``signoff run`` of 2026-12-24).
     - ``power`` row
   * - V6
     - In power-down, Rg tied to vdd would draw 0.08 to 0.44 mA through M1's
       gate switch.
     - minor
     - Already handled: a PMOS switch cuts Rg from vdd.
     - ``powerdown_current`` row
   * - V7
     - The specification asks for the project's own script for LU.b and the
       wide-metal spacing, which the sign-off's drc check already runs from the
       kit's deck.
     - minor
     - Not written, because the project writes no check that the sign-off makes. The
       layout is drawn to both rules by construction. The item stays in
       ``signoff/pending``, so no release can be cut while it stands.
     - ``drc`` check of ``signoff/core.toml``

Review of the drawn front end and of the receiver plan
------------------------------------------------------

The drawn front end was read and run (``.ci/run`` in a fresh clone, the benches at tt and ss_cold),
and the receiver plan was read with the front end's netlists and the kit's Liberty files. V8 to V12
concern the front end, V13 to V19 the receiver. The figures in the fourth column come from the runs
named there, all of 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V8
     - The whole-circuit rows read "on the schematic" although their benches ran the
       extracted core, because the transformer and coils were listed as cells without
       layout.
     - serious
     - The transformer and coils are model files in the configuration's include. The
       noise bench at tt prints "row nf, met: 3.8602 dB" on the extracted core. The
       project's own check that the benches placed the extraction and its pending row
       are gone.
     - every whole-circuit row of ``signoff/snapbalun.toml``
   * - V9
     - The NF drop against the bare transformer cannot reach 1.0 dB, because the aux
       path leads the transformer path by 56 to 72 degrees whatever the pair's size.
     - serious
     - The locked row carries out_of_reach with the three attempts and the analysis. It
       stays printed and listed with 0.175 dB.
     - ``bare`` bench, row nf_vs_bare
   * - V10
     - At ss_cold the supply current peaked at 2.7 times its settled value some 100 ns
       after pd fell.
     - minor
     - vlna is held at gnd until vcas has risen, and Cc is smaller. The peak is 1.09 to
       1.38 times the settled current (``wakeup`` bench on the extracted core, dev runs).
     - ``wakeup`` bench, row wakeup_peak
   * - V11
     - Cc was 25 pF a side, a fifth of the core, for 2.6 ohm of reactance.
     - minor
     - Cc is 18 pF, the smallest that holds S11 at ff_cold on the extraction (-7.09 dB).
       The core went from 162,255 to 150,610 um2 with the new bias legs included.
     - ``sp`` bench, row s11; ``core.area_um2`` of ``signoff/core.toml``
   * - V12
     - The model on cases it was not tuned on (A_XF 0.5, a 0.9, phi 40 degrees).
     - none
     - No fault: 0.8929 and 3.757 dB, as computed apart.
     - ``make model-test``
   * - V13
     - At ss_cold a fixed vcm leaves the switch 0.1 V of overdrive and Rsw near 260 ohm,
       and about 50 ohm at ff_cold.
     - serious
     - A replica switch with its gate at vdd carries 50 uA from the bias cell's isw leg
       and sets vcm, open loop, so no loop rows are needed. vcm moves from 0.26 V
       (ss_cold) to 0.56 V (ff_cold), and Rsw reads 92 to 108 ohm.
     - ``swdrive`` bench, row rsw
   * - V14
     - A receiver transient with moving LO edges needs steps of a few ps and would take
       20 to 60 minutes a corner.
     - serious
     - One ``rx`` run a corner gives every receiver row from a 200 ns record that holds
       whole periods of 5 MHz, the LO and the tone. At 5 ps steps it takes 344 to 528 s
       of CPU time a run on the schematic, within the 10 minute target.
     - ``rx`` bench; the CI budget in the README
   * - V15
     - outp and outn share the four baseband nodes, so 10 kohm a node shows each side
       4.05 kohm, not 2.03 kohm.
     - minor
     - The node is 5.0 kohm (filter input in parallel with the bias resistor to vcm),
       derived in ``spice/mixer.spice``.
     - ``rx`` bench, row mixer_zin
   * - V16
     - Static CMOS latches cannot toggle at 4.967 GHz, and a mirrored tail has no room at
       ss_cold.
     - minor
     - CML latches with no tail and the clock pairs' sources at gnd. They divide in order
       from 4.80 to 4.967 GHz at every corner. At 5.5 GHz the level shifters fail at the
       ss corners, and that row is listed.
     - ``lo`` bench, row lo_divides
   * - V17
     - The LO path's power is 2.7 to 3.6 mW, over the first plan's 3 mW.
     - minor
     - The rows are 4 mW for the LO path and 12 mW for the receiver. The LO path reads
       4.74 mW at tt. lo_power is listed with three attempts, and rx_power
       (12.57 mW) with it.
     - ``lo`` and ``rx`` benches, rows lo_power and rx_power
   * - V18
     - A 90/270 exchange inside the lo cell stops reaching the netlist once the cell is
       drawn.
     - minor
     - The fault lo_order exchanges lo90 and lo270 on the mixer's instance line in
       ``spice/receiver.spice``. It turns iq_phase to 180 degrees.
     - fault lo_order, row iq_phase
   * - V19
     - Overlap judged at vdd/2 fails on crossings that never conduct and passes real gaps.
     - minor
     - lo_overlap and the pulse edges are taken at vcm + Vth, with Vth read from the
       mixer's switch at each corner (0.77 V at ss_hot to 1.01 V at ff_cold).
     - ``lo`` bench, rows lo_overlap and lo_quadrature

Review of the first receiver
----------------------------

The first receiver's CI run was taken apart (the LO waveforms at the switch gates at four
corners, the rx records reduced again for the conversion and the input impedance), and the
revised plan was read with the netlists by hand calculation. The fourth column gives the figures
of the runs named there, all of 2026-12-24, with the core, the mixer and the switch drive extracted
and the LO path on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V20
     - The LO pulses peak at 0.94 V at ss_hot and 0.85 V at ss_cold against a threshold of
       0.77 and 0.78 V, and at ss_cold no switch conducts for 54% of the period.
     - serious
     - Partly fixed. Phase buffers, a NAND that starts each pulse in a 24 um driver PMOS and an
       inverter on the earlier phase that ends it through a separate NMOS keep the gates above
       vcm + Vth for 21.5 to 23.9% of the period at every corner. lo_duty reads 0.165 at
       ss_cold and 0.192 at tt, against 0.20, at 7.22 mW for the LO path, and is listed with
       five records (pulses formed in CML and four rail-level formers among them).
     - ``lo`` bench, rows lo_duty and lo_duty_mismatch; ``doc/attempts/lo_duty_1.rst`` to ``_5``
   * - V21
     - Time above the threshold does not set the mixer's input. The conductance-weighted duty
       does, and it reads 0.016 at ss_cold.
     - serious
     - Rows lo_duty (0.20), mixer_gain (-1.5 dB) and mixer_gain's companion mixer_zin, which stays
       binding. With the buffered pulse gates (V20) mixer_gain reads -1.03 to -1.16 dB and is
       met at every corner, and mixer_zin reads 712 to 1189 ohm. The mixer meets mixer_zin
       under ideal pulses with 10 ps edges (578 ohm at ss_cold), so the distance lies in the
       LO path's edges. mixer_zin is listed.
     - ``rx`` bench, rows mixer_gain and mixer_zin; ``doc/attempts/mixer_zin_1.rst`` to ``_4``
   * - V22
     - A filter whose input sits at its own common mode pulls each baseband node off vcm.
     - serious
     - The filter holds its input common mode at vcm and draws no DC current, and the benches
       return its stand-in to vcm. vcm reads 0.26 V (ss_cold) to 0.55 V (ff_cold). Rsw 50 mV
       either side of vcm needs about 0.35 V of overdrive, which puts vcm at 0.20 V at ss_cold,
       below the filter's 0.25 V, so rsw_above and rsw_below are listed with three records
       (``doc/attempts/rsw_window_1.rst`` to ``_3``).
     - ``swdrive`` bench, rows rsw, rsw_above, rsw_below; ``swdrive`` configuration, row swdrive_vcm
   * - V23
     - Edges retimed from a rail-level 2xLO clock cannot toggle at 5.5 GHz at ss.
     - serious
     - Dropped as a lever. The critical edges stay in the CML divider.
     - ``lo`` bench, row lo_divides
   * - V24
     - Quadrature under mismatch reads 7.04 degrees against 3.
     - serious
     - Not fixed. Converter pairs, mirrors and keepers at four times the area with 1.5 times
       the latch current gave 1.07 to 6.44 degrees, because the longer devices slowed the
       stages behind them. Mismatch on one block at a time puts most of the spread in the
       converters (rms 4.16 degrees) and the pulse gates (1.70). With the phase buffers of V20
       the row reads 8.51 degrees. Listed with four records.
     - ``lo`` bench over 20 samples, row lo_quadrature_mismatch
   * - V25
     - Overlap was judged at the corners only.
     - minor
     - lo_overlap and lo_duty also run over the 20 samples at tt. lo_overlap reads 0 in every sample, and lo_duty 0.162 to 0.186.
     - ``lo`` bench, rows lo_overlap_mismatch and lo_duty_mismatch
   * - V26
     - The replica has one 0.9 um finger against the switch's 5 um fingers.
     - minor
     - 50 uA in a 5 um finger leaves too little overdrive, so the replica stays one 0.9 um
       finger, beside the row. The rsw row reads 85 to 103 ohm on the extraction.
     - ``swdrive`` bench, row rsw
   * - V27
     - lo_divides fails at 5.5 GHz at ss_cold and ss_hot.
     - minor
     - Not fixed. More latch current and larger converters, and a 1:1.6 converter mirror, were
       tried. The mirror ratio that brings the phases to 47% at 5.5 GHz loses the ss_cold pulses
       at 4.88 GHz. Converters that hold the phases near 50% met the row with the buffered
       pulse gates, but cut lo_duty at the ss corners to 0.133. Listed with four records.
     - ``lo`` bench at 4.80, 4.967 and 5.5 GHz, row lo_divides
   * - V28
     - lo_order reran the 300 ns rx transient at every corner, and CI took 27 minutes.
     - serious
     - A 60 ns bench through the receiver (2.48 GHz tone, 40 MHz baseband) gives the row
       iq_rotation, and lo_order now fails it (-1 at tt). It takes about 116 s a corner with the
       buffered pulse gates.
     - ``rotation`` bench, row iq_rotation; fault lo_order
   * - V29
     - S11 at ff_cold on the extraction had 0.09 dB of margin.
     - minor
     - Cex from 1.4 to 1.5 pF, with Cc kept at 18 pF for the wake-up peak. S11 is -7.69 dB at
       ff_cold, wakeup_peak 1.38, and NF at ss_hot rises to 5.38 dB.
     - ``sp`` bench (s11), ``wakeup`` bench (wakeup_peak)
   * - V30
     - The lo bench read its threshold from an operating point that converged only by the
       transient fallback.
     - minor
     - The threshold is the mean of vcm plus the switch's Vth over the judged periods of the
       transient.
     - ``lo`` bench
   * - V31
     - CI stopped where the distribution's python3 refuses pip.
     - minor
     - make and ``.ci/run`` install the packages into build/venv and put it first on PATH.
     - ``.ci/run``
   * - V32
     - The locked nf_vs_bare row listed its attempts as text.
     - serious
     - The lock names ``doc/attempts/nf_vs_bare_1.rst`` to ``_3.rst``, and the project copies it.
     - ``signoff lock``; row nf_vs_bare

Review of the repaired receiver
-------------------------------

The repaired receiver's CI run was taken apart (the LO gates against vcm + Vth at every corner,
frequency and sample, and the rx records reduced again), and the revised plan, the second
architecture of the switch drive, was read with the netlists and the kit by hand calculation. W1,
W2 and W11 come from the runs and the attempt records, W3 to W10 from the reading. The last column
names the bench and row that now cover each case; the figures are in the README's receiver table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - vcm + Vth sat 0.30 V under vdd, so each pulse conducted only in the top of its swing,
       where the driver's PMOS is in triode. The weighted duty was 0.165 at ss_cold and the
       mixer's input 712 to 1189 ohm against 363 to 675.
     - serious
     - Each line drives its two gates through a 0.42 pF MIM, and 14.5 kohm of rppd returns the
       gates to vb from a replica, so that the threshold sits near the crossing of adjacent
       gates and the gates swing about 0.5 V above it. lo_duty and mixer_zin still miss, so both
       stay listed with their records.
     - ``lo`` bench (lo_duty, lo_overlap), ``rx`` bench (mixer_zin)
   * - W2
     - At 5.5 GHz at the ss corners all four gates stayed high and the eight switches shorted I
       to Q.
     - serious
     - The coupling blocks a stalled level. The divider was found to free-run near half the LO
       once its clock stops, so a clock-loss detector holds both converters at rest without a
       clock, and every gate returns to vb within 18 ns.
     - ``lostop`` bench, row lo_stopped
   * - W3
     - A driver tapered at a fan-out of 3 into the resized line would lose about half of its
       weighted duty to its edges.
     - serious
     - The pulse former is one NAND and one driver (28 um NMOS, 32 um PMOS) sized by its edge
       into the line, and only the phase buffers behind it are tapered. The falling edge is the
       faster one, so adjacent gates cross under the threshold.
     - ``lo`` bench (lo_duty, lo_overlap and their samples)
   * - W4
     - The node count gives about 5.3 mW for the LO path with that driver, over the 4 mW row.
     - serious
     - The order of trades is kept. lo_power and rx_power give way first and are listed with
       their records; the phase buffers and NANDs take most of the power.
     - ``lo`` bench (lo_power), ``rx`` bench (rx_power)
   * - W5
     - Quadrature over 20 samples left out the latches' own spread.
     - serious
     - The converters were rebuilt with restoring inverters and stronger stages, which steepen
       the edges that time the phases. One sample of 20 still misses 3 degrees, and the row is
       listed as second to give way.
     - ``lo`` bench, row lo_quadrature_mismatch
   * - W6
     - The rsw rows held the gate at vdd, a level that no longer occurs.
     - serious
     - The ``swdrive`` bench measures the coupling ratio on a second mixer and forces the gates
       under test at vb plus three quarters of the gate swing. rsw holds at every corner. The 50
       mV window misses at ss_hot and ff_cold; a regulated driver supply was not taken.
     - ``swdrive`` bench (rsw, rsw_above, rsw_below)
   * - W7
     - rx_band on the 5 MHz record would add about 57 CPU minutes to CI.
     - serious
     - The ``band`` bench runs the rotation bench's short record with the LO at 2.40 and
       2.4835 GHz, each record a whole number of LO periods and the tone one record frequency
       above the LO, about 80 s of CPU a run at ss_cold.
     - ``band`` bench, row rx_band
   * - W8
     - From the benches' start state three gates began a quarter swing high and overlapped for
       several time constants; at wake-up the gate-source voltage could peak above its settled
       level.
     - minor
     - The coupling time constant is 6.5 ns at tt. The short benches start the gates near their
       settled charge with .ic, and a separate bench runs 125 ns from the fall of pd with the
       coupling capacitors discharged and holds the highest gate-source voltage to 1.32 V.
     - ``switch_wakeup`` bench, row switch_vgs
   * - W9
     - A fixed drop for vb leaves the crossing 27 mV above the threshold at 1.32 V, and the
       converters' duty error moves it further.
     - minor
     - vb is the replica's level less a current proportional to vdd through rppd and a constant
       copy of isw. Its error from the crossing spreads 35 mV over the corners, on the safe side,
       and leaves a gap of 5 to 11 ps at the threshold.
     - ``swdrive`` bench (vb_v), ``lo`` bench (lo_overlap)
   * - W10
     - The 94 fF at the mixer's input belonged to the 20 um switches.
     - minor
     - The rx bench prints the input capacitance a side (mixer_cin_ff). The band edges stay
       within 0.4 dB of the centre, so the load coils were not retuned.
     - ``rx`` bench (mixer_cin_ff), ``band`` bench
   * - W11
     - The mixer's input is set by the weighted duty first and the baseband node second.
     - serious
     - The node was lowered from 5.0 to 3.5 kohm (9.3 kohm bias resistors of rppd beside the
       filter's 5.62 kohm), where Rp D^2 reads 24 to 25 ohm. With the delivered duty mixer_zin
       still misses at tt and the ss corners and stays listed.
     - ``rx`` bench (mixer_zin, mixer_gain)
   * - W12
     - The sp bench held the mixer stand-in inside the two-port, hiding the cascodes' negative output conductance.
     - serious
     - The bench now takes the front end alone. An RC on each output damps it.
     - ``sp`` bench
