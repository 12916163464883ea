.subckt swdrive isw pd vcm vdd gnd

* REFERENCE
XMdiode isw isw gnd gnd sg13_lv_nmos w=10u l=2u ng=2   ; 50 uA from the bias cell, long for the mirror
XMsink vcm isw gnd gnd sg13_lv_nmos w=10u l=2u ng=2    ; 50 uA, wide and long for a low Vdsat, since vcm is 0.26 V at ss_cold

* REPLICA SWITCH
* Mrep is a narrow copy of the mixer's switch with its gate at the drivers' high level (vdd)
* and its source at vcm, carrying the mirrored 50 uA. Its Vgs, body effect included, sets vcm so
* that the switch's overdrive follows Vth and mobility. Ron x I stays within 10% over the corners
* because the square law ties both to the same overdrive.
XMen xrep pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1     ; opens the replica while pd is high
XMrep xrep vdd vcm gnd sg13_lv_nmos w=0.9u l=0.13u ng=1 ; 1/22 of the 20 um switch

* DECOUPLING
* vcm has about 2 kohm of output resistance (1/gm of Mrep).
XCvcm vcm gnd cap_cmim w=57.7u l=57.7u                  ; 5 pF

* POWER-DOWN CLAMP
XMoff vcm pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends swdrive
