.subckt swdrive isw pd vcm vb vdd gnd

* SUPPLY SWITCH
XMen supply pd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4         ; cuts every branch while pd is high

* MIRRORS
* The 1 um lengths keep DIBL off the mirrored currents.
XMdiode isw isw gnd gnd sg13_lv_nmos w=20u l=1u ng=10          ; 50 uA from the bias cell
XMsink pref isw gnd gnd sg13_lv_nmos w=2u l=1u ng=1            ; 5 uA
XMpref pref pref supply vdd sg13_lv_pmos w=8u l=1u ng=2
XMpvcm vcm pref supply vdd sg13_lv_pmos w=32u l=1u ng=8        ; 20 uA into the vcm resistor
XMprep top pref supply vdd sg13_lv_pmos w=56u l=1u ng=14       ; 35 uA into the replica and the vb drop

* VCM
* The vcm mirror's 20 uA and the replica's current, about 50 uA in all, return through rppd, so
* vcm follows isw and the rppd corner and needs no loop.
XRvcm vcm gnd gnd rppd w=1u l=23u                              ; 6 kohm
XCvcm vcm gnd cap_cmim w=57.7u l=57.7u                         ; 5 pF

* REPLICA SWITCH
* One finger of the mixer's switch, diode-connected with its source at vcm, so top sits near
* vcm + Vth with the switch's body effect.
XMrep top top vcm gnd sg13_lv_nmos w=2.9u l=0.13u ng=1

* VB DROP
* vb sits under top by about a quarter of the gate swing, which is the coupling ratio times
* vdd. Mshare carries (vdd - Vgs)/Rshare and Mdrop draws half of it through Rdrop, and Mconst,
* a copy of isw, adds the constant part of the drop. At about 8 uA a square Mshare's Vgs hardly
* moves with temperature or corner. The ratio gives 0.42 V/V, more than the quarter swing's
* 0.23, because a rise in Mdrop's current takes the same current off the replica and off vcm.
* Against the threshold vb then falls by 0.30 V/V, which also evens out the corners at 1.08 and
* 1.32 V. Both resistors are rppd, so the constant part holds within the rppd corner.
XRshare supply share gnd rppd w=0.5u l=92.4u                   ; 47.6 kohm, 15 uA at tt
XMshare share share gnd gnd sg13_lv_nmos w=2u l=1u ng=2
XMdrop vb share gnd gnd sg13_lv_nmos w=1u l=1u ng=1
XMconst vb isw gnd gnd sg13_lv_nmos w=1.2u l=1u ng=1           ; 3 uA
XRdrop top vb gnd rppd w=0.5u l=80.4u                          ; 41.5 kohm, leaves the crossing 10 mV under the threshold in the worst of 20 samples
XCvb vb gnd cap_cmim w=36.5u l=36.5u                           ; 2 pF

* POWER-DOWN CLAMPS
XMoffvcm vcm pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMoffvb vb pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends swdrive
