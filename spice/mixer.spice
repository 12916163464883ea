.subckt mixer rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn vcm vb gnd

* BASEBAND NODE RESISTANCE
* Each RF side sees the node's resistance folded by gamma = 2/pi^2 and doubled, because outp
* and outn share the four nodes and each charges a node in its own quarter. The input follows
* the weighted duty D first. On the rx bench Rp D^2 read 24 to 25 ohm, and lowering the node
* from 5.0 to 3.5 kohm took only 4% off it for 0.18 dB of conversion at ss_cold. The node is
* 3.5 kohm, the filter input (5.62 kohm a node, outside this cell) in parallel with a 9.3 kohm
* bias resistor, which puts the input near 600 ohm at D = 0.20. Both return to vcm, because the
* filter holds its input common mode there and draws no DC current.

* RF COUPLING
* The LNA outputs sit at vdd and the switches at vcm.
XCmp rfp xp cap_cmim w=44.7u l=44.7u  ; 3 pF, 22 ohm at 2.44 GHz against the 519 ohm input
XCmn rfn xn cap_cmim w=44.7u l=44.7u

* GATE COUPLING
* Each line reaches its two gates through a MIM, and a resistor returns the gates to vb, so a
* gate swings from vb - Vs/4 to vb + 3Vs/4 and a stalled line leaves it at vb, under the
* threshold. The bottom plate faces the line, which keeps its parasitic out of the divider.
* The resistors are rppd, because rhigh's corners and its -2300 ppm/K would spread the time
* constant over more than the 5 to 9 ns that the droop in a pulse and the settling after
* start-up allow.
XCg0 g0 lo0 cap_cmim w=16.7u l=16.7u      ; 0.42 pF, about 13 times the two gates
XCg90 g90 lo90 cap_cmim w=16.7u l=16.7u
XCg180 g180 lo180 cap_cmim w=16.7u l=16.7u
XCg270 g270 lo270 cap_cmim w=16.7u l=16.7u
XRg0 g0 vb gnd rppd w=0.5u l=28u         ; 14.5 kohm, 6.5 ns with the gate's capacitors at tt
XRg90 g90 vb gnd rppd w=0.5u l=28u
XRg180 g180 vb gnd rppd w=0.5u l=28u
XRg270 g270 vb gnd rppd w=0.5u l=28u

* SWITCHES
* 11.6 um with about 0.5 V of overdrive at the gate's settled top holds 70 to 130 ohm. The Q pair
* takes rfp in the 270 degree quarter, so that I + jQ is the signal times exp(-j wLO t) and a
* tone above the LO leaves Q 90 degrees behind I. The switches use the quasi-static model. The
* RF model's 40 ohm of gate resistance adds about 1 ps to a 25 ps edge, and its charges held
* the rx transient to sub-picosecond steps.
XM0p xp g0 bbip gnd sg13_lv_nmos w=11.6u l=0.13u ng=4
XM0n xn g0 bbin gnd sg13_lv_nmos w=11.6u l=0.13u ng=4

XM1p xp g90 bbqn gnd sg13_lv_nmos w=11.6u l=0.13u ng=4
XM1n xn g90 bbqp gnd sg13_lv_nmos w=11.6u l=0.13u ng=4

XM2p xp g180 bbin gnd sg13_lv_nmos w=11.6u l=0.13u ng=4
XM2n xn g180 bbip gnd sg13_lv_nmos w=11.6u l=0.13u ng=4

XM3p xp g270 bbqp gnd sg13_lv_nmos w=11.6u l=0.13u ng=4
XM3n xn g270 bbqn gnd sg13_lv_nmos w=11.6u l=0.13u ng=4

* BASEBAND CAPACITORS
* 1.5 pF here and 0.5 pF at the filter input put the pole at 23 MHz with the 3.5 kohm node
* alone.
XCip bbip gnd cap_cmim w=31.6u l=31.6u  ; 1.5 pF
XCin bbin gnd cap_cmim w=31.6u l=31.6u
XCqp bbqp gnd cap_cmim w=31.6u l=31.6u
XCqn bbqn gnd cap_cmim w=31.6u l=31.6u

* BIAS TO VCM
XRip bbip vcm gnd rppd w=1u l=35.6u  ; 9.3 kohm, rppd like the filter's own
XRin bbin vcm gnd rppd w=1u l=35.6u
XRqp bbqp vcm gnd rppd w=1u l=35.6u
XRqn bbqn vcm gnd rppd w=1u l=35.6u

.ends mixer
