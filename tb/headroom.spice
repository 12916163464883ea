aux pair headroom

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vbias vdd vdd_bias 0
Iref vdd_bias iref 50u
Vpd pdrive 0 0
Rpd pdrive pd 100
Xbias iref pd vaux vaux vlna vcas off ilo isw vdd_bias 0 bias

* BALUN, NO SIGNAL
Rsrc rfin 0 50
Xdut rfin s1 s2 vaux off vdd 0 auxpair
Xt rfin 0 s1 s2 xfmr

.control
op
let v_s1 = v(s1)
let v_s2 = v(s2)
let i_aux_ma = (-i(vdd) - i(vbias))*1000
let m2_margin_v = @n.xdut.xm2a.nsg13_lv_nmos[vds]-@n.xdut.xm2a.nsg13_lv_nmos[vdss]
let m1_margin_v = @n.xdut.xm1a.nsg13_lv_nmos[vds]-@n.xdut.xm1a.nsg13_lv_nmos[vdss]
let m1_gm_ms = @n.xdut.xm1a.nsg13_lv_nmos[gm]*1000*6
let m2_gm_ms = @n.xdut.xm2a.nsg13_lv_nmos[gm]*1000*4
foreach name v_s1 v_s2 i_aux_ma m2_margin_v m1_margin_v m1_gm_ms m2_gm_ms
 let value = $name
 echo "$name = $&value"
end
.endc
.end
