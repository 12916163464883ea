aux block bench
.param iref=147u wser=40.82u
.option sparse

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Voff off 0 0
Iref vref vaux {iref}
XMB vaux vaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2  ; 1:5 to M2

* SOURCE
Vemf e 0 dc 0 ac 1
Rsrc e rfin 50 noisy=0

* HYBRID
Xdut rfin pri s1 s2 vaux off vdd 0 auxpair
Xt pri 0 s1 s2 xfmr

* LNA INPUT STAND-IN
Xcc1 s1 x1 cap_cmim w=57.7u l=57.7u
Xcc2 s2 x2 cap_cmim w=57.7u l=57.7u
Cin1 x1 m1 5p
Cin2 x2 m2 5p
Rre1 m1 0 8 noisy=0
Rre2 m2 0 8 noisy=0
Rdc1 x1 0 1g noisy=0
Rdc2 x2 0 1g noisy=0

* SPLIT DRIVE
* A copy of the series capacitor sets the current that pri needs to see the
* capacitor's rfin end at the unit drive (run A) or at ground (run B). Keep wser
* equal to the cell's Xcser width, because split_error_db cannot see a mismatch.
Vunit u 0 dc 0 ac 0
Xcref u uq cap_cmim w={wser} l={wser}
Vsense uq 0 dc 0
Fsplit 0 pri Vsense 1

* BARE TRANSFORMER
Vemfb eb 0 dc 0 ac 1
Rsrcb eb rb 50 noisy=0
Xtb rb 0 b1 b2 xfmr
Rret1 b1 0 1meg
Rret2 b2 0 1meg
Xccb1 b1 y1 cap_cmim w=57.7u l=57.7u
Xccb2 b2 y2 cap_cmim w=57.7u l=57.7u
Cinb1 y1 n1 5p
Cinb2 y2 n2 5p
Rreb1 n1 0 8 noisy=0
Rreb2 n2 0 8 noisy=0
Rdcb1 y1 0 1g noisy=0
Rdcb2 y2 0 1g noisy=0

.control
* IDLE CURRENT
op
let i_aux_ma = -i(vdd)*1000
echo "i_aux_ma = $&i_aux_ma"

* WHOLE CIRCUIT
ac lin 9 2.4g 2.4835g
let vwhole = v(s1)-v(s2)
let vrf = v(rfin)
let gam = 2*v(rfin)-1
let s11 = db(gam)
let s11_db = vecmax(s11)
let bst = db(vwhole/(v(b1)-v(b2)))
let boost_db = vecmin(bst)
echo "s11_db = $&s11_db"
echo "boost_db = $&boost_db"
set pwhole = $curplot

* SPLIT RUN A, TRANSFORMER PATH
alter rsrc = 1e-6
alter vemf acmag = 0
alter vunit acmag = 1
alter vunit acphase = 0
ac lin 9 2.4g 2.4835g
let vsplit = v(s1)-v(s2)
set pa = $curplot

* SPLIT RUN B, AUX PATH
alter vemf acmag = 1
alter vunit acphase = 180
ac lin 9 2.4g 2.4835g
let vb = v(s1)-v(s2)
let va = {$pa}.vsplit
let ratio = vb/va
let am = abs(ratio)
let ph = cph(ratio)*180/3.14159265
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
alter rsrc = 50
alter vunit acmag = 0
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
let share_caps_pct = 100*("onoise_r.xdut.xcser.r1"^2+"onoise_r.xdut.xcin1.r1"^2+"onoise_r.xdut.xcin2.r1"^2+"onoise_r.xcc1.r1"^2+"onoise_r.xcc2.r1"^2)/total
let share_m1_gate_pct = 100*10*"onoise_n.xdut.xm1a.nsg13_lv_nmos_rgate"^2/total
let share_m2_gate_pct = 100*5*"onoise_n.xdut.xm2a.nsg13_lv_nmos_rgate"^2/total
let share_m1_pct = 100*10*"onoise_n.xdut.xm1a.nsg13_lv_nmos"^2/total
let share_m2_pct = 100*5*"onoise_n.xdut.xm2a.nsg13_lv_nmos"^2/total
let share_mirror_pct = 100*"onoise_n.xmb.nsg13_lv_nmos"^2/total
let share_switch_pct = 100*("onoise_n.xdut.xmn.nsg13_lv_nmos"^2+"onoise_n.xdut.xmp.nsg13_lv_pmos"^2)/total
foreach name share_source_pct share_rg_pct share_rb_pct share_rp_pct share_rs_pct share_caps_pct share_m1_gate_pct share_m2_gate_pct share_m1_pct share_m2_pct share_mirror_pct share_switch_pct
 let value = $name
 echo "$name = $&value"
end
.endc
.end
