swdrive alone: vcm, vb and the cell's supply current with 50 uA into isw
Vdd vdd 0 {vdd}
Vpd pd 0 0

* ISW LEG
* 50 uA as the bias cell's leg gives it at tt
Iisw vdd isw 50u

Vsupply vdd vcell 0
Xswdrive isw pd vcm vb vcell 0 swdrive

.control
save vcm vb vsupply#branch
op
let vcm_v = v(vcm)
let vb_v = v(vb)
let supply_ua = vsupply#branch * 1e6
echo "vcm_v = $&vcm_v"
echo "vb_v = $&vb_v"
echo "supply_ua = $&supply_ua"
.endc
.end
