bias block testbench with the aux pair and the LNA as loads
.include spice/snapbalun.spice

* SUPPLIES
Vsup vdd 0 {vdd}
Vcell vdd vdd_cell 0
Vm1 vdd vdd_aux 0
Vm5 vdd vdd_lna 0

* BENCH REFERENCE AND POWER-DOWN
Iref 0 iref dc 50u
Vpd pd_drive 0 pulse({vdd} 0 1u 100p 100p 10u 20u)
Rpd pd_drive pd 50                                ; 100 ps edge through 50 ohm

Xdut iref pd vaux vaux vlna vcas off ilo isw vdd_cell 0 bias

* AUX PAIR, SECONDARY AS ITS DC PATH
Xaux tap s1 s2 vaux off vdd_aux 0 auxpair
Xbalun tap 0 s1 s2 xfmr
Rsource tap 0 50

* LNA, COILS AS ITS DC PATHS
Xlna s1 s2 outp outn srcp srcn vlna vcas vdd_lna 0 lna
Xls_p srcp 0 0 coil l={l_degeneration}
Xls_n srcn 0 0 coil l={l_degeneration}
Xload_p outp vdd_lna 0 coil l={l_load}
Xload_n outn vdd_lna 0 coil l={l_load}

.control
save time v(vaux) v(vlna) v(vcas) v(s2) v(xlna.dp) i(vsup) i(vcell) i(vm1) i(vm5)
+ @n.xlna.xm3a.nsg13_lv_nmos[vds] @n.xlna.xm3a.nsg13_lv_nmos[vdss]
tran 1n 4u 0 2n
let isup = -i(vsup)
let n = length(time) - 1

* POWERED DOWN, JUST BEFORE THE EDGE
let k = 0
while time[k] lt 0.9u
  let k = k + 1
end
let i_pd_ua = isup[k] * 1e6

* SETTLED VALUES
let i_aux_ma = i(vm1)[n] * 1e3
let i_lna_ma = i(vm5)[n] * 1e3 / 2
let i_bias_ma = i(vcell)[n] * 1e3
let margin = @n.xlna.xm3a.nsg13_lv_nmos[vds] - @n.xlna.xm3a.nsg13_lv_nmos[vdss]
let m3_margin_v = margin[n]

* WAKE-UP, LAST EXIT FROM THE 1 PERCENT BAND
let err_sup = abs(isup / isup[n] - 1)
let err_aux = abs(v(vaux) / v(vaux)[n] - 1)
let err_lna = abs(v(vlna) / v(vlna)[n] - 1)
let err_cas = abs(v(vcas) / v(vcas)[n] - 1)
let err = err_sup
let err = err * (err ge err_aux) + err_aux * (err_aux gt err)
let err = err * (err ge err_lna) + err_lna * (err_lna gt err)
let err = err * (err ge err_cas) + err_cas * (err_cas gt err)
let k = n
while err[k] lt 0.01
  let k = k - 1
end
let settle_ns = (time[k] - 1u) * 1e9

let vaux_v = v(vaux)[n]
let vlna_v = v(vlna)[n]
let vcas_v = v(vcas)[n]
let s2_v = v(s2)[n]
echo "i_aux_ma = $&i_aux_ma"
echo "i_lna_ma = $&i_lna_ma"
echo "m3_margin_v = $&m3_margin_v"
echo "i_bias_ma = $&i_bias_ma"
echo "i_pd_ua = $&i_pd_ua"
echo "settle_ns = $&settle_ns"
echo "vaux_v = $&vaux_v"
echo "vlna_v = $&vlna_v"
echo "vcas_v = $&vcas_v"
echo "s2_v = $&s2_v"
let d3_v = v(xlna.dp)[n]
echo "d3_v = $&d3_v"
.endc
.end
