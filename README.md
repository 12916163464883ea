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
signoff/core.toml` of 2026-12-24, made by `.ci/run` in a fresh clone of this revision. The whole-circuit rows simulate the
extracted core, with its fingers regrouped into the schematic's instances, and the lumped transformer
and coils, and the sign-off labels them so. The drop against the bare transformer and the block rows
are taken on the schematic. Worst means worst over the four corners (tt, ss_hot, ss_cold, ff_cold)
and, for band figures, over 2.400 to 2.4835 GHz.

| Row | Limit | tt | Worst | Netlist | Status |
|---|---|---|---|---|---|
| NF (dB) | at most 5.5 | 3.86 | 5.26 (ss_hot) | extracted core | met |
| Gain, EMF to output (dB) | at least 11 | 19.4 | 17.1 (ss_hot) | extracted core | met |
| NF below the bare transformer's (dB) | at least 1.0, tt | 0.175 | | schematic | not met, out of reach |
| Amplitude imbalance (dB) | at most 1.0 | 0.08 | 0.11 (ss_hot) | extracted core | met |
| Imbalance under mismatch, 20 samples (dB) | at most 1.0 | | 0.21 (tt, sample 19) | extracted core | met |
| S11 (dB) | at most -7 | -8.25 | -7.09 (ff_cold) | extracted core | met |
| Rollett K, 0.1 to 10 GHz | above 1 | 9.65 | 8.70 (ff_cold) | extracted core | met |
| abs(delta), 0.1 to 10 GHz | below 1 | 0.74 | 0.79 (ss_cold) | extracted core | met |
| Power (mW) | at most 10, tt | 7.64 | | extracted core | met |
| Transient gain at 2.44 GHz (dB) | at least 11 | 19.4 | 17.2 (ss_hot) | extracted core | met |
| Wake-up after pd falls (ns) | at most 1000 | 413 | 555 (ss_cold) | extracted core | met |
| Supply peak after pd falls, over settled | at most 1.5 | 1.25 | 1.38 (ff_cold) | extracted core | met |
| Model against transistors at 2.44 GHz (dB) | at most 0.5 | 0.016 | 0.017 (ff_cold) | model, blocks of the extracted core | met |
| NF at tt, stretch (dB) | at most 4.5 | 3.86 | | extracted core | met |
| Phase error, stretch (deg) | at most 5 | 5.43 | 5.58 (ff_cold) | extracted core | not met |

The core alone passes drc and lvs in `signoff/core.toml` (150,610 um2), and draws 6.37 mA at tt
with its transformer and coils. The vaux loop has at least 88 degrees of phase margin and one
unity-gain crossing at every corner (loop bench, schematic cells), and the start-up bench brings the
aux current to within 0.001% of its operating point after a 1 us supply ramp at every corner
(extracted core).

The datasheet, `doc/datasheet.rst`, holds the ports, every row's worst corner and margin, the main
curves, the model's parameters at each corner, the linearity estimate and the transistors' two-tone,
the requirement on the mixer and what changed against the published design. The SystemVerilog model
(`model/snapbalun.sv`) takes its parameters from block runs of the extracted core in the `model`
bench, and its gain agrees with the whole circuit's within 0.017 dB at every corner.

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
 rfin --> snapbalun --outp/outn--> Cm 3 pF --> mixer (8 switches, 20 um) --> bbip bbin (I)
                                                  ^    ^    ^    ^       --> bbqp bbqn (Q)
                                        lo0  lo90  lo180  lo270 (25% pulses)
 lo2p, lo2n (4.80 to 4.967 GHz) --> lo: buffer, CML divide-by-2, CMOS level shifters,
                                        pulse NANDs, drivers
 bias (in the core) --ilo 50 uA--> lo        --isw 50 uA--> swdrive: replica switch sets vcm
```

| Port | Direction | Level | Notes |
|---|---|---|---|
| rfin | input | 0 V DC through the primary | 50 ohm antenna port |
| lo2p, lo2n | input | sine, 0.3 V peak a side from 50 ohm | twice the LO, AC-coupled inside the lo cell |
| bbip, bbin, bbqp, bbqn | output | vcm, 0.26 V (ss_cold) to 0.56 V (ff_cold) | into the baseband filter, 5.0 kohm a node with it |
| iref | input | 50 uA sunk | as the front end |
| pd | input | CMOS level, 1 = power-down | also stops the LO path and clamps vcm |
| vdd, gnd | supply | 1.08 to 1.32 V | |

