# snapbalun

snapbalun is a 2.4 GHz receive front end for IHP SG13G2. It takes a single-ended 50 ohm antenna
port to a differential output that drives the RF input of a passive I/Q mixer. It runs from 1.08 to
1.32 V and from -40 to 105 C on the 1.2 V sg13_lv devices, and has a power-down pin.

The single-ended to differential conversion is a hybrid balun, carried here from 0.18 um CMOS
(S. Chang, J. Park, H. Shin, "A Novel Hybrid Balun Circuit for 2.4 GHz Low-Power Fully-differential
CMOS RF Direct Conversion Receiver", Journal of the Institute of Electronics Engineers of Korea, SD,
2008, section II). A transformer carries most of the signal. A common-drain device (M1) and a
common-source device (M2), stacked on one bias current, add in-phase and anti-phase currents at
the two ends of the secondary to make up for the transformer's loss. A fully differential cascode
LNA with inductive source degeneration and added gate-source capacitance follows.

```
                 vdd                                   vdd
                  |                                     |
      +--Cin1--- M1 (CD, gate to vdd by Rg)        Lload x2 (8.5 nH)
      |  7 pF     | s1 --------+                        |
rfin -+                    secondary 3.5 nH        outp   outn ---> mixer RF input
      |  7 pF     | s2 --------+                        |
      +--Cin2--- M2 (CS)                           M5/M6 cascodes (vcas)
      |                     s1, s2 --Cc--> M3/M4 gates, Cex to source
      +--------- primary 3.5 nH, k 0.83 --- gnd         |
                                                   Ls x2 (1.0 nH) to gnd
iref, pd ---> bias: vaux loop (M2), vlna replica (M3/M4), vcas; pd = 1 pulls every line to gnd
              bias legs ilo, isw: 50 uA each for the receiver's LO path and switch drive
```

The core (aux pair, LNA transistors, bias cell, their resistors and MIM capacitors) is drawn by
`layout/core.py` and simulated from its extraction. The transformer and the four coils are lumped
models outside the core (Q 8 at 2.4 GHz, as specified), attached at the top level in
`spice/snapbalun.spice`.

![drawn core](doc/core.png)

## Results

The figures below come from `signoff run signoff/snapbalun.toml` and `signoff run
signoff/core.toml` of 2026-12-25, made by `.ci/run` in a fresh clone of commit 87e08a2. The whole-circuit rows simulate the
extracted core, with its fingers regrouped into the schematic's instances, and the lumped transformer
and coils, and the sign-off labels them so. The drop against the bare transformer and the block rows
are taken on the schematic. Worst means worst over the four corners (tt, ss_hot, ss_cold, ff_cold)
and, for band figures, over 2.400 to 2.4835 GHz.

| Row | Limit | tt | Worst | Netlist | Status |
|---|---|---|---|---|---|
| NF (dB) | at most 5.5 | 3.96 | 5.40 (ss_hot) | extracted core | met |
| Gain, EMF to output (dB) | at least 11 | 18.5 | 16.0 (ss_hot) | extracted core | met |
| NF below the bare transformer's (dB) | at least 1.0, tt | 0.172 | | schematic | not met, out of reach |
| Amplitude imbalance (dB) | at most 1.0 | 0.10 | 0.14 (ss_cold) | extracted core | met |
| Imbalance under mismatch, 20 samples (dB) | at most 1.0 | | 0.19 (tt, sample 3) | extracted core | met |
| S11 (dB) | at most -7 | -8.94 | -7.68 (ff_cold) | extracted core | met |
| Rollett K of the front end alone, 0.1 to 10 GHz | above 1 | 2.84 | 1.93 (ff_cold) | extracted core | met |
| abs(delta) of the front end alone, 0.1 to 10 GHz | below 1 | 0.76 | 0.81 (ss_cold) | extracted core | met |
| Rollett K with the mixer stand-in inside the two-port (project row) | above 1 | 12.0 | 10.9 (ff_cold) | extracted core | met |
| Power (mW) | at most 10, tt | 7.64 | | extracted core | met |
| Transient gain at 2.44 GHz (dB) | at least 11 | 18.6 | 16.2 (ss_hot) | extracted core | met |
| Wake-up after pd falls (ns) | at most 1000 | 414 | 555 (ss_cold) | extracted core | met |
| Supply peak after pd falls, over settled | at most 1.5 | 1.25 | 1.38 (ff_cold) | extracted core | met |
| Model against transistors at 2.44 GHz (dB) | at most 0.5 | 0.030 | 0.038 (ff_cold) | model, blocks of the extracted core | met |
| NF at tt, stretch (dB) | at most 4.5 | 3.96 | | extracted core | met |
| Phase error, stretch (deg) | at most 5 | 5.50 | 5.65 (ss_cold) | extracted core | not met |

