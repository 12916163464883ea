.subckt mixer rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn vcm gnd

* BASEBAND NODE RESISTANCE
* mixer_load gives each RF side four baseband nodes of its own, 10 kohm each, and each side
* then sees gamma Zbb = 2.03 kohm (gamma = 2/pi^2). Here outp and outn share the four nodes:
* a node is charged from outp in its own quarter and from outn in the opposite quarter, to the
* same voltage, so each side delivers half the node's power and sees twice the resistance
* (4.05 kohm with 10 kohm a node). The node resistance is therefore 10 kohm x 2.03 / 4.05 =
* 5.0 kohm, made of the filter input (5.62 kohm a node, outside this cell) in parallel with
* the 43 kohm bias resistor. Both return to vcm, because the filter holds its input common
* mode there and draws no DC current.

* COUPLING
* The LNA outputs sit at vdd and the switches at vcm.
XCmp rfp xp cap_cmim w=44.7u l=44.7u  ; 3 pF, 22 ohm at 2.44 GHz against the 519 ohm input
XCmn rfn xn cap_cmim w=44.7u l=44.7u

* SWITCHES
* 20 um at vcm from swdrive gives 85 to 103 ohm over the corners with the gate at vdd. The
* replica's 0.3 V of overdrive keeps vcm + Vth near the level at which the LO path's pulses
* abut; a 13 um switch on 0.4 V of overdrive held Rsw within 73 to 123 ohm 50 mV either side of
* vcm, but its lower threshold made adjacent pulses overlap at tt, ss_hot and ff_cold. The Q pair
* takes rfp in the 270 degree quarter, so that I + jQ is the signal times exp(-j wLO t) and a
* tone above the LO leaves Q 90 degrees behind I. The switches use the quasi-static model. The
* RF model's 40 ohm of gate resistance adds about 1 ps to a 25 ps edge, and its charges held
* the rx transient to sub-picosecond steps (over 13 CPU minutes at tt, unfinished).
XM0p xp lo0 bbip gnd sg13_lv_nmos w=20u l=0.13u ng=4
XM0n xn lo0 bbin gnd sg13_lv_nmos w=20u l=0.13u ng=4

XM1p xp lo90 bbqn gnd sg13_lv_nmos w=20u l=0.13u ng=4
XM1n xn lo90 bbqp gnd sg13_lv_nmos w=20u l=0.13u ng=4

XM2p xp lo180 bbin gnd sg13_lv_nmos w=20u l=0.13u ng=4
XM2n xn lo180 bbip gnd sg13_lv_nmos w=20u l=0.13u ng=4

XM3p xp lo270 bbqp gnd sg13_lv_nmos w=20u l=0.13u ng=4
XM3n xn lo270 bbqn gnd sg13_lv_nmos w=20u l=0.13u ng=4

* BASEBAND CAPACITORS
* 1.5 pF here and 0.5 pF at the filter input put the pole at 15.9 MHz with the 5.0 kohm node
* alone. The RF side also loads the node through the switches, and the rx bench's two-tone at
* tt lost only 0.03 dB from 5 to 15 MHz. 3 pF a node moved mixer_zin and mixer_gain by about 1%.
XCip bbip gnd cap_cmim w=31.6u l=31.6u  ; 1.5 pF
XCin bbin gnd cap_cmim w=31.6u l=31.6u
XCqp bbqp gnd cap_cmim w=31.6u l=31.6u
XCqn bbqn gnd cap_cmim w=31.6u l=31.6u

* BIAS TO VCM
XRip bbip vcm gnd rhigh w=1u l=29u  ; 43 kohm, large against the node so that it costs little gain
XRin bbin vcm gnd rhigh w=1u l=29u
XRqp bbqp vcm gnd rhigh w=1u l=29u
XRqn bbqn vcm gnd rhigh w=1u l=29u

.ends mixer
