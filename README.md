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
signoff/core.toml` of 2026-12-24, made by `.ci/run` in a fresh clone of commit d97c4dd. The whole-circuit rows simulate the
extracted core, with its fingers regrouped into the schematic's instances, and the lumped transformer
and coils, and the sign-off labels them so. The drop against the bare transformer and the block rows
are taken on the schematic. Worst means worst over the four corners (tt, ss_hot, ss_cold, ff_cold)
and, for band figures, over 2.400 to 2.4835 GHz.

| Row | Limit | tt | Worst | Netlist | Status |
|---|---|---|---|---|---|
| NF (dB) | at most 5.5 | 3.94 | 5.38 (ss_hot) | extracted core | met |
| Gain, EMF to output (dB) | at least 11 | 19.2 | 16.9 (ss_hot) | extracted core | met |
| NF below the bare transformer's (dB) | at least 1.0, tt | 0.172 | | schematic | not met, out of reach |
| Amplitude imbalance (dB) | at most 1.0 | 0.08 | 0.11 (ss_hot) | extracted core | met |
| Imbalance under mismatch, 20 samples (dB) | at most 1.0 | | 0.21 (tt, sample 4) | extracted core | met |
| S11 (dB) | at most -7 | -8.95 | -7.69 (ff_cold) | extracted core | met |
| Rollett K, 0.1 to 10 GHz | above 1 | 9.60 | 8.66 (ff_cold) | extracted core | met |
| abs(delta), 0.1 to 10 GHz | below 1 | 0.74 | 0.79 (ss_cold) | extracted core | met |
| Power (mW) | at most 10, tt | 7.64 | | extracted core | met |
| Transient gain at 2.44 GHz (dB) | at least 11 | 19.3 | 17.1 (ss_hot) | extracted core | met |
| Wake-up after pd falls (ns) | at most 1000 | 413 | 556 (ss_cold) | extracted core | met |
| Supply peak after pd falls, over settled | at most 1.5 | 1.25 | 1.38 (ff_cold) | extracted core | met |
| Model against transistors at 2.44 GHz (dB) | at most 0.5 | 0.015 | 0.017 (ff_cold) | model, blocks of the extracted core | met |
| NF at tt, stretch (dB) | at most 4.5 | 3.94 | | extracted core | met |
| Phase error, stretch (deg) | at most 5 | 5.37 | 5.52 (ff_cold) | extracted core | not met |

The core alone passes drc and lvs in `signoff/core.toml` (151,011 um2, from 150,610 before Cex grew), and draws 6.37 mA at tt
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
                                        phase buffers, pulse gates, drivers
 bias (in the core) --ilo 50 uA--> lo        --isw 50 uA--> swdrive: replica switch sets vcm
```

| Port | Direction | Level | Notes |
|---|---|---|---|
| rfin | input | 0 V DC through the primary | 50 ohm antenna port |
| lo2p, lo2n | input | sine, 0.3 V peak a side from 50 ohm | twice the LO, AC-coupled inside the lo cell |
| bbip, bbin, bbqp, bbqn | output | vcm: 0.42 V (tt), 0.29 V (ss_hot), 0.26 V (ss_cold), 0.55 V (ff_cold) | into the baseband filter, 5.62 kohm and 0.5 pF a node |
| iref | input | 50 uA sunk | as the front end |
| pd | input | CMOS level, 1 = power-down | also stops the LO path and clamps vcm |
| vdd, gnd | supply | 1.08 to 1.32 V | |

The baseband filter must hold its input common mode at vcm and draw no DC current from the
baseband nodes, over 0.25 to 0.56 V. A filter that sets its own common mode pulls the nodes off vcm
through the switches and moves their on-resistance. The benches return the filter's stand-in to a
copy of vcm.

