aux block bench
.option sparse

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Voff off 0 0
Iref vdd vaux 75u
XMB vaux vaux 0 0 sg13_lv_nmos w=5u l=0.13u ng=1  ; one M2 finger at its 75 uA

* LNA INPUT STAND-IN
* 26.5 - j43.5 ohm across the secondary, the LNA's input at 2.44 GHz and tt, noiseless
.subckt standin s1 s2
Cin1 s1 m1 3.0p
Cin2 s2 m2 3.0p
Rre1 m1 0 13.3 noisy=0
Rre2 m2 0 13.3 noisy=0
.ends standin

* WHOLE BALUN
Vemf e 0 dc 0 ac 1
Rsrc e rfin 50 noisy=0
Vdut vdd vdd_dut 0
Xdut rfin s1 s2 vaux off vdd_dut 0 auxpair
Xt rfin 0 s1 s2 xfmr
Xload s1 s2 standin

* SPLIT DRIVE THROUGH THE TAP PIN
* Run A drives the primary with the aux inputs at AC ground, run B the reverse.
Vpri pri_s 0 dc 0 ac 1
Vtap tap_s 0 dc 0 ac 0
Xdut_s tap_s s1_s s2_s vaux off vdd 0 auxpair
Xt_s pri_s 0 s1_s s2_s xfmr
Xload_s s1_s s2_s standin

* BARE TRANSFORMER
Vemfb eb 0 dc 0 ac 1
Rsrcb eb rb 50 noisy=0
Xtb rb 0 b1 b2 xfmr
Rret1 b1 0 1meg
Rret2 b2 0 1meg
Xloadb b1 b2 standin

.control
* IDLE CURRENT
op
let i_aux_ma = i(vdut)*1000
echo "i_aux_ma = $&i_aux_ma"

* WHOLE CIRCUIT
ac lin 9 2.4g 2.4835g
let vwhole = v(s1)-v(s2)
let vrf = v(rfin)
let s11 = db(2*v(rfin)-1)
let s11_db = vecmax(s11)
let bst = db(vwhole/(v(b1)-v(b2)))
let boost_db = vecmin(bst)
let va = v(s1_s)-v(s2_s)
echo "s11_db = $&s11_db"
echo "boost_db = $&boost_db"
set pwhole = $curplot

* SPLIT RUN B, AUX PATH
alter vpri acmag = 0
alter vtap acmag = 1
ac lin 9 2.4g 2.4835g
let vb = v(s1_s)-v(s2_s)
let va = {$pwhole}.va
let ratio = vb/va
let am = abs(ratio)
let ph = cph(ratio)*180/pi
let a = am[4]
let phi_deg = ph[4]
let a_min = vecmin(am)
let phi_max_deg = vecmax(abs(ph))
let err = db((va+vb)*{$pwhole}.vrf/{$pwhole}.vwhole)
let split_error_db = vecmax(abs(err))
echo "a = $&a"
echo "phi_deg = $&phi_deg"
echo "a_min = $&a_min"
echo "phi_max_deg = $&phi_max_deg"
echo "split_error_db = $&split_error_db"

* NOISE OVER THE BAND
alter vtap acmag = 0
noise v(s1,s2) vemf lin 9 2.4g 2.4835g
setplot previous
wrdata aux_noise.dat inoise_spectrum

* NOISE SHARES AT 2.44 GHZ
* Shares are of the whole output noise, the source's own 290 K noise included
noise v(s1,s2) vemf lin 1 2.44g 2.44g 1
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let total = onoise_spectrum^2+4*1.380649e-23*290*50*gain2
let share_source_pct = 100*(total-onoise_spectrum^2)/total
let share_rg_pct = 100*"onoise_n.xdut.xrg.nr1"^2/total
let share_rb_pct = 100*"onoise_n.xdut.xrb.nr1"^2/total
let share_rp_pct = 100*"onoise_r.xt.rp"^2/total
let share_rs_pct = 100*"onoise_r.xt.rs"^2/total
let share_m1_pct = 100*6*"onoise_n.xdut.xm1a.nsg13_lv_nmos"^2/total
let share_m2_pct = 100*4*"onoise_n.xdut.xm2a.nsg13_lv_nmos"^2/total
let share_mirror_pct = 100*"onoise_n.xmb.nsg13_lv_nmos"^2/total
foreach name share_source_pct share_rg_pct share_rb_pct share_rp_pct share_rs_pct share_m1_pct share_m2_pct share_mirror_pct
 let value = $name
 echo "$name = $&value"
end
.endc
.end
