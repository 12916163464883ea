.subckt swdrive isw pd vcm vdd gnd

* REFERENCE
* At 50 uA the mirror runs in weak inversion with about 0.1 V of Vdsat, which leaves room
* below vcm's 0.26 V at ss_cold. The 1 um length keeps DIBL off the sink's current.
XMdiode isw isw gnd gnd sg13_lv_nmos w=20u l=1u ng=4   ; 50 uA from the bias cell
XMsink vcm isw gnd gnd sg13_lv_nmos w=20u l=1u ng=4

* REPLICA SWITCH
* Mrep is a narrow copy of the mixer's switch with its gate at the drivers' high level (vdd)
* and its source at vcm, carrying the mirrored current. Its Vgs, body effect included, sets vcm
* so that the switch's overdrive follows Vth and mobility. The overdrive of about 0.3 V puts
* the conduction threshold vcm + Vth 0.29 to 0.32 V under vdd at every corner, where the LO
* path's pulses abut without overlap.
XMen xrep pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1     ; opens the replica while pd is high
XMrep xrep vdd vcm gnd sg13_lv_nmos w=0.9u l=0.13u ng=1 ; 1/22 of the 20 um switch

* DECOUPLING
* vcm has about 2 kohm of output resistance (1/gm of Mrep).
XCvcm vcm gnd cap_cmim w=57.7u l=57.7u                  ; 5 pF

* POWER-DOWN CLAMP
XMoff vcm pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends swdrive
