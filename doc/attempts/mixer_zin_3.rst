mixer_zin, attempt 3: the mixer under ideal LO pulses
=====================================================

To separate the mixer from its LO path, the front end (extracted), the mixer and the switch drive
were driven with rail-to-rail 25% pulses from sources through 10 ohm, crossing vdd/2 a quarter period
apart (scratch bench, 2026-12-24, 1.5 pF baseband capacitors):

- tt, 10 ps edges: mixer_zin 590 ohm, mixer_gain -0.99 dB;
- ss_cold, 10 ps edges: 578 ohm, -0.96 dB;
- ss_cold, 30 ps edges: 793 ohm, -0.92 dB.

The mixer meets the row when its gates see nearly rectangular pulses that reach vdd, and misses it
with 30 ps edges, because the threshold vcm + Vth sits at 62% of vdd at ss_cold. The LO path of the
receiver delivers rounded pulses at ss_cold that peak at 0.92 V against vdd 1.08 V: each gate is
above 0.670 V for 21% of the period, its conductance-weighted duty is 0.086, and no switch conducts
for 16% of the period (``rx`` bench waveforms, 2026-12-24, extracted mixer). The remaining distance
to the row lies in the LO path's edges and amplitude, not in the mixer.
