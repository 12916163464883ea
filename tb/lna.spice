LNA alone behind a balun secondary stand-in, into the mixer load
.include spice/snapbalun.spice
.include tb/mixer_load.spice

* SUPPLY
Vdd vdd 0 {vdd}
Vsup vdd vddl dc 0

* SOURCE
* Floating EMF with its ends held at +-1/2 of it, 25.6 ohm + 1.29 nH per side, the balun's
* output impedance at 2.44 GHz and tt (51.2 + j39.7 ohm across s1 and s2).
* The source resistors are noiseless, so F is taken from inoise against 51.2 ohm at 290 K.
Vs sp sn dc 0 ac 1
Ecm sn 0 sp 0 -1
Rsp sp s1 25.6 noisy=0
Lsp s1 inp 1.29n
Rsn sn s2 25.6 noisy=0
Lsn s2 inn 1.29n

* BIAS
* The core's own bias cell, so that the LNA runs at the current that its replica sets
Iref vdd iref dc 50u
Vpd pdrive 0 0
Rpd pdrive pd 100
Xbias iref pd vaux vaux vlna vcas off ilo isw vdd 0 bias

* LNA, COILS AND LOAD
Xdut inp inn outp outn srcp srcn vlna vcas vddl 0 lna
Xlsp srcp 0 0 coil l={l_degeneration}
Xlsn srcn 0 0 coil l={l_degeneration}
Xllp outp vddl 0 coil l={l_load}
Xlln outn vddl 0 coil l={l_load}
Xmix outp outn vddl 0 mixer_load

* Tank probe, zero except in the peak search
Iinj outn outp dc 0 ac 0

.control
* OPERATING POINT
op
let i_lna_ma = 1e3*i(vsup)
let vds3 = @n.xdut.xm3a.nsg13_lv_nmos[vds]
let vdsat3 = @n.xdut.xm3a.nsg13_lv_nmos[vdss]
let vsat_m3_v = vds3 - vdsat3
echo "i_lna_ma = $&i_lna_ma"
echo "vsat_m3_v = $&vsat_m3_v"
echo "vlna_v = $&v(vlna)"
echo "vcas_v = $&v(vcas)"

* GAIN OVER THE BAND
ac lin 18 2.4g 2.4835g
let gain = db(v(outp)-v(outn))
let gain_min_db = vecmin(gain)
echo "gain_min_db = $&gain_min_db"

* CENTRE AND INPUT IMPEDANCE
ac lin 1 2.44g 2.44g
let gain_center_db = db(v(outp)-v(outn))
let zin = (v(inp)-v(inn))/(-i(vs))
let zin_re_ohm = real(zin)
let zin_im_ohm = imag(zin)
echo "gain_center_db = $&gain_center_db"
echo "zin_re_ohm = $&zin_re_ohm"
echo "zin_im_ohm = $&zin_im_ohm"

* OUTPUT TANK PEAK
alter vs acmag = 0
alter iinj acmag = 1
ac lin 401 1.5g 3.5g
let zout = mag(v(outp)-v(outn))
meas ac peak_hz max_at zout
let peak_ghz = peak_hz/1e9
echo "peak_ghz = $&peak_ghz"
alter vs acmag = 1
alter iinj acmag = 0

* NOISE
noise v(outp,outn) vs lin 18 2.4g 2.4835g
setplot previous
wrdata lna_noise.dat inoise_spectrum
.endc
.end