The core alone passes drc and lvs in `signoff/core.toml` (155,180 um2), and draws 6.37 mA at tt
with its transformer and coils. The vaux loop has at least 88 degrees of phase margin and one
unity-gain crossing at every corner (loop bench, schematic cells), and the start-up bench brings the
aux current to within 0.001% of its operating point after a 1 us supply ramp at every corner
(extracted core).

The datasheet, `doc/datasheet.rst`, holds the ports, every row's worst corner and margin, the main
curves, the model's parameters at each corner, the linearity estimate and the transistors' two-tone,
the requirement on the mixer and what changed against the published design. The SystemVerilog model
(`model/snapbalun.sv`) takes its parameters from block runs of the extracted core in the `model`
bench, and its gain agrees with the whole circuit's within 0.038 dB at every corner.

The rows that are not met are listed with their best figure and reason in `signoff/pending`, which CI
prints. The causes and the attempts are in `doc/failures.rst`, and the crossing corners outside CI
are in `doc/crossings.rst`.

The pending list also holds the specification's own script for LU.b and the wide-metal spacing. The
project does not write it, because the sign-off's drc check runs the kit's deck, which holds both
rules, and the project writes no check that the sign-off makes. That row can never leave the list,
so no release can be cut while the specification keeps both requirements.

## Receiver

The front end was designed into the RF input of a 4-phase, 25% duty-cycle passive mixer, and
`spice/receiver.spice` places it with that mixer and the LO path that makes its four phases from a
2xLO clock. The front end stays an IP of its own, and its own rows still run into the linear
stand-in `tb/mixer_load.spice`, because .ac, .noise and .sp need a linear load.

```
 rfin --> snapbalun --outp/outn--> Cm 3 pF --> mixer (8 switches, 11.6 um) --> bbip bbin (I)
                                                 ^    ^    ^    ^         --> bbqp bbqn (Q)
                                      0.42 pF to each gate pair, 14.5 kohm to vb
                                        lo0  lo90  lo180  lo270 (25% pulses)
 lo2p, lo2n (4.80 to 4.967 GHz) --> lo: buffer, CML divide-by-2, CML to CMOS converters,
                                        phase buffers, NAND pulse gates, line drivers,
                                        clock-loss detector
 bias (in the core) --ilo 50 uA--> lo     --isw 50 uA--> swdrive: fixed vcm, vb from a replica
```

| Port | Direction | Level | Notes |
|---|---|---|---|
| rfin | input | 0 V DC through the primary | 50 ohm antenna port |
| lo2p, lo2n | input | sine, 0.3 V peak a side from 50 ohm | twice the LO, AC-coupled inside the lo cell; the detector holds every LO line low when the 2xLO stops, and still takes a drive of 0.15 V peak a side for a clock |
| bbip, bbin, bbqp, bbqn | output | vcm: 0.30 to 0.33 V at every corner | into the baseband filter, 5.62 kohm and 0.5 pF a node |
| iref | input | 50 uA sunk | as the front end |
| pd | input | CMOS level, 1 = power-down | also stops the LO path and clamps vcm and vb |
| vdd, gnd | supply | 1.08 to 1.32 V | |

