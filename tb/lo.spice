snapbalun lo: LO path from the 2xLO sine to the mixer's switch gates
.param flo2=4.88g
.param settle=20n
.csparam flo2={flo2}
.csparam record={settle + 40 / flo2}

* 2XLO FROM 50 OHM A SIDE
Vlo2p lo2pe 0 dc 0 sin(0 0.3 {flo2})
Vlo2n lo2ne 0 dc 0 sin(0 -0.3 {flo2})
Rlo2p lo2pe lo2p 50
Rlo2n lo2ne lo2n 50

* BIAS
* The bias cell sources ilo and isw. Its other lines drive only gates in the front end, so
* they are left unloaded here.
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pd 0 0
Xbias iref pd vaux vaux vlna vcas off ilo isw vdd 0 bias

* LO PATH ON ITS OWN SUPPLY
Vlo vlo 0 {vdd}
Xlo lo2p lo2n lo0 lo90 lo180 lo270 ilo pd vlo vlo 0 lo

* MIXER, SWITCH DRIVE AND WIRES AS IN THE RECEIVER
* The LNA's load coils hold the mixer's RF side at vdd, and the baseband filter's input
* stands in as 0.5 pF a node.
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
* lo90 starts high and the other lines low. Each gate starts near the charge that its coupling
* capacitor settles to, a swing of about 0.93 vdd with vcm + Vth near its middle, so that the
* first pulses do not overlap. The 20 ns before the judged periods are three coupling time
* constants, which leave a few mV of the start's error.
.param gate_low={0.83 - 0.465 * vdd}
.ic v(xmixer.g0)={gate_low} v(xmixer.g90)={gate_low + 0.93 * vdd}
.ic v(xmixer.g180)={gate_low} v(xmixer.g270)={gate_low}

.control
save xmixer.g0 xmixer.g90 xmixer.g180 xmixer.g270 vlo vlo#branch bbip @n.xmixer.xm0p.nsg13_lv_nmos[vth]
tran 1p $&record 0 2p
let lo_period = 2 / flo2
let from = record - 20 * lo_period
meas tran supply_avg avg vlo#branch from=$&from to=$&record
let lo_power = -supply_avg * v(vlo)[0] * 1000
echo "lo_power_mw = $&lo_power"

* THRESHOLD FROM THE SETTLED RECORD
* vcm + Vth is read over the judged periods, from lo0's switch, rather than from an operating
* point, which at ss_cold converges only through the transient fallback.
let switch_threshold = v(bbip) + @n.xmixer.xm0p.nsg13_lv_nmos[vth]
meas tran threshold_avg avg switch_threshold from=$&from to=$&record
echo "lo_threshold_v = $&threshold_avg"
let threshold = 0 * v(xmixer.g0) + threshold_avg
let period = 0 * v(xmixer.g0) + lo_period
wrdata lo.dat v(xmixer.g0) v(xmixer.g90) v(xmixer.g180) v(xmixer.g270) threshold period
rusage time
.endc
.end
