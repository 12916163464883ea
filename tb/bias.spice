bias block testbench with the aux and LNA devices as loads

* SUPPLIES
Vsup vdd 0 {vdd}
Vcell vdd vdd_cell 0
Vm1 vdd vdd_aux 0
Vm5 vdd vdd_lna 0

* BENCH REFERENCE AND POWER-DOWN
Iref 0 iref dc 50u
Vpd pd_drive 0 pulse({vdd} 0 1u 100p 100p 10u 20u)
Rpd pd_drive pd 50                                ; 100 ps edge through 50 ohm

Xdut iref pd vaux vlna vcas off vdd_cell 0 bias

* AUX PAIR LOAD, M1 REPLICA OVER M2
XRaux vaux gaux 0 rppd w=1u l=38u                 ; 10 kohm
XM1 vdd_aux vdd_aux s2 0 sg13_lv_nmos w=100u l=0.13u ng=20
XM2 s2 gaux 0 0 sg13_lv_nmos w=50u l=0.13u ng=10

* LNA LOAD, M5 OVER M3
XRlna vlna glna 0 rppd w=1u l=11.8u               ; 3.1 kohm, as in the LNA
XM3 d3 glna 0 0 sg13_lv_nmos w=480u l=0.13u ng=96
XM5 vdd_lna vcas d3 0 sg13_lv_nmos w=120u l=0.13u ng=24

.control
save time v(vaux) v(vlna) v(vcas) v(s2) v(d3) i(vsup) i(vcell) i(vm1) i(vm5)
+ @n.xm3.nsg13_lv_nmos[vds] @n.xm3.nsg13_lv_nmos[vdss]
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
let i_lna_ma = i(vm5)[n] * 1e3
let i_bias_ma = i(vcell)[n] * 1e3
let margin = @n.xm3.nsg13_lv_nmos[vds] - @n.xm3.nsg13_lv_nmos[vdss]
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
let d3_v = v(d3)[n]
echo "d3_v = $&d3_v"
.endc
.end