The baseband filter must hold its input common mode at vcm and draw no DC current from the
baseband nodes. vcm is a fixed level, 0.30 to 0.33 V over the corners (`swdrive` bench,
extracted), inside the filter's 0.25 to 0.56 V. The benches return the filter's stand-in to a copy
of vcm.

- Each LO line drives its two switch gates through a 0.42 pF MIM, and 14.5 kohm of rppd returns
  the gates to vb (6.5 ns at tt). A 25% pulse train of gate swing Vs then sits from vb - Vs/4 to
  vb + 3Vs/4, and vb is set so that the switch's threshold vcm + Vth falls just above the level
  where one gate falls past the next one rising. The gates reach about 0.5 V above the threshold,
  so the switch is 11.6 um for Rsw of 78 to 126 ohm at the gate's settled top (`swdrive` bench, CI run).
- A stalled LO leaves a DC level on the lines, which the capacitors block, so every gate returns
  to vb, under the threshold. The divider free-runs near half the LO when its clock stops, so a
  clock-loss detector in the lo cell holds the converters at rest, and every line low, when no
  2xLO arrives. The gates are under the threshold 7.6 to 18 ns after the 2xLO stops.
- The switch drive sets vcm from a mirrored current through rppd, with no loop. vb is a
  diode-connected replica of one switch finger with its source at vcm, less a drop made of a
  current proportional to vdd through rppd and a constant copy of isw, so that vb follows the
  gate swing's quarter with the supply. It has no loop to stabilise. In power-down both are
  clamped to gnd.