- The mixer is double-balanced. outp and outn share the four baseband nodes, so each node is
  5.0 kohm (the filter's input in parallel with a bias resistor to vcm) for each RF side to see
  mixer_load's 2.03 kohm. The derivation is in `spice/mixer.spice`. With 1.5 pF a node and the
  filter's 0.5 pF the baseband pole is at 15.9 MHz.
- The switch drive holds the switches' on-resistance by their overdrive. A replica switch with its
  gate at vdd carries the isw leg's 50 uA and sets vcm, open loop, so Rsw stays within 92 to 108 ohm
  over the corners with no feedback loop to stabilise.
- The LO path divides with two CML latches whose clock pairs have no tail, so the stack fits at
  1.08 V and -40 C. Tailless pairs into PMOS mirrors, with weak cross-coupled keepers, turn the
  latches' outputs into CMOS phases near 50% duty cycle, and each 25% pulse is formed by a NAND of
  adjacent phases just before its driver. The divider's start state flips the sign of I and Q
  together, not their order.

The receiver's rows are the project's own, in `signoff/snapbalun.toml`, and run on the schematic of
the mixer, the switch drive and the LO path, with the extracted core:

| Row | Target | tt | Worst | Status |
|---|---|---|---|---|
| rx_gain, EMF to baseband I (dB) | at least 14 | 21.5 | 21.0 (ff_cold) | met |
| iq_gain (dB) | at most 0.2 | 0.001 | 0.006 (ss_cold) | met |
| iq_phase, from -90 deg (deg) | at most 2 | 0.001 | 0.009 (ss_cold) | met |
| lo_leak at rfin (dBm) | at most -70 | -157 | -145 (ss_cold) | met |
| mixer_zin, parallel (ohm) | 363 to 675 | 1059 | 4292 (ss_cold) | not met |
| rx_power (mW) | at most 12, tt | 12.57 | | not met |
| rsw, switch on-resistance (ohm) | 70 to 130 | 98 | 108 (ss_hot) | met |
| lo_quadrature (deg) | at most 2 | 0.03 | 0.12 (ss_hot) | met |
| lo_quadrature_mismatch, 20 samples (deg) | at most 3, tt | | 7.04 (sample 5) | not met |
| lo_overlap, at vcm + Vth | 0 | 0 | 0 | met |
| lo_divides at 4.80, 4.967, 5.5 GHz | 1 | 1 | 0 at 5.5 GHz (ss_cold, ss_hot) | not met |
| lo_power (mW) | at most 4, tt | 4.74 | | not met |

The planted fault lo_order, which exchanges lo90 and lo270 on the mixer's instance line, turns
iq_phase to 180 degrees. The LO path divides in order at every corner over the band that CI runs,
4.80 to 4.967 GHz, and the misses at 5.5 GHz are in its level shifters, not in the divider.

The receiver's noise figure is not simulated, because ngspice has no periodic noise analysis. The
front end's NF into mixer_load, whose resistors stand for the switches and the baseband, is the
estimate.

## CI budget

CPU time of one run, from the ngspice logs of CI's run on this machine (2026-12-24), and the count of
runs in `make test`:

| Part | Runs | CPU a run | Note |
|---|---|---|---|
| rx bench | 4 corners | 377 to 462 s | 1700 s for the four; 5 ps steps over 300 ns |
| lo_order fault | 4 corners of rx | the same | iq_phase reruns at every corner |
| lo bench | 4 corners at 4.80, 4.88, 4.967 and 5.5 GHz, and 20 mismatch samples at tt | 20 to 34 s | 973 s for the 36 |
| front-end and block benches, model bench | 1 to 24 a bench | tran about 94 s, the others less | tran's is wall time from its run files, since it prints no CPU time |
| core: extraction, drc, lvs, pex, its fault | 1 | under 1 minute | |

The `spec` group of `signoff/snapbalun.toml` took 492 s and its three faults 752 s on 8 cores, and
the whole `.ci/run` in a fresh clone with an empty HOME took 21 min 42 s (80 CPU minutes), against
the 30 minute target. The rx runs set the critical path, so a machine with fewer cores stretches the
run roughly in proportion to the CPU time.

## Design notes

- The primary is fed straight from rfin, and the aux gates take rfin through 7 pF. The pair runs at
  0.3 mA with M1 at 150 um (gm/Id near 20) and M2 at 20 um (near 11), so that the follower's lower
  gain into s1 balances the common-source path without a trim. Both are split into instances of a
  few fingers because the kit's RF model adds about 40 ohm of gate resistance per instance.
- The pair's current, reflected by the transformer, lowers the input conductance and turns the input
  toward a capacitance. That limits the current to 0.3 mA by S11 at ff_cold and by K, and it limits
  the drop against the bare transformer to 0.17 dB (table in `doc/failures.rst`).
- M3/M4 are 600 um in 15 instances at 2.8 mA a side, behind Cc 18 pF, with Cex 1.4 pF and 1.0 nH
  degeneration coils. The total gate capacitance sets both S11 and NF, and Cex is the smallest that
  holds S11 at ff_cold on the extracted core. Cc is the smallest that holds it too (-7.09 dB at
  ff_cold at 18 pF, -6.94 dB at 16.8 pF).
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
| `make` | installs the Python packages, Icarus and Verilator if missing, draws and extracts the core, runs every bench of `signoff/snapbalun.toml` at the typical corner, prints their figures and then the rows that miss |
| `make test` | the same set-up, the Python tests, the model's testbench in Icarus and Verilator, `signoff/pending`, and `signoff run` on each configuration in `signoff/` |
| `make datasheet` | a fresh `signoff run` of `signoff/snapbalun.toml`, then the datasheet's plots and tables from it |
| `make crossings` | the block and whole-circuit benches at the crossing corners outside CI (`doc/crossings.rst`) |
| `make twotone` | a transistor two-tone of the front end into the mixer load at tt, outside CI (about 15 minutes on one core) |

CI runs `.ci/run`, which installs what it uses and calls `make test`.
