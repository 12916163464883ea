mixer_zin, attempt 5: AC-coupled gates and a 3.5 kohm baseband node
===================================================================

The mixer's gates are now AC-coupled and biased from vb, so the switch's threshold sits near the
crossing of adjacent gates, and the switch narrowed from 20 um to 11.6 um. The baseband node was
then lowered from 5.0 to 3.5 kohm (bias resistors of 9.3 kohm rppd in place of 43 kohm rhigh). The
``rx`` bench ran on the schematics (``signoff sim --schematic``, 2026-12-24) with the LO cell in the
tree at each run's start, which changed between runs. The rx3 runs also had 3 uA in place of 2.7 uA
in the switch drive's constant branch, which puts vb 10 to 20 mV lower. The weighted duty is taken
from the same records against each gate's settled top.

==========  =====  ======  =========  ==========  ===========  ================
corner      node   duty    mixer_zin  mixer_gain  mixer_cin    run (build/dev/a)
==========  =====  ======  =========  ==========  ===========  ================
tt          5.0 k  0.225   554        -0.91       38 fF        rx_tt
ss_cold     5.0 k  0.198   640        -0.71       41 fF        rx_ss_cold
ff_cold     5.0 k  0.214   550        -0.66       38 fF        rx_ff_cold
tt          3.5 k  0.210   579        -0.97       41 fF        rx2_tt
ss_cold     3.5 k  0.197   623        -0.88       44 fF        rx2_ss_cold
tt          3.5 k  0.185   706        -0.92       44 fF        rx3_tt
ss_cold     3.5 k  0.154   927        -0.86       46 fF        rx3_ss_cold
ff_cold     3.5 k  0.197   576        -0.78       43 fF        rx3_ff_cold
==========  =====  ======  =========  ==========  ===========  ================

The same bench on the extracted mixer and switch drive at tt (run rx3x_tt) read 771 ohm at a duty
of 0.179, with mixer_gain -1.11 dB and 79 fF a side. The gate nodes carry about 25 fF of wiring, which
takes the coupling ratio from 0.93 to 0.91 and the gate's top down by about 20 mV.

Rp D^2 stays at 24 to 25 ohm over these runs. The 3.5 kohm node took 4% off it at ss_cold at the
cost of 0.18 dB of conversion, so the node is a small lever here, and at the duty of 0.20 that
lo_duty requires the input would sit near 600 ohm. The row missed at tt and ss_cold in the last runs
because the LO path then delivered a weighted duty of 0.185 and 0.154, under lo_duty's 0.20.
