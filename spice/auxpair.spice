.subckt auxpair tap s1 s2 vaux off vdd gnd

* COMMON DRAIN
* M1 and M2 are split into cells of a few fingers because the RF model adds about 40 ohm
* of gate resistance per instance, and that resistance sits in series with the input.
XM1a vdd g1 s1 gnd sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1  ; 150 um in all at 0.3 mA, gm/Id near 20
XM1b vdd g1 s1 gnd sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1c vdd g1 s1 gnd sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1d vdd g1 s1 gnd sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1e vdd g1 s1 gnd sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1f vdd g1 s1 gnd sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
Xcin1 tap g1 cap_cmim w=68.31u l=68.31u  ; 7 pF, large against the gate
XRg g1 gt gnd rppd w=1u l=20u  ; 5 kohm
XMP gt off vdd vdd sg13_lv_pmos w=2u l=0.13u  ; cuts Rg when off
XMN g1 off gnd gnd sg13_lv_nmos w=1u l=0.13u  ; pulls M1 gate low when off

* COMMON SOURCE
* M2 runs at 7.5 times M1's current density so that its smaller gm/Id (near 11) balances the
* follower's lower gain into s1. A wider M2 unbalances the outputs and adds capacitance at rfin.
XM2a s2 g2 gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1  ; 20 um in all, 0.3 mA
XM2b s2 g2 gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
XM2c s2 g2 gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
XM2d s2 g2 gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
Xcin2 tap g2 cap_cmim w=68.31u l=68.31u  ; 7 pF
XRb g2 vaux gnd rhigh w=1u l=2.2u  ; about 3 kohm, 21 ns with Cin2 for the wake-up

* The secondary is left to float near gnd in power-down. Clamped to gnd, it put the whole
* supply across M1, whose leakage then set the power-down current at fast and hot corners.
.ends auxpair
