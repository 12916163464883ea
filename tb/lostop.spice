snapbalun lostop: switch gates after the 2xLO stalls
.param flo2=4.88g
.param lo_stop={98.25 / flo2}
.param record={lo_stop + 80n}
.csparam lo_stop={lo_stop}
.csparam record={record}

* 2XLO FROM 50 OHM A SIDE
* The sine freezes at its peak, as a synthesizer that stalls, and holds that level to the end.
Blo2p lo2pe 0 v = 0.3 * sin(6.283185307 * {flo2} * min(time, {lo_stop}))
Blo2n lo2ne 0 v = -0.3 * sin(6.283185307 * {flo2} * min(time, {lo_stop}))
Rlo2p lo2pe lo2p 50
Rlo2n lo2ne lo2n 50

* BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pd 0 0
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
* lo90 starts high and the other lines low. Each gate starts where its coupling capacitor holds
* the settled charge, about a gate swing of 0.93 vdd centred on vcm + Vth, so that the first
* pulses do not overlap and the residue after the settling time is a few mV.
.param gate_low={0.83 - 0.465 * vdd}
.ic v(xmixer.g0)={gate_low} v(xmixer.g90)={gate_low + 0.93 * vdd}
.ic v(xmixer.g180)={gate_low} v(xmixer.g270)={gate_low}

.control
save xmixer.g0 xmixer.g90 xmixer.g180 xmixer.g270 bbip bbqn bbin bbqp lo0 lo90 lo180 lo270 vb vcm
+ @n.xmixer.xm0p.nsg13_lv_nmos[vth] @n.xmixer.xm1p.nsg13_lv_nmos[vth]
+ @n.xmixer.xm2p.nsg13_lv_nmos[vth] @n.xmixer.xm3p.nsg13_lv_nmos[vth]
tran 2p $&record 0 5p

* THRESHOLD OF EACH GATE
* Each gate is judged against the switch it drives on the rfp side, source at its baseband node.
let threshold0 = v(bbip) + @n.xmixer.xm0p.nsg13_lv_nmos[vth]
let threshold90 = v(bbqn) + @n.xmixer.xm1p.nsg13_lv_nmos[vth]
let threshold180 = v(bbin) + @n.xmixer.xm2p.nsg13_lv_nmos[vth]
let threshold270 = v(bbqp) + @n.xmixer.xm3p.nsg13_lv_nmos[vth]
let stop_time = 0 * v(bbip) + lo_stop
wrdata lostop.dat v(xmixer.g0) v(xmixer.g90) v(xmixer.g180) v(xmixer.g270) threshold0 threshold90 threshold180 threshold270 stop_time
wrdata lines.dat v(lo0) v(lo90) v(lo180) v(lo270) v(vb) v(vcm)
rusage time
.endc
.end