- The mixer is double-balanced. outp and outn share the four baseband nodes, each 3.5 kohm (the
  filter's input in parallel with a 9.3 kohm bias resistor, both to vcm). The node was lowered
  from 5.0 kohm because the mixer's input follows the weighted duty first and the node second.
- The LO path divides with two CML latches whose clock pairs have no tail. Tailless pairs into
  PMOS mirrors turn the latch outputs into rail signals, a capacitor and a restoring inverter
  held at its own threshold keep the phases near 50% up to 5.5 GHz at the ss corners, and two
  inverters buffer each phase. Each pulse is the AND of its own phase and the one before, both
  edges through one NAND and one 28/32 um line driver. The divider's start state flips the sign
  of I and Q together, not their order.
- The mixer and the switch drive are drawn by `layout/mixer.py` (mixer 27,098 um2, switch drive
  24,513 um2) and pass drc, lvs and their own rows in `signoff/mixer.toml` and
  `signoff/swdrive.toml`. The coupling capacitors sit at the centre of the capacitor row, each
  gate rising on Metal5 under its own capacitor's lead, and the gate resistors stand beside the
  gate lines.
- The lo cell is drawn by `layout/lo.py` (41,023 um2) and passes drc and lvs, but its extraction
  does not divide at the slow corners, so the receiver's benches still run the LO path's
  schematic (see below).

![drawn mixer and switch drive](doc/mixer.png)

![drawn LO path](doc/lo.png)

The receiver's rows are the project's own, in `signoff/snapbalun.toml`. They run the extracted
core, mixer and switch drive with the LO path on its schematic, so the sign-off labels them "on the
schematic". The figures are from `signoff run signoff/snapbalun.toml` of 2026-12-25, made by `.ci/run` in a fresh clone of commit 87e08a2.

| Row | Target | tt | Worst | Status |
|---|---|---|---|---|
| rx_gain, EMF to baseband I (dB) | at least 14 | 20.28 | 19.70 (ss_hot) | met |
| rx_band, LO at 2.40 and 2.4835 GHz (dB) | at least 14 | 20.29 | 17.83 (ss_hot, 2.4835 GHz) | met |
| mixer_gain, baseband I over RF at the mixer (dB) | at least -1.5 | -1.12 | -1.31 (ss_hot) | met |
| iq_gain (dB) | at most 0.2 | 0.001 | 0.012 (ss_hot) | met |
| iq_phase, from -90 deg (deg) | at most 2 | 0.012 | 0.10 (ss_cold) | met |
| iq_rotation, Q behind I at 40 MHz | 1 | 1 | 1 (every corner) | met |
| lo_leak at rfin (dBm) | at most -70 | -84.2 | -83.9 (ss_hot) | met |
| mixer_zin, parallel (ohm) | 363 to 675 | 794 | 1144 (ss_hot) | not met |
| rx_power (mW) | at most 12, tt | 20.5 | | not met |
| rsw, at the gate's settled top (ohm) | 70 to 130 | 94 | 78 to 126 | met |
| rsw 50 mV above / below vcm (ohm) | 70 to 130 | 110 / 82 | 149 (ss_hot) / 69 (ff_cold) | not met |
| lo_stopped, gates under vcm + Vth 50 ns after the 2xLO stops | 1 | 1 | 1 (every corner) | met |
| switch_vgs, highest gate-source voltage after pd falls (V) | at most 1.32 | 1.13 | 1.21 (ff_cold) | met |
| lo_duty, against the gate's settled top | at least 0.20 | 0.177 | 0.160 (ss_hot) | not met |
| lo_duty, 20 samples | at least 0.20, tt | | 0.153 (sample 8) | not met |
| lo_quadrature (deg) | at most 2 | 0.14 | 0.16 (ss_hot) | met |
| lo_quadrature, 20 samples (deg) | at most 3, tt | | 4.91 (sample 2) | not met |
| lo_overlap, at vcm + Vth, corners and 20 samples | 0 | 0 | 0 | met |
| lo_divides at 4.80, 4.967, 5.5 GHz | 1 | 1 | 1 (every corner) | met |
| lo_power (mW) | at most 4, tt | 12.7 | | not met |

The front end's gain from the EMF to outp - outn into the real mixer is 21.4 dB at tt and 21.0 (ss_hot) to 22.9 (ss_cold)
dB over the corners (`rx` bench). The mixer's input shunts about 79 to 80 fF a side at 2.445 GHz
against mixer_load's 27 fF. With the tone 40 MHz above the LO, the gain at the band's LO edges
stays within 0.55 dB of the gain at an LO of 2.44 GHz (`band` and `rotation` benches, worst at
ss_cold), and falls with frequency at tt and the ss corners, so the load coils were not retuned.

The waveforms behind the rows were read at ss_hot, the worst corner of rx_gain. In a `signoff
sim` run of the `rx` bench on commit b222202 (2026-12-25, extracted core, mixer and LO path on the
schematic), with the switch gates and vcm + Vth also saved, the gates swing from 0.23 V to 1.32 V
against a threshold of 0.82 to 0.84 V, so each top is 0.49 V above it. Each gate is above the
threshold 21.6% of the time and no two are above it at once. The pulses are rounded at the top,
which is why lo_duty reads low. Baseband I and Q are 5 MHz sinusoids of 9.66 and 9.65 mV with Q
89.9 degrees behind I. They carry a steady DC offset of 4.1 mV (I) and 4.5 mV (Q), and a fit of DC,
drift and the 5 MHz sine leaves a residue of 2% rms of the amplitude. Earlier `signoff sim` runs at ss_hot, with vb 10 mV above the present
one, showed the following. After the 2xLO stops (`lostop` bench), the last pulses lift two gates
above the threshold for a few ns, and every gate then settles to vb, under the threshold, well
within the 50 ns. At the 40 MHz IF, I and Q were clean sinusoids with Q 90 degrees behind I. In the CI run of commit 87e08a2, a sine fit to the `rx` bench's last 200 ns at each
corner gives Q 89.9 to 90.0 degrees behind I, a DC offset of 2.4 to 5.2 mV and a residue of 2.5 to
5.9% of the 5 MHz amplitude.

We made three trades on the receiver.

- LO power for division and a fail-safe LO. The LO path draws 12.7 mW at tt against 4, and the
  receiver 20.5 mW. The phase buffers take about 40% and the NANDs about 31%. Division at 5.5 GHz
  at the ss corners needed the converters' restoring inverters and the phase buffers, and the
  pulse former's single driver cannot make edges short enough for lo_duty at any power tried
  (doc/attempts/lo_power_4 to _6, lo_duty_6 to _8).
- The rsw window for a gate top that follows the supply. Without a regulated driver supply the
  gate's top moves with vdd, and Rsw leaves 70 to 130 ohm 50 mV either side of vcm at ss_hot and
  ff_cold (doc/attempts/rsw_window_4).
- mixer_zin for overlap margin. The pulses are held near 23% at the threshold so that no mismatch
  sample overlaps, which keeps lo_duty, and with it the mixer's input, short of its rows.

The drawn LO path (`signoff/lo.toml`) passes drc and lvs, but its extraction carries 14 to 21 fF of
wiring on the latch outputs, the clock and the converters' inner nets, against the 1 to 5 fF that
the schematic was sized with, and it stops dividing at tt and the ss corners. A resizing for that
wiring divided on the cell's own bench at every corner, but on the lo bench it lost lo_quadrature
at tt, division at 5.5 GHz at the slow corners and most of lo_duty, so it was not taken
(doc/attempts/lo_divides_5 to _9). The receiver's benches therefore still place the LO path's
schematic, and both cases are listed in `signoff/pending`.

The records of every attempt on a missed row are in `doc/attempts/`, and all of these rows are
listed in `signoff/pending`.

The planted fault lo_order, which exchanges lo90 and lo270 on the mixer's instance line, is caught
by the 60 ns `rotation` bench, where iq_rotation turns to -1.

The receiver's noise figure is not simulated, because ngspice has no periodic noise analysis. The
front end's NF into mixer_load, whose resistors stand for the switches and the baseband, is the
estimate.

## CI budget

CPU time of one run, from the ngspice logs of CI's run on this machine (commit 87e08a2,
2026-12-25), and the count of runs in `make test`. This machine ran the LO path's unchanged
`lo` bench 2.6 times slower (3648 s against 1386 s for the 36 runs) than the machine of the run
of 2026-12-24, so every time here is about that much longer than the same design took there.

