snapbalun switch_wakeup: switch gate-source voltage after pd falls
.param flo2=4.88g
.param pd_start={vdd}

* 2XLO FROM 50 OHM A SIDE
Vlo2p lo2pe 0 dc 0 sin(0 0.3 {flo2})
Vlo2n lo2ne 0 dc 0 sin(0 -0.3 {flo2})
Rlo2p lo2pe lo2p 50
Rlo2n lo2ne lo2n 50

* BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
* pd falls at 5 ns in the first run and is low throughout the second
Vpd pdrive 0 pwl(0 {pd_start} 5n {pd_start} 5.1n 0)
Rpd pdrive pd 100
Xbias iref pd vaux vaux vlna vcas off ilo isw vdd 0 bias

* LO PATH, MIXER AND SWITCH DRIVE AS IN THE LO BENCH
Vlo vlo 0 {vdd}
Xlo lo2p lo2n lo0 lo90 lo180 lo270 ilo pd vlo vlo 0 lo
Xload_p outp vdd 0 coil l=8.5n
Xload_n outn vdd 0 coil l=8.5n
Xmixer outp outn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn vcm vb 0 mixer
Xswdrive isw pd vcm vb vdd 0 swdrive
Xwire_lo0 lo0 0 cparasitic c=15f
Xwire_lo90 lo90 0 cparasitic c=15f
Xwire_lo180 lo180 0 cparasitic c=15f
Xwire_lo270 lo270 0 cparasitic c=15f
Xwire_vcm vcm 0 cparasitic c=20f
Xwire_vb vb 0 cparasitic c=20f
Xwire_ilo ilo 0 cparasitic c=20f
Xwire_isw isw 0 cparasitic c=20f
XCbbip bbip 0 cap_cmim w=18.3u l=18.3u
XCbbin bbin 0 cap_cmim w=18.3u l=18.3u
XCbbqp bbqp 0 cap_cmim w=18.3u l=18.3u
XCbbqn bbqn 0 cap_cmim w=18.3u l=18.3u

* DIVIDER START
* Both latches start with their true output high (ia and qbp), and the phase converters start
* in the matching state, which makes lo0 the first pulse after the I edge. The other start
* state of the divider exchanges lo0 with lo180 and lo90 with lo270.
.ic v(xlo.ia)={vdd} v(xlo.ib)={vdd - 0.5} v(xlo.qbp)={vdd} v(xlo.qbn)={vdd - 0.5}
.ic v(xlo.xlevel0.mp)={vdd} v(xlo.xlevel0.mn)=0 v(xlo.xlevel0.dp)=0 v(xlo.xlevel0.dn)={vdd}
.ic v(xlo.xlevel0.rp)=0 v(xlo.xlevel0.rn)={vdd} v(xlo.xlevel0.sp)={vdd} v(xlo.xlevel0.sn)=0
.ic v(xlo.xlevel0.ap)=0 v(xlo.xlevel0.an)={vdd}
.ic v(xlo.xlevel90.mp)={vdd} v(xlo.xlevel90.mn)=0 v(xlo.xlevel90.dp)=0 v(xlo.xlevel90.dn)={vdd}
.ic v(xlo.xlevel90.rp)=0 v(xlo.xlevel90.rn)={vdd} v(xlo.xlevel90.sp)={vdd} v(xlo.xlevel90.sn)=0
.ic v(xlo.xlevel90.ap)=0 v(xlo.xlevel90.an)={vdd}
.ic v(xlo.p0)={vdd} v(xlo.p180)=0 v(xlo.p90)={vdd} v(xlo.p270)=0
.ic v(xlo.c0)={vdd} v(xlo.c180)=0 v(xlo.c90)={vdd} v(xlo.c270)=0
* The clock-loss detector starts as if the clock were present, else the operating point at
* ss_cold fails with the converters held at rest against their start.
.ic v(xlo.xdetect.sense)=0

* GATE START
* In power-down the lines, gates and vb are low, so the first run starts every gate at 0 V. The
* second starts each gate where its coupling capacitor holds the settled charge, as in
* tb/lo.spice: lo90 high and the other lines low.
.param gate_low={0.83 - 0.465 * vdd}
.param settled={1 - pd_start / vdd}
.ic v(xmixer.g0)={settled * gate_low} v(xmixer.g90)={settled * (gate_low + 0.93 * vdd)}
.ic v(xmixer.g180)={settled * gate_low} v(xmixer.g270)={settled * gate_low}