- The mixer is double-balanced. outp and outn share the four baseband nodes, so each node is
  5.0 kohm (the filter's input in parallel with a 43 kohm bias resistor, both to vcm) for each RF
  side to see mixer_load's 2.03 kohm. The derivation is in `spice/mixer.spice`. With 1.5 pF a node
  and the filter's 0.5 pF the node's own pole is at 15.9 MHz.
- The switch drive holds the switches' on-resistance by their overdrive. A replica switch with its
  gate at vdd carries the isw leg's 50 uA and sets vcm, open loop, so there is no feedback loop to
  stabilise. Rsw is 85 to 103 ohm over the corners at vcm, but 115 to 137 ohm 50 mV above vcm and
  67 to 82 ohm 50 mV below it.
- The LO path divides with two CML latches whose clock pairs have no tail, so the stack fits at
  1.08 V and -40 C. Tailless pairs into PMOS mirrors, with weak cross-coupled keepers, turn the
  latches' outputs into CMOS phases near 50% duty cycle, and two inverters buffer each phase. Each
  25% pulse is started by a NAND of adjacent phases, which turns on a 24 um driver PMOS, and ended
  by an inverter on the earlier phase, which turns on a separate end NMOS without waiting for the
  driver's gate. The divider's start state flips the sign of I and Q together, not their order.
- The mixer and the switch drive are drawn by `layout/mixer.py` (mixer 18,650 um2, switch drive
  4,582 um2) and pass drc, lvs and their own rows in `signoff/mixer.toml` and
  `signoff/swdrive.toml`. The eight switches sit in one row, I Q I Q | Q I Q I, with dummies at the
  ends. The four LO lines run under the row, swap to the reverse order at the centre and are
  shielded by grounded lines, which brought the extracted LO loads to within 0.4 fF of each other.
  The replica keeps one 0.9 um finger, since 50 uA in one of the switch's 5 um fingers would leave
  too little overdrive.

![drawn mixer and switch drive](doc/mixer.png)

The receiver's rows are the project's own, in `signoff/snapbalun.toml`. They run the extracted
core, mixer and switch drive with the LO path on the schematic, so the sign-off labels them "on the
schematic":

| Row | Target | tt | Worst | Status |
|---|---|---|---|---|
| rx_gain, EMF to baseband I (dB) | at least 14 | 21.0 | 20.4 (ss_hot) | met |
| mixer_gain, baseband I over RF at the mixer (dB) | at least -1.5 | -1.08 | -1.16 (ss_hot) | met |
| iq_gain (dB) | at most 0.2 | 0.0002 | 0.0003 (ss_hot) | met |
| iq_phase, from -90 deg (deg) | at most 2 | 0.008 | 0.009 (ss_cold) | met |
| iq_rotation, Q behind I at 40 MHz | 1 | 1 | 1 (every corner) | met |
| lo_leak at rfin (dBm) | at most -70 | -134 | -133 (ss_cold) | met |
| mixer_zin, parallel (ohm) | 363 to 675 | 898 | 1189 (ss_cold) | not met |
| rx_power (mW) | at most 12, tt | 15.05 | | not met |
| rsw, switch on-resistance at vcm (ohm) | 70 to 130 | 93 | 85 to 103 | met |
| rsw 50 mV above / below vcm (ohm) | 70 to 130 | 125 / 73 | 137 (ss_hot) / 67 (ff_cold) | not met |
| lo_duty, conductance-weighted | at least 0.20 | 0.192 | 0.165 (ss_cold) | not met |
| lo_duty, 20 samples | at least 0.20, tt | | 0.162 (sample 11) | not met |
| lo_quadrature (deg) | at most 2 | 0.06 | 0.11 (ss_hot) | met |
| lo_quadrature, 20 samples (deg) | at most 3, tt | | 8.51 (sample 5) | not met |
| lo_overlap, at vcm + Vth, corners and 20 samples | 0 | 0 | 0 | met |
| lo_divides at 4.80, 4.967, 5.5 GHz | 1 | 1 | 0 at 5.5 GHz (ss_cold, ss_hot) | not met |
| lo_power (mW) | at most 4, tt | 7.22 | | not met |

The front end's gain from the EMF to outp - outn into the real mixer is 22.1 dB at tt and 21.6
(ss_hot) to 25.6 dB (ss_cold) over the corners, against 19.3 dB into mixer_load, because the mixer
is lighter than its stand-in.

We traded LO power for a mixer that converts alike at every corner. The first LO cell drew 4.72 mW,
but its pulses stayed above vcm + Vth for only 11 to 12% of the period at ss_cold, where mixer_gain read
-4.57 dB and mixer_zin 4228 ohm. The buffered pulse gates hold 21.5 to 23.9% at every corner, which
meets mixer_gain everywhere and brings mixer_zin to 712 to 1189 ohm, at 7.22 mW for the LO path and
15.05 mW for the receiver. mixer_zin still misses, because the pulses' edges leave each RF side
open near every crossing. Under ideal rectangular pulses the same mixer reads 578 ohm at ss_cold.

We also traded the rsw window for vcm's range. With the switch's source 50 mV off vcm, Rsw leaves
70 to 130 ohm at ss_hot and ff_cold, because 50 mV is a sixth of the replica's 0.3 V overdrive. A
15.8 um switch on 0.35 V of overdrive met both rsw rows on the schematic, but put vcm at 0.20 V at
ss_cold, below the filter's 0.25 V, and the first LO cell's pulses overlapped at its lower
threshold. The switch stays at 20 um on 0.3 V of overdrive.

The records of every attempt on a missed row are in `doc/attempts/`, and all of these rows are
listed in `signoff/pending`.

The planted fault lo_order, which exchanges lo90 and lo270 on the mixer's instance line, is caught
by the 60 ns `rotation` bench, where iq_rotation turns to -1.

The receiver's noise figure is not simulated, because ngspice has no periodic noise analysis. The
front end's NF into mixer_load, whose resistors stand for the switches and the baseband, is the
estimate.

## CI budget

CPU time of one run, from the ngspice logs of CI's run on this machine (2026-12-24), and the count of
runs in `make test`:

| Part | Runs | CPU a run | Note |
|---|---|---|---|
| rx bench | 4 corners | 529 to 563 s | 2194 s for the four, slowest at ss_cold; 5 ps steps over 300 ns |
| rotation bench | 4 corners | 108 to 119 s | 60 ns through the whole receiver |
| lo_order fault | 4 corners of rotation | 103 to 121 s | iq_rotation reruns at every corner |
| lo bench | 4 corners at 4.80, 4.88, 4.967 and 5.5 GHz, and 20 mismatch samples at tt | 28 to 45 s | 1215 s for the 36 |
| front-end and block benches, model bench | 1 to 24 a bench | tran 112 to 133 s, the others less | tran's is wall time from its run files, since it prints no CPU time |
| core, mixer, switch drive: extraction, drc, lvs, pex, rows | 1 each | under 1 minute each | the core's fault too |

The `spec` group of `signoff/snapbalun.toml` took 593 s and its three faults 238 s on 8 cores, and
the whole `.ci/run` in a fresh clone with an empty HOME took 16 min 10 s (89 CPU minutes), against
the 25 minute target. The buffered pulse gates added about 40% to the rx and rotation benches' CPU
time. The rx runs set the critical path, so a machine with fewer cores stretches the
run roughly in proportion to the CPU time.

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
  keeps 0.5 dB of S11 margin at ff_cold on the extracted core (-7.69 dB, against -7.09 dB at 1.4 pF),
  at 0.12 dB of NF at ss_hot. A larger Cc would give the same margin, but 22 pF lifts the supply's
  peak after pd falls to 1.51 times its settled current, so Cc stays at 18 pF.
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
| `make` | installs the Python packages into build/venv, Icarus and Verilator if missing, draws and extracts the core, the mixer and the switch drive, runs every bench of `signoff/snapbalun.toml` at the typical corner, prints their figures and then the rows that miss |
| `make test` | the same set-up, the Python tests, the model's testbench in Icarus and Verilator, `signoff/pending`, and `signoff run` on each configuration in `signoff/` |
| `make datasheet` | a fresh `signoff run` of `signoff/snapbalun.toml`, then the datasheet's plots and tables from it |
| `make crossings` | the block and whole-circuit benches at the crossing corners outside CI (`doc/crossings.rst`) |
| `make twotone` | a transistor two-tone of the front end into the mixer load at tt, outside CI (about 15 minutes on one core) |

CI runs `.ci/run`, which installs what it uses and calls `make test`.
