Crossing corners
================

The four CI corners (tt, ss_hot, ss_cold, ff_cold) pair each process corner with one supply,
temperature and passive corner. The specification's ranges allow other pairings, and we ran the
shortest bench of each block and the whole circuit's ac, noise and sp benches once at four of them
before calling the corners closed. These runs stay outside CI.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 18 36

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - res, cap, hbt
     - Winding and coil resistance
   * - ff_hot
     - ff
     - 1.08
     - 105
     - typ
     - nominal
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - nominal
   * - ff_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs
     - nominal
   * - ss_hot_metal
     - ss
     - 1.08
     - 105
     - wcs
     - 1.3 times, for TopMetal2 sheet resistance 30% high

The slow process with best-case passives may sit at either end of the temperature range. We took
-40 C for ss_cold_bcs, where the slow devices have the least headroom and the bcs passives the
lowest winding loss. The design uses no HBT, so the hbt corner only follows the passives as in the
CI corners.

Winding resistance
------------------

The transformer and the coil hold q = 8 as a .param inside their own subcircuits. ngspice keeps a
subcircuit's own .param over a global one of the same name, so a corner's params entry can't reach
it. A dev run with params = {q = 6.15} left the coil's Q at 8.

crossings/run.sh therefore writes copies of spice/xfmr.spice and spice/coil.spice into
build/crossings/cells/ in which the series resistors read {rs*metal_r}, and nothing else changes.
crossings/crossings.toml takes the two windings from these copies, and every corner sets metal_r,
1.0 at the first three and 1.3 at ss_hot_metal. The script stops when a cell's series resistors no
longer read {rs}, so a changed cell can't run unscaled. At tt and 27 C, dev runs of the known-answer
benches gave the coil Q 6.15 and the transformer Q 6.14 with metal_r = 1.3, against 8/1.3 = 6.15, and
the same figures as the committed cells to every printed digit with metal_r = 1.0. The ac and
noise benches at ff_hot also read the same with the copies as with the committed cells.

The resistors' tc1 of 3.8e-3/K acts on top of this. At 105 C the series resistance rises by another
30%, so ff_hot already reads Q 6.2 with nominal metal, and ss_hot_metal reads 4.7 for the coil
and 4.3 for the transformer.

Results
-------

Figures from one run on 2026-12-25 of the design at the commit that carries this note, made with::

   make crossings

which calls crossings/run.sh. The script runs each bench at each corner in turn as::

   signoff sim crossings/crossings.toml BENCH --corner CORNER --out build/crossings/runs/CORNER/BENCH -j 1

and gathers what the runs print in build/crossings/figures.txt. The table below is written from that
file by ``python/snapbalun/crossings.py``, which ``make crossings`` runs last. The
ac, noise and sp benches place the extracted core with its fingers regrouped, as in CI. The block
benches (xfmr_ka, coil_ka, aux, headroom, lna, bias) run the schematic cells. Limits are those of the
rows in signoff/snapbalun.toml and signoff/snapbalun.limits.toml. Rows that the configuration holds at
tt only are printed with no verdict, for the effect of the metal spread.

.. include:: crossings_table.rst

Whole circuit
-------------

Gain, imbalance, S11, K and delta hold at all four crossings. K is taken on the front end alone,
with nothing at the outputs but the ports, and reads 2.22 to 4.86. NF holds at three of the crossings
and is missed at ss_hot_metal, 5.97 dB against 5.5 dB. There the windings and coils have Q 4.3 to
4.7 (30% more sheet resistance and the tc1 rise at 105 C), against Q 8 in the specification. The
attempts to recover the noise are in doc/failures.rst, and the case is listed in signoff/pending with
its figure. S11 reads -7.46 dB at ss_cold_bcs, a margin of 0.46 dB. The phase error, a stretch row,
reads 5.3 to 5.8 degrees against 5 and is missed at every crossing, as at the CI corners.

Block rows
----------

- aux_boost, aux_noise, aux_phase and lna_gain miss at the CI corners too and are listed in
  signoff/pending there. The crossings add aux_noise at ff_hot and ss_hot_metal, and lna_gain at
  ff_hot and ss_hot_metal.
- bias_lna_current first read 2.95 mA at ff_cold_wcs and 2.58 mA at ss_hot_metal. The replica was
  changed (doc/failures.rst), and the row now holds at every crossing.
- powerdown_current first read 2.0 uA at ff_hot. Three clamps that put the whole supply across an
  off device were removed (doc/failures.rst), and the row now holds at every crossing.

The aux and lna benches keep their tt stand-ins (the LNA input of 26.5 - j43.5 ohm, and the
balun's output impedance of 51.2 + j39.7 ohm) at every corner, as they do in CI.
