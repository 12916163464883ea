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
      |           | s1 --------+                        |
rfin -+                    secondary 3.5 nH        outp   outn ---> mixer RF input
      |           | s2 --------+                        |
      +--Cin2--- M2 (CS)                           M5/M6 cascodes (vcas)
      |                     s1, s2 --Cc--> M3/M4 gates, Cex to source
      +--Cser--- primary 3.5 nH, k 0.83 --- gnd         |
                                                   Ls x2 (1.5 nH) to gnd
iref, pd ---> bias: vaux loop (M2), vlna replica (M3/M4), vcas; pd = 1 pulls every line to gnd
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| rfin | input | DC-blocked by Cser | 50 ohm antenna port |
| outp, outn | output | vdd DC through the load coils | to the mixer, which AC-couples |
| iref | input | 50 uA sunk, 0.58 to 0.71 V | reference current; steered to gnd in power-down |
| pd | input | CMOS level, 1 = power-down | |
| vdd | supply | 1.08 to 1.32 V | |
| gnd | ground | substrate | |

## Results

Every figure below comes from `signoff run signoff/snapbalun.toml` of 2026-12-23 on the schematic
(transistors with estimated wire loads, lumped coil and transformer models). No layout is drawn yet,
so none is extracted. Worst means worst over the four corners (tt, ss_hot, ss_cold, ff_cold) and,
for the band figures, over 2.400 to 2.4835 GHz.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| NF (dB) | at most 5.5 | 4.09 | 5.44 (ss_hot) | met |
| Gain, EMF to output (dB) | at least 11 | 18.2 | 15.8 (ss_hot) | met |
| NF below the bare transformer's (dB) | at least 1.0, tt | 0.30 | | not met |
| Amplitude imbalance (dB) | at most 1.0 | 1.14 | 1.30 (ss_cold) | not met |
| Imbalance under mismatch, 20 samples (dB) | at most 1.0 | 1.33 | | not met |
| S11 (dB) | at most -7 | -5.7 | -4.8 (ff_cold) | not met |
| Rollett K, 0.1 to 10 GHz | above 1 | 7.08 | 6.34 (ss_cold) | met |
| abs(delta), 0.1 to 10 GHz | below 1 | 0.67 | 0.74 (ss_cold) | met |
| Power (mW) | at most 10, tt | 6.72 | | met |
| Transient gain at 2.44 GHz (dB) | at least 11 | 18.2 | 16.0 (ss_hot) | met |
| Wake-up after pd falls (ns) | at most 1000 | 476 | 831 (ss_cold) | met |
| NF at tt, stretch (dB) | at most 4.5 | 4.09 | | met |
| Phase error, stretch (deg) | at most 5 | 9.3 | 11.1 (ff_cold) | not met |
| Model against transistors (dB) | at most 0.5 | | | not built |

The rows that are not met, and every part that is not built yet (the layout, the SystemVerilog
model, two planted faults, the crossing runs and the datasheet), are listed with their best figure
and reason in `signoff/pending`, which CI prints. The causes and what was tried are in
`doc/failures.rst`.

## Design notes

- The aux pair runs at 0.75 mA, half the first cut. Its current into the secondary is reflected
  by the transformer into the primary in phase with the input, which adds about -15 mS to the input
  admittance at 1.5 mA. At that current S11 was above 0 dB and K went negative, so we traded noise
  improvement for match and unconditional stability. Both devices are split into 2-finger instances
  because the kit's RF model adds about 40 ohm of gate resistance per instance.
- A 2.5 pF series capacitor between rfin and the primary tunes the primary branch. The degeneration
  coils are 1.5 nH because they also damp the secondary loop, which resonates with the LNA gate
  capacitance near 1.9 GHz.
- M3/M4 are 480 um in 12 instances at 2.4 mA each, with Cc 14 pF, Cex 1.5 pF and 3.1 kohm gate
  bias resistors (about 50 ns at tt). The 8.5 nH load coils need no trim capacitance to centre the
  tank at 2.48 GHz.
- The vaux line comes from a replica of one M1 finger over one M2 finger and a small loop that
  holds the reference leg at the s2 voltage, so M2's current does not follow DIBL with the supply.
  The aux current stays within 0.7% of 0.75 mA over the corners (bias bench, schematic).
- Headroom of the stack slow and cold at 1.08 V: s1 sits at 0.45 V and M2 keeps 0.30 V over its
  saturation voltage at ss_cold (headroom bench with the bias cell, schematic).

## Mixer load

The benches load each output with the RF input of a 4-phase, 25% duty-cycle voltage-mode passive
mixer whose baseband sees 10 kohm (A. Andrews and A. Molnar, IEEE Trans. Circuits and Systems I,
2010). Per side the input is Rsw in series with gamma Zbb in parallel with the harmonic shunt
Zsh = 1 / sum of 1 / (n^2 (Z(n fLO) + Rsw)), n = 3, 5, 7 and so on, where Z is the LNA's tank at
the harmonic. The tank is nearly a short there, so Zsh is close to 4.3 Rsw. We state Rsw = 100 ohm
(a small switch, with low LO drive power), which gives 494 - j108 ohm per side plus 150 fF of switch
capacitance. With 20 ohm switches the same load would drop to about 140 ohm and cost about 10 dB
of gain, so the mixer that follows must use switches of 100 ohm or more. `tb/mixer_load.spice`
holds the derivation, and `python/snapbalun/mixer.py` the formulas.

## Tools and commands

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy,
scikit-rf and pytest, and the sign-off command `signoff`, which runs the benches at every corner
and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that all that fails is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the whole-circuit benches at the typical corner and prints their figures |
| `make test` | runs the Python tests, prints `signoff/pending`, then `signoff run` on each configuration in `signoff/` |

CI runs `.ci/run`, which installs what it uses and calls `make test`.
