.subckt auxpair rfin pri s1 s2 vaux off vdd gnd

* PRIMARY FEED
Xcser rfin pri cap_cmim w=40.82u l=40.82u  ; 2.5 pF, tunes the primary branch with Ls 1.5 nH

* COMMON DRAIN
* M1 and M2 are split into 2-finger cells because the RF model adds about 40 ohm of
* gate resistance per instance, and that resistance sits in series with the input.
XM1a vdd g1 s1 gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 100 um in all, 0.75 mA
XM1b vdd g1 s1 gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1c vdd g1 s1 gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1d vdd g1 s1 gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1e vdd g1 s1 gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1f vdd g1 s1 gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1g vdd g1 s1 gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1h vdd g1 s1 gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1i vdd g1 s1 gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1j vdd g1 s1 gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xcin1 rfin g1 cap_cmim w=36.5u l=36.5u  ; 2 pF
XRg g1 gt gnd rppd w=1u l=20u  ; 5 kohm
XMP gt off vdd vdd sg13_lv_pmos w=2u l=0.13u  ; cuts Rg when off
XMN g1 off gnd gnd sg13_lv_nmos w=1u l=0.13u  ; pulls M1 gate low when off

* COMMON SOURCE
* Ten 5 um fingers against the one-finger replica give 0.75 mA. More current drives
* the input conductance toward zero through the transformer and costs the match.
XM2a s2 g2 gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 50 um in all, 0.75 mA
XM2b s2 g2 gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2c s2 g2 gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2d s2 g2 gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2e s2 g2 gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xcin2 rfin g2 cap_cmim w=36.5u l=36.5u  ; 2 pF
XRb g2 vaux gnd rhigh w=1u l=8u  ; about 10 kohm
XMNs s2 off gnd gnd sg13_lv_nmos w=1u l=0.13u  ; holds the secondary at gnd when off
.ends auxpair