.control
save xmixer.g0 xmixer.g90 xmixer.g180 xmixer.g270 bbip bbqn bbin bbqp xmixer.xp xmixer.xn

* WAKE-UP FROM POWER-DOWN
* The operating point with pd high leaves the coupling capacitors discharged, lines and gates low.
tran 2p 130n 0 5p
let vgs0p = v(xmixer.g0) - (v(xmixer.xp) + v(bbip) - abs(v(xmixer.xp) - v(bbip))) / 2
let vgs0n = v(xmixer.g0) - (v(xmixer.xn) + v(bbin) - abs(v(xmixer.xn) - v(bbin))) / 2
let vgs90p = v(xmixer.g90) - (v(xmixer.xp) + v(bbqn) - abs(v(xmixer.xp) - v(bbqn))) / 2
let vgs90n = v(xmixer.g90) - (v(xmixer.xn) + v(bbqp) - abs(v(xmixer.xn) - v(bbqp))) / 2
let vgs180p = v(xmixer.g180) - (v(xmixer.xp) + v(bbin) - abs(v(xmixer.xp) - v(bbin))) / 2
let vgs180n = v(xmixer.g180) - (v(xmixer.xn) + v(bbip) - abs(v(xmixer.xn) - v(bbip))) / 2
let vgs270p = v(xmixer.g270) - (v(xmixer.xp) + v(bbqp) - abs(v(xmixer.xp) - v(bbqp))) / 2
let vgs270n = v(xmixer.g270) - (v(xmixer.xn) + v(bbqn) - abs(v(xmixer.xn) - v(bbqn))) / 2
let vgs_i = (vgs0p + vgs0n + abs(vgs0p - vgs0n) + vgs180p + vgs180n + abs(vgs180p - vgs180n)
+ + abs(vgs0p + vgs0n + abs(vgs0p - vgs0n) - vgs180p - vgs180n - abs(vgs180p - vgs180n))) / 4
let vgs_q = (vgs90p + vgs90n + abs(vgs90p - vgs90n) + vgs270p + vgs270n + abs(vgs270p - vgs270n)
+ + abs(vgs90p + vgs90n + abs(vgs90p - vgs90n) - vgs270p - vgs270n - abs(vgs270p - vgs270n))) / 4
let vgs_worst = (vgs_i + vgs_q + abs(vgs_i - vgs_q)) / 2
meas tran wake_max max vgs_worst from=5.1n to=130n
wrdata switch_wakeup.dat vgs_worst v(xmixer.g0) v(xmixer.g90) v(xmixer.g180) v(xmixer.g270)
let wake_max_v = wake_max
echo "switch_vgs_wake_v = $&wake_max_v"
set wake_value = "$&wake_max_v"

* SETTLED
* vb is still rising 300 ns after pd falls at ss_cold, far beyond a short record with LO edges,
* so the settled top is taken from a second run with pd low from the operating point and the
* gates started at their settled charge.
alterparam pd_start=0
reset
tran 2p 40n 0 5p
let vgs_settled = v(xmixer.g0) - v(bbip)
let vgs_settled90 = v(xmixer.g90) - v(bbqn)
let vgs_settled180 = v(xmixer.g180) - v(bbin)
let vgs_settled270 = v(xmixer.g270) - v(bbqp)
meas tran settled0 max vgs_settled from=30n to=40n
meas tran settled90 max vgs_settled90 from=30n to=40n
meas tran settled180 max vgs_settled180 from=30n to=40n
meas tran settled270 max vgs_settled270 from=30n to=40n
let settled_i = (settled0 + settled180 + abs(settled0 - settled180)) / 2
let settled_q = (settled90 + settled270 + abs(settled90 - settled270)) / 2
let settled_v = (settled_i + settled_q + abs(settled_i - settled_q)) / 2
let wake_v = $wake_value
let peak_v = (settled_v + wake_v + abs(settled_v - wake_v)) / 2
echo "switch_vgs_settled_v = $&settled_v"
echo "switch_vgs_max_v = $&peak_v"
rusage time
.endc
.end