| Part | Runs | CPU a run | Note |
|---|---|---|---|
| rx bench | 4 corners | 966 to 1099 s | 5 ps steps over 300 ns |
| rotation bench | 4 corners | 219 to 250 s | 60 ns through the whole receiver |
| band bench | 4 corners at 2xLO of 4.80 and 4.967 GHz | 191 to 265 s | about 60 ns each |
| lo_order fault | 4 corners of rotation | 212 to 256 s | iq_rotation reruns at every corner |
| lo bench | 4 corners at 4.80, 4.88, 4.967 and 5.5 GHz, and 20 mismatch samples at tt | 85 to 116 s | 3648 s for the 36 |
| lostop bench | 4 corners | 117 to 138 s | 100 ns of the LO path, mixer and switch drive |
| switch_wakeup bench | 4 corners | 61 to 77 s | two transients a run |
| front-end and block benches, model bench | 1 to 24 a bench | not printed in their logs | |
| core, mixer, switch drive, LO path: extraction, drc, lvs, pex, rows | 1 each | under 1 minute each | the core's fault too |

The `spec` group of `signoff/snapbalun.toml` took 1661 s and its three faults 486 s on 8 cores,
and the whole `.ci/run` in a fresh clone with an empty HOME took 40 minutes. On another 8-core
machine, `.ci/run` on commit b0e9c90 (2026-12-25) took 30 minutes, with the `spec` group at
969 s and the faults at 247 s. The first is over the specification's aim of 30 minutes and the second at it, and both
are over the 20 minutes planned for CI with every block drawn. The rx runs set the critical path, so a
machine with fewer cores stretches the run roughly in proportion to the CPU time.

## Design notes

- The primary is fed straight from rfin, and the aux gates take rfin through 7 pF. The pair runs at
  0.3 mA with M1 at 150 um (gm/Id near 20) and M2 at 20 um (near 11), so that the follower's lower
  gain into s1 balances the common-source path without a trim. Both are split into instances of a
  few fingers because the kit's RF model adds about 40 ohm of gate resistance per instance.
