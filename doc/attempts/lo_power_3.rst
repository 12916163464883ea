lo_power, attempt 3: trimming the adopted pulse gates
=====================================================

Three trims of the adopted cell were run on the drawn mixer and switch drive (``lo`` bench,
``signoff sim``, 2026-12-24, runs build/dev/lead/lo_drv20, lo_pa12 and lo_buf4, every corner):

==================================  ========  =======  ==========  =============
change                              lo_power  lo_duty  lo_duty     widest pulse
                                    tt        tt       worst
==================================  ========  =======  ==========  =============
none (adopted)                      7.22 mW   0.192    0.165       24.4%
driver PMOS 20 um (from 24)         7.02 mW   0.185    0.154       23.6%
driver-off PMOS 12 um (from 8)      7.23 mW   0.189    0.152       23.5%
buffer output 4u/8u (from 6u/12u)   6.97 mW   0.187    0.136       24.2%
==================================  ========  =======  ==========  =============

Each saved at most 0.25 mW and cost 0.011 to 0.029 of lo_duty at the ss corners. The path stays 3.2 mW over its 4 mW, and
with the front end's 7.8 mW the receiver stays over its 12 mW (rx_power 15.05 mW at tt).
