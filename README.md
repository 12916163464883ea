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
```

The core (aux pair, LNA transistors, bias cell, their resistors and MIM capacitors) is drawn by
`layout/core.py` and simulated from its extraction. The transformer and the four coils are lumped
models outside the core (Q 8 at 2.4 GHz, as specified), attached at the top level in
`spice/snapbalun.spice`.

![drawn core](doc/core.png)

## Results

The figures below come from `signoff run signoff/snapbalun.toml` and `signoff run
signoff/core.toml` of 2026-12-24. The whole-circuit rows (noise, ac, sp, tran, wakeup and the
start-up bench) simulate the extracted core, with its fingers regrouped into the schematic's
instances, and the lumped transformer and coils. The drop against the bare transformer is taken
on the schematic, as the specification asks, and so are the block rows. Worst means worst over the
four corners (tt, ss_hot, ss_cold, ff_cold) and, for band figures, over 2.400 to 2.4835 GHz.

| Row | Limit | tt | Worst | Netlist | Status |
|---|---|---|---|---|---|
| NF (dB) | at most 5.5 | 3.86 | 5.27 (ss_hot) | extracted core | met |
| Gain, EMF to output (dB) | at least 11 | 19.4 | 17.1 (ss_hot) | extracted core | met |
| NF below the bare transformer's (dB) | at least 1.0, tt | 0.17 | | schematic | not met |
| Amplitude imbalance (dB) | at most 1.0 | 0.07 | 0.10 (ss_hot) | extracted core | met |
| Imbalance under mismatch, 20 samples (dB) | at most 1.0 | | 0.21 (tt, sample 19) | extracted core | met |
| S11 (dB) | at most -7 | -8.77 | -7.61 (ff_cold) | extracted core | met |
| Rollett K, 0.1 to 10 GHz | above 1 | 9.87 | 8.93 (ff_cold) | extracted core | met |
| abs(delta), 0.1 to 10 GHz | below 1 | 0.74 | 0.80 (ss_cold) | extracted core | met |
| Power (mW) | at most 10, tt | 7.64 | | extracted core | met |
| Transient gain at 2.44 GHz (dB) | at least 11 | 19.5 | 17.2 (ss_hot) | extracted core | met |
| Wake-up after pd falls (ns) | at most 1000 | 505 | 627 (ss_cold) | extracted core | met |
| Model against transistors at 2.44 GHz (dB) | at most 0.5 | 0.015 | 0.017 (ff_cold) | model, blocks of the extracted core | met |
| NF at tt, stretch (dB) | at most 4.5 | 3.86 | | extracted core | met |
| Phase error, stretch (deg) | at most 5 | 5.36 | 5.50 (ff_cold) | extracted core | not met |

The core alone passes drc and lvs in `signoff/core.toml` (162,250 um2), and draws 6.37 mA at tt with
its transformer and coils. The vaux loop has at least 90 degrees of phase margin and one unity-gain
crossing at every corner (loop bench, schematic cells), and the start-up bench brings the aux current
to within 0.001% of its operating point after a 1 us supply ramp at every corner (extracted core).

signoff labels every row "on the schematic", because the transformer and coils have no layout. The
figures above name the netlist that each bench really simulates, and `make test` checks that the
whole-circuit benches placed the extracted core.

The datasheet, `doc/datasheet.rst`, holds the ports, every row's worst corner and margin, the main
curves, the model's parameters at each corner, the linearity estimate, the requirement on the mixer
and what changed against the published design. The SystemVerilog model (`model/snapbalun.sv`) takes
its parameters from block runs of the extracted core in the `model` bench, and its gain agrees with
the whole circuit's within 0.017 dB at every corner.

The rows that are not met are listed with their best figure and reason in `signoff/pending`, which CI
prints. The causes and the attempts are in `doc/failures.rst`, and the crossing corners outside CI
are in `doc/crossings.rst`.

The pending list also holds the specification's own script for LU.b and the wide-metal spacing. The
project does not write it, because the sign-off's drc check runs the kit's deck, which holds both
rules, and the project writes no check that the sign-off makes. That row can never leave the list,
so no release can be cut while the specification keeps both requirements.

## Design notes

- The primary is fed straight from rfin, and the aux gates take rfin through 7 pF. The pair runs at
  0.3 mA with M1 at 150 um (gm/Id near 20) and M2 at 20 um (near 11), so that the follower's lower
  gain into s1 balances the common-source path without a trim. Both are split into instances of a
  few fingers because the kit's RF model adds about 40 ohm of gate resistance per instance.
- The pair's current, reflected by the transformer, lowers the input conductance and turns the input
  toward a capacitance. That limits the current to 0.3 mA by S11 at ff_cold and by K, and it limits
  the drop against the bare transformer to 0.17 dB (table in `doc/failures.rst`).
- M3/M4 are 600 um in 15 instances at 2.8 mA a side, behind Cc 25 pF, with Cex 1.4 pF and 1.0 nH
  degeneration coils. The total gate capacitance sets both S11 and NF, and Cex is the smallest that
  holds S11 at ff_cold on the extracted core.
- The vaux line comes from a replica of M1 over one M2 finger and a loop that holds the reference
  leg at the s2 voltage, so M2's current does not follow DIBL with the supply. The aux current stays
  within 2.1% of 0.3 mA over the corners (bias bench, schematic).
- Headroom of the stack slow and cold at 1.08 V: M2 keeps 0.36 V over its saturation voltage at
  ss_cold (headroom bench with the bias cell, schematic).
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

CI runs `.ci/run`, which installs what it uses and calls `make test`.