- The pair's current, reflected by the transformer, lowers the input conductance and turns the input
  toward a capacitance. That limits the current to 0.3 mA by S11 at ff_cold and by K, and it limits
  the drop against the bare transformer to 0.17 dB (table in `doc/failures.rst`).
- M3/M4 are 600 um in 15 instances at 2.8 mA a side, behind Cc 18 pF, with Cex 1.5 pF and 1.0 nH
  degeneration coils. The total gate capacitance sets both S11 and NF. Cex is the smallest that
  keeps 0.5 dB of S11 margin at ff_cold on the extracted core (-7.68 dB, against -7.09 dB at 1.4 pF),
  at 0.12 dB of NF at ss_hot. A larger Cc would give the same margin, but 22 pF lifts the supply's
  peak after pd falls to 1.51 times its settled current, so Cc stays at 18 pF.
- Each output has a series RC to vdd: 1 kohm of rppd and a 10 fF MIM, with about 8 fF more from
  the drawn net. The drawn cascodes couple each drain to its source by 13.5 fF, which with M5's gm
  and the capacitance at dp turns the differential output conductance negative from 5 to 10 GHz;
  the RC loads the outputs there, and the front end's own K is at least 1.93 (ff_cold). M5's and M6's
  drains are joined on Metal1 above the fingers with no Metal2 over them, which keeps the coupling
  at 13.5 fF. The two cost 0.9 dB of gain and 0.02 dB of NF at ss_hot against the core drawn
  without them (CI runs of commits 6a60cbc and 87e08a2).
- The vaux line comes from a replica of M1 over one M2 finger and a loop that holds the reference
  leg at the s2 voltage, so M2's current does not follow DIBL with the supply. The aux current stays
  within 2.1% of 0.3 mA over the corners (bias bench, schematic).
- Headroom of the stack slow and cold at 1.08 V: M2 keeps 0.36 V over its saturation voltage at
  ss_cold (headroom bench with the bias cell, schematic).
- vlna is held at gnd in power-down and until vcas has risen, so that the LNA gates are not charged
  ahead of the cascodes, which held the supply's peak after pd falls to 1.38 times its settled
  current (it was 3.75 at ff_cold).
- In the layout, M3/M4 are interdigitated in one row of 30 cells with end dummies, the PMOS mirror
  legs share a common-centroid array with the reference diode, and M1 and M2 sit under their input
  capacitors. Substrate ties and wide-line spacing are placed by construction.
- M5/M6 do not share M3/M4's drain diffusion. The kit's nmos PCell puts the same terminal on both end
  strips, so sharing would turn the end strips of every M3 cell into drains, 15 more drain strips a
  side against the 2 saved. The extraction puts 87 fF between each cascode node and its source coil
  node, and the cascodes hold 7.7% of the noise at tt.

## Tools and commands

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy,
scikit-rf, pytest and matplotlib, KLayout's Python module (`$PYTHON_EXE`), Icarus Verilog and
Verilator for the model, and the sign-off command `signoff`,
which runs the benches at every corner and holds each figure to its limit. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that fails is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages into build/venv, Icarus and Verilator if missing, draws and extracts the core, the mixer, the switch drive and the LO path, runs every bench of `signoff/snapbalun.toml` at the typical corner, prints their figures and then the rows that miss |
| `make test` | the same set-up, the Python tests, the model's testbench in Icarus and Verilator, `signoff/pending`, and `signoff run` on each configuration in `signoff/` |
| `make datasheet` | a fresh `signoff run` of `signoff/snapbalun.toml`, then the datasheet's plots and tables from it |
| `make crossings` | the block and whole-circuit benches at the crossing corners outside CI (`doc/crossings.rst`) |
| `make twotone` | a transistor two-tone of the front end into the mixer load at tt, outside CI (29 minutes on one core on this machine) |

CI runs `.ci/run`, which installs what it uses and calls `make test`.
