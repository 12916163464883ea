snapbalun swdrive: vcm and the mixer switch's on-resistance
.include spice/snapbalun.spice

* FRONT END FOR THE ISW LEG
Vemf emf 0 dc 0
Rsource emf rfin 50
Xfe rfin outp outn iref pd ilo isw vdd 0 snapbalun
Xswdrive isw pd vcm vdd 0 swdrive
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pd 0 0

* MIXER ON VCM
* LO gates held low; at DC only its bias resistors reach vcm
Xmixer outp outn 0 0 0 0 bbip bbin bbqp bbqn vcm 0 mixer
XRfi bbip bbin 0 rppd w=1u l=43.5u
XRfq bbqp bbqn 0 rppd w=1u l=43.5u

* SWITCH UNDER TEST
* One mixer switch, gate at the drivers' high level (vdd) and source at a copy of vcm, so
* that the 10 mV across it does not load vcm.
Evcm src 0 vcm 0 1
Vdrain drain src 10m
XMswitch drain vdd src 0 sg13_lv_nmos w=20u l=0.13u ng=4

.control
save vcm vdrain#branch
op
let vcm_v = v(vcm)
let rsw_ohm = 10m / (-i(vdrain))
echo "vcm_v = $&vcm_v"
echo "rsw_ohm = $&rsw_ohm"
.endc
.end
